"""Magic Tcl writer."""

from __future__ import annotations

from dataclasses import dataclass, field

from withhold.rules import snap

# Port label layers
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7")

# Via above each metal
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
    name: str
    tcl: str
    ports: list[Port]
    outline: Box
    # Shapes to join to, by role
    anchors: dict[str, Box] = field(default_factory=dict)
    # Cells placed as instances, which are drawn first
    uses: tuple[str, ...] = ()


# Instance orientations: 0, mirrored left to right (h), top to bottom (v), or both (180)
ORIENTATIONS = {"0": (1, 1), "h": (-1, 1), "v": (1, -1), "180": (-1, -1)}


@dataclass(frozen=True)
class Transform:
    """Where a subcell's own coordinates land in its parent."""
    x: float = 0.0
    y: float = 0.0
    orientation: str = "0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"orientation {self.orientation!r} is not one of {', '.join(ORIENTATIONS)}")

    def point(self, px: float, py: float) -> tuple[float, float]:
        sx, sy = ORIENTATIONS[self.orientation]
        return snap(self.x + sx * px), snap(self.y + sy * py)

    def box(self, box: Box) -> Box:
        x1, y1 = self.point(box.x1, box.y1)
        x2, y2 = self.point(box.x2, box.y2)
        return Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# Print snapped micrometres with an explicit unit, so the same calls give the same bytes
# whatever Magic's units setting is.
def _um(value: float) -> str:
    return f"{snap(value):.3f}um"


class Tcl:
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
        """Magic cuts a contact area into squares at GDS output."""
        self.paint(layer, box)

    def via(self, lower_metal: str, box: Box) -> None:
        """The caller paints both metals around the via."""
        try:
            layer = VIA_ABOVE[lower_metal]
        except KeyError:
            raise ValueError(f"no via above {lower_metal!r}") from None
        self.paint(layer, box)

    def label(self, port: Port, index: int) -> None:
        if port.layer not in METALS:
            raise ValueError(f"port {port.name} is on {port.layer}; a port label must be on metal")
        self.box(port.box)
        self.lines.append(f"label {port.name} c {port.layer}")
        self.lines.append(f"port make {index}")

    def device(self, generator: str, instance: str, params: dict[str, float | int | str]) -> None:
        """A kit generator cell (sg13g2::NAME), placed at the current box."""
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"magic::gencell sg13g2::{generator} {instance} {words}".rstrip())

    def instance(self, cell: str, name: str, at: tuple[float, float], orientation: str = "0") -> None:
        """Place a subcell with its own origin at `at`, mirrored as `orientation` says."""
        if orientation not in ORIENTATIONS:
            raise ValueError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        x, y = at
        self.lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        self.lines.append(f"getcell {cell} {orientation} child 0 0 parent {_um(x)} {_um(y)}")
        self.lines.append(f"identify {name}")

    def extend(self, other: "Tcl") -> None:
        self.lines.extend(other.lines)

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def paint_all(tcl: Tcl, layer: str, boxes: list[Box]) -> None:
    for box in boxes:
        tcl.paint(layer, box)
