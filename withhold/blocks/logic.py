"""Rows of logic cells."""

from __future__ import annotations

from pathlib import Path

from withhold.blocks.wiring import CUT, END, Wiring, WiringError
from withhold.magic import Box, Placed, Port
from withhold.primitives.logic import HEIGHT, RAIL
from withhold.rules import rule, snap, snap_up

SCHEMATICS = Path(__file__).resolve().parents[2] / "schematics"
RAILS = ("VDD", "VSS")
DROP = 0.22                              # Metal2 from a pin to its track, two at half the gate pitch Mn.b apart
TRACK = 0.30                             # Metal3 track along the row
TRACK_PITCH = 0.60                       # a track and a space over Mn.b
STUB = 0.90                              # Metal2 of a port with one pin, over Mn.d
# Every logic cell, each once as drawn and once mirrored, in the abutment proof row
ROW = ("inv_1", "inv_4", "inv_delay", "nand2", "nor2", "tg_logic", "dff")


def subcircuit(cell: str, folder: Path = SCHEMATICS) -> tuple[list[str], list[tuple[str, list[str], str]]]:
    """Ports and subcircuit calls (name, nets, cell) of a schematic's own .subckt."""
    path = folder / f"{cell}.spice"
    lines, ports, calls, inside = [], None, [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            calls.append((words[0], words[1:end - 1], words[end - 1]))
    if ports is None:
        raise WiringError(f"{path}: no .subckt {cell}")
    return ports, calls


def _via(wiring: Wiring, kind: str, x: float, y: float) -> None:
    x1, y1 = snap(x - CUT / 2), snap(y - CUT / 2)
    wiring.tcl.paint(kind, Box(x1, y1, snap(x1 + CUT), snap(y1 + CUT)))


def _drop(wiring: Wiring, net: str, pin: Box, y: float) -> Box:
    """Via1 on a pin and Metal2 straight up or down to y."""
    x = snap(pin.cx)
    _via(wiring, "via1", x, pin.cy)
    low, high = min(pin.cy, y), max(pin.cy, y)
    return wiring.paint("metal2", Box(snap(x - DROP / 2), snap(low - END), snap(x + DROP / 2), snap(high + END)), net)


def _rails(wiring: Wiring, width: float) -> list[Port]:
    """Metal1 over the cells' abutted rails, to carry the labels."""
    rails = {"VSS": Box(0, 0, width, RAIL), "VDD": Box(0, snap(HEIGHT - RAIL), width, HEIGHT)}
    for net, box in rails.items():
        wiring.paint("metal1", box, net)
    return [Port(net, "metal1", box) for net, box in rails.items()]


def _tracks(spans: dict[str, tuple[float, float]], first: float) -> dict[str, float]:
    """A Metal3 track for each net, nets whose spans do not meet sharing one."""
    ends: list[float] = []
    found = {}
    space = TRACK + rule("Mn.b")
    for net in sorted(spans, key=lambda name: spans[name]):
        start, end = spans[net]
        index = next((i for i, last in enumerate(ends) if start > last + space), len(ends))
        if index == len(ends):
            ends.append(end)
        ends[index] = end
        y = snap(first + index * TRACK_PITCH)
        if y + TRACK / 2 > HEIGHT:
            raise WiringError(f"{net}: no Metal3 track left under the cell's top at {HEIGHT} um")
        found[net] = y
    return found


def dff() -> Placed:
    """schematics/dff.spice as one row of its inv_1 and tg_logic, routed on Metal2 and Metal3."""
    from withhold.layout import CELLS

    ports, calls = subcircuit("dff")
    wiring = Wiring()
    cells: dict[str, Placed] = {}
    pins: dict[str, list[Box]] = {}

    # Place the calls left to right in the schematic's order
    x = 0.0
    for name, nets, model in calls:
        if model not in CELLS:
            raise WiringError(f"{name}: {model!r} is not a drawn cell")
        cell = cells.setdefault(model, CELLS[model]())
        names = [port.name for port in cell.ports]
        if len(names) != len(nets):
            raise WiringError(f"{name}: {len(nets)} nets for {model}'s {len(names)} ports")
        instance = wiring.place(cell, name.lower(), x, 0.0)
        for port, net in zip(names, nets):
            if port in RAILS:
                if net != port:
                    raise WiringError(f"{name}: {port} is on {net}; the abutted rails carry {port} only")
                continue
            pins.setdefault(net, []).append(instance.anchor(f"pin:{port}"))
        x = snap(x + cell.outline.width)
    width = x

    # Give each net of two pins or more a Metal3 track above every pin
    spans = {net: (min(box.cx for box in boxes), max(box.cx for box in boxes))
             for net, boxes in pins.items() if len(boxes) > 1}
    first = snap_up(max(box.cy for boxes in pins.values() for box in boxes) + TRACK_PITCH)
    tracks = _tracks(spans, first)
    lines = {}
    for net, y in tracks.items():
        for pin in pins[net]:
            _drop(wiring, net, pin, y)
            _via(wiring, "via2", pin.cx, y)
        start, end = spans[net]
        lines[net] = wiring.paint("metal3", Box(snap(start - END), snap(y - TRACK / 2), snap(end + END),
                                                snap(y + TRACK / 2)), net)

    # Label each port on its track, or on a Metal2 stub over its one pin
    labels = []
    for net in ports:
        if net in RAILS:
            continue
        if net in lines:
            labels.append(Port(net, "metal3", lines[net]))
        elif net in pins:
            labels.append(Port(net, "metal2", _drop(wiring, net, pins[net][0], pins[net][0].cy + STUB)))
        else:
            raise WiringError(f"{net}: a port of dff that no call uses")
    rails = {port.name: port for port in _rails(wiring, width)}
    labels += [rails[net] for net in ports if net in RAILS]

    # Order the labels as the schematic's ports
    labels.sort(key=lambda port: ports.index(port.name))
    wiring.check()
    wiring.label(labels)
    anchors = {f"pin:{port.name}": port.box for port in labels}
    return Placed("dff", wiring.tcl.text(), labels, Box(0, 0, width, HEIGHT), anchors, uses=tuple(cells))


def row() -> Placed:
    """Each logic cell as drawn, then mirrored left to right, all abutted."""
    from withhold.layout import CELLS

    wiring = Wiring()
    x = 0.0
    for name in ROW:
        cell = CELLS[name]()
        width = cell.outline.width
        wiring.place(cell, f"x{name}", x, 0.0)
        wiring.place(cell, f"x{name}_h", snap(x + 2 * width), 0.0, "h")
        x = snap(x + 2 * width)
    labels = _rails(wiring, x)
    labels.sort(key=lambda port: RAILS.index(port.name))
    wiring.check()
    wiring.label(labels)
    return Placed("logic_row", wiring.tcl.text(), labels, Box(0, 0, x, HEIGHT), {}, uses=ROW)
