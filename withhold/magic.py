"""A small writer of Magic Tcl. It writes text only: Magic does the drawing, extraction and GDS.

Coordinates are micrometres, rounded to Magic's 5 nm grid and printed with three decimals and an
explicit `um`, so that the same calls always give the same bytes whatever Magic's units setting is.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from withhold.rules import snap

# Magic layer names (ihp-sg13g2.tech) that a port label may sit on: signoff wants every port on metal.
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7")

# The via that joins metal N to metal N+1, by the lower metal's name.
VIA_ABOVE = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "via5"}


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"box {self.x1, self.y1, self.x2, self.y2} has its corners swapped")

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Placed:
    """A primitive's result: the Tcl that draws it, its ports and its outline."""

    name: str
    tcl: str
    ports: list[Port]
    outline: Box
    # Shapes that a caller may need to join to (a ring's inner metal, say), by role.
    anchors: dict[str, Box] = field(default_factory=dict)


def _um(value: float) -> str:
    return f"{snap(value):.3f}um"


class Tcl:
    """Collects Magic commands for one cell."""

    def __init__(self) -> None:
        self.lines: list[str] = []

    def comment(self, text: str) -> None:
        for line in text.splitlines():
            self.lines.append(f"# {line}".rstrip())

    def box(self, box: Box) -> None:
        self.lines.append(f"box {_um(box.x1)} {_um(box.y1)} {_um(box.x2)} {_um(box.y2)}")

    def paint(self, layer: str, box: Box) -> None:
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"paint {layer}: empty box {box}")
        self.box(box)
        self.lines.append(f"paint {layer}")

    def contact(self, layer: str, box: Box) -> None:
        """A contact area (e.g. hvndc, hvptapc, pc): Magic cuts it into squares at GDS output."""
        self.paint(layer, box)

    def via(self, lower_metal: str, box: Box) -> None:
        """A via area from lower_metal to the metal above it; the caller paints both metals around it."""
        try:
            layer = VIA_ABOVE[lower_metal]
        except KeyError:
            raise ValueError(f"no via above {lower_metal!r}") from None
        self.paint(layer, box)

    def label(self, port: Port, index: int) -> None:
        """A port label on metal, in this cell: the name LVS and signoff match."""
        if port.layer not in METALS:
            raise ValueError(f"port {port.name} is on {port.layer}; a port label must be on metal")
        self.box(port.box)
        self.lines.append(f"label {port.name} c {port.layer}")
        self.lines.append(f"port make {index}")

    def device(self, generator: str, instance: str, params: dict[str, float | int | str]) -> None:
        """A device from the kit's Magic generators (sg13g2::NAME), placed at the current box."""
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"magic::gencell sg13g2::{generator} {instance} {words}".rstrip())

    def instance(self, cell: str, name: str, at: tuple[float, float], orientation: str = "0") -> None:
        """A subcell placed with its lower-left corner at `at`."""
        x, y = at
        self.lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        self.lines.append(f"getcell {cell} {orientation}")
        self.lines.append(f"identify {name}")

    def extend(self, other: "Tcl") -> None:
        self.lines.extend(other.lines)

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def paint_all(tcl: Tcl, layer: str, boxes: list[Box]) -> None:
    for box in boxes:
        tcl.paint(layer, box)
