"""Block wiring."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from withhold.magic import Box, Placed, Port, Tcl, Transform
from withhold.rules import rule, snap

WIRE = 0.30                              # Metal3 and Metal4 signal wire
CUT = 0.20                               # Magic's via area for via1 to via4
PAD = 0.40                               # metal around a via, over Mn.d (0.144 um2)
END = snap(WIRE / 2)                     # a wire runs this far past a via's centre
SPACE = {"metal1": rule("M1.b"), "metal2": rule("Mn.b"), "metal3": rule("Mn.b"), "metal4": rule("Mn.b"),
         "metal5": rule("Mn.b")}
LOWER = {"via1": "metal1", "via2": "metal2", "via3": "metal3", "via4": "metal4"}
UPPER = {"via1": "metal2", "via2": "metal3", "via3": "metal4", "via4": "metal5"}


class WiringError(ValueError):
    pass


NUMBER = r"(-?\d+(?:\.\d+)?)um"
BOX = re.compile(rf"^box {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
GETCELL = re.compile(rf"^getcell (\S+) (\S+) child 0 0 parent {NUMBER} {NUMBER}$")
PAINT = re.compile(r"^paint (\S+)$")
# Lines that paint nothing
QUIET = re.compile(r"^(#.*|label \S+ c \S+|port make \d+|identify \S+|)$")


def painted(cell: Placed, layer: str, cells: dict, transform: Transform | None = None,
            skip: tuple[str, ...] = ()) -> list[Box]:
    """Every box of `layer` that a cell's Tcl paints, its subcells' included, in the parent's frame.

    A line that cannot be read raises, because a shape skipped here would go unchecked. The
    subcells named in `skip` are not read, and the caller answers for their shapes: a cell drawn
    by the kit's generators (res_bias) has Tcl that painted() can't follow."""
    transform = transform or Transform()
    found, last = [], None
    for number, line in enumerate(cell.tcl.splitlines(), start=1):
        where = f"{cell.name} line {number}"

        # Set the box
        if line.startswith("box "):
            match = BOX.match(line)
            try:
                last = Box(*(float(value) for value in match.groups()))
            except (AttributeError, ValueError):
                raise WiringError(f"{where}: cannot read {line!r}") from None
            continue

        # Read a subcell in its own frame and move it. A paint right after it is refused, because the
        # box that Magic leaves there is not written in the Tcl.
        if line.startswith("getcell "):
            match = GETCELL.match(line)
            if match is None:
                raise WiringError(f"{where}: cannot read {line!r}")
            name, orientation, x, y = match.groups()
            if name in skip:
                last = None
                continue
            if name not in cells:
                raise WiringError(f"{where}: subcell {name!r} is not a known cell")
            try:
                inner = Transform(float(x), float(y), orientation)
            except ValueError as error:
                raise WiringError(f"{where}: {error}") from None
            for box in painted(cells[name](), layer, cells, skip=skip):
                found.append(transform.box(inner.box(box)))
            last = None
            continue

        # Take the box for this layer
        match = PAINT.match(line)
        if match:
            if last is None:
                raise WiringError(f"{where}: {line!r} has no box before it")
            if match.group(1) == layer:
                found.append(transform.box(last))
            continue
        if not QUIET.match(line):
            raise WiringError(f"{where}: {line!r} is not a line that painted() can read")
    return found


@dataclass
class Instance:
    cell: Placed
    name: str
    transform: Transform

    def anchor(self, key: str) -> Box:
        try:
            return self.transform.box(self.cell.anchors[key])
        except KeyError:
            raise WiringError(f"{self.name} ({self.cell.name}) has no anchor {key!r}") from None

    def bus(self, net: str, index: int | None = None) -> Box:
        return self.anchor(f"bus:{net}" if index is None else f"bus{index}:{net}")

    def buses(self, net: str) -> list[Box]:
        """Every bus of a net, the first one first."""
        found = [self.bus(net)]
        index = 0
        while f"bus{index}:{net}" in self.cell.anchors:
            box = self.bus(net, index)
            if box not in found:
                found.append(box)
            index += 1
        return found

    @property
    def outline(self) -> Box:
        return self.transform.box(self.cell.outline)


@dataclass
class Wiring:
    """Shapes of a block's own wiring, each with its net, checked against each other."""
    tcl: Tcl = field(default_factory=Tcl)
    shapes: list[tuple[str, Box, str]] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def place(self, cell: Placed, name: str, x: float, y: float, orientation: str = "0") -> Instance:
        instance = Instance(cell, name, Transform(snap(x), snap(y), orientation))
        self.tcl.instance(cell.name, name, (instance.transform.x, instance.transform.y), orientation)
        self.instances.append(instance)
        return instance

    def paint(self, layer: str, box: Box, net: str) -> Box:
        self.tcl.paint(layer, box)
        self.shapes.append((layer, box, net))
        return box

    def obstruct(self, layer: str, box: Box, net: str) -> None:
        """A shape drawn inside a subcell, checked but not painted."""
        self.shapes.append((layer, box, net))

    def obstruct_cell(self, instance: Instance, layer: str, cells: dict, skip: tuple[str, ...] = ()) -> None:
        """Every shape of one layer in a placed subcell, as a net of its own."""
        for box in painted(instance.cell, layer, cells, skip=skip):
            self.obstruct(layer, instance.transform.box(box), f"{instance.name}/{layer}")

    def via(self, kind: str, x: float, y: float, net: str, lower_pad: bool = True) -> None:
        """A via with a pad of each metal around it, large enough for the metals' least area.

        Without lower_pad the via lands on metal that is already there, such as a ring's tap."""
        cut = Box(snap(x - CUT / 2), snap(y - CUT / 2), snap(x - CUT / 2) + CUT, snap(y - CUT / 2) + CUT)
        pad = Box(snap(x - PAD / 2), snap(y - PAD / 2), snap(x - PAD / 2) + PAD, snap(y - PAD / 2) + PAD)
        if lower_pad:
            self.paint(LOWER[kind], pad, net)
        self.paint(UPPER[kind], pad, net)
        self.tcl.paint(kind, cut)

    def vertical(self, layer: str, x: float, y1: float, y2: float, net: str, width: float = WIRE) -> Box:
        low, high = min(y1, y2), max(y1, y2)
        return self.paint(layer, Box(snap(x - width / 2), snap(low - END), snap(x - width / 2) + width,
                                     snap(high + END)), net)

    def horizontal(self, layer: str, y: float, x1: float, x2: float, net: str, width: float = WIRE) -> Box:
        low, high = min(x1, x2), max(x1, x2)
        return self.paint(layer, Box(snap(low - END), snap(y - width / 2), snap(high + END),
                                     snap(y - width / 2) + width), net)

    def land(self, bus: Box, x: float, net: str) -> tuple[float, float]:
        """A via2 from a Metal2 bus up to Metal3 at x."""
        if not bus.x1 + CUT / 2 + 0.05 - 1e-9 <= x <= bus.x2 - CUT / 2 - 0.05 + 1e-9:
            raise WiringError(f"{net}: x = {x} is off its bus {bus}")
        y = snap(bus.cy)
        self.via("via2", x, y, net)
        return x, y

    def tap(self, x: float, y: float, net: str) -> None:
        """Via1 and via2 from a ring's Metal1 up to Metal3."""
        self.via("via1", x, y, net, lower_pad=False)
        self.via("via2", x, y, net)

    def stack(self, x: float, y: float, net: str, top: str = "via3") -> None:
        """Vias from a Metal2 bus up to Metal4, or Metal5 with top = via4."""
        for kind in ("via2", "via3", "via4")[:("via2", "via3", "via4").index(top) + 1]:
            self.via(kind, x, y, net)

    def drop(self, net: str, bus: Box, x: float, track_y: float) -> None:
        """Metal3 from a Metal2 bus at x to a Metal4 track at track_y."""
        _, y = self.land(bus, x, net)
        self.vertical("metal3", x, y, track_y, net)
        self.via("via3", x, track_y, net)

    def zroute(self, net: str, bus_a: Box, x_a: float, bus_b: Box, x_b: float, track_y: float) -> None:
        """Bus to bus: up or down on Metal3, across on Metal4, and onto the other bus."""
        self.drop(net, bus_a, x_a, track_y)
        self.drop(net, bus_b, x_b, track_y)
        self.horizontal("metal4", track_y, x_a, x_b, net)

    def straight(self, net: str, bus_a: Box, bus_b: Box, x: float) -> None:
        """One Metal3 wire from bus to bus at x."""
        _, y_a = self.land(bus_a, x, net)
        _, y_b = self.land(bus_b, x, net)
        self.vertical("metal3", x, y_a, y_b, net)

    def label(self, ports: list[Port]) -> None:
        for index, port in enumerate(ports, start=1):
            self.tcl.label(port, index)

    def clear(self, layer: str, box: Box, net: str) -> bool:
        """Whether a shape of `net` could go there without meeting another net's shape."""
        space = SPACE[layer] - 1e-6
        return not any(other_layer == layer and other_net != net and other.x1 <= box.x2 + space
                       and box.x1 <= other.x2 + space and other.y1 <= box.y2 + space and box.y1 <= other.y2 + space
                       for other_layer, other, other_net in self.shapes)

    def check(self) -> None:
        """Refuse two nets' shapes on one layer that touch or sit closer than the layer's space."""
        by_layer: dict[str, list[tuple[Box, str]]] = {}
        for layer, box, net in self.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            if layer not in SPACE:
                raise WiringError(f"{layer}: no space is known for this layer, so its shapes cannot be checked")
            space = SPACE[layer] - 1e-6
            items.sort(key=lambda item: item[0].x1)
            for i, (box, net) in enumerate(items):
                for other, other_net in items[i + 1:]:
                    if other.x1 > box.x2 + space:
                        break
                    if other_net == net:
                        continue
                    if other.y1 <= box.y2 + space and box.y1 <= other.y2 + space and other.x1 <= box.x2 + space:
                        raise WiringError(f"{layer}: {net} at {box} is too close to {other_net} at {other}")
