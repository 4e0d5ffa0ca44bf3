"""Matched device pairs and finger rows."""

from __future__ import annotations

from withhold.magic import Placed
from withhold.primitives.common import ParameterError, check_fingers, check_kit, check_mos
from withhold.primitives.device_row import Island, RowSpec, check_net, device_cell
from withhold.rules import KIT


def _fingers(name: str, value, step: int) -> int:
    if not isinstance(value, int) or isinstance(value, bool) or value < step or value % step:
        raise ParameterError(f"{name}: {value!r}; it must be a multiple of {step}, at least {step}")
    check_fingers(name, value)
    return value


def _terminals(name: str, value) -> tuple[str, str, str]:
    if not isinstance(value, (tuple, list)) or len(value) != 3 or not all(isinstance(net, str) and net for net in value):
        raise ParameterError(f"{name}: {value!r} is not a (drain, gate, source) triple of net names")
    for role, net in zip(("drain", "gate", "source"), value):
        check_net(f"{name} {role}", net)
    return tuple(value)


def pattern(fingers: int) -> list[str]:
    """Two-finger units of A and B along the row, A B B A repeated."""
    _fingers("fingers", fingers, 4)
    return ["A", "B", "B", "A"] * (fingers // 4)


def islands(units: list[str], w: float, l: float, nets: dict[str, tuple[str, str, str]]) -> list[Island]:
    """Each unit reads S G D G S. Neighbouring units share their source strip where the sources are
    one net, and sit on separate Activ otherwise. A dummy gate closes each end of the row."""
    pieces: list[tuple[list[str], list]] = []
    for unit in units:
        drain, gate, source = nets[unit]
        if pieces and pieces[-1][0][-1] == source:
            strips, gates = pieces[-1]
            strips += [drain, source]
            gates += [(gate, l), (gate, l)]
        else:
            pieces.append(([source, drain, source], [(gate, l), (gate, l)]))

    # Close both ends with a dummy on the end strip's net
    first, last = pieces[0], pieces[-1]
    first[0].insert(0, first[0][0])
    first[1].insert(0, (None, l))
    last[0].append(last[0][-1])
    last[1].append((None, l))
    return [Island(w, tuple(strips), tuple(gates)) for strips, gates in pieces]


def matched_pair(device: str, w: float, l: float, fingers: int, a, b, name: str | None = None,
                 kit: str = KIT) -> Placed:
    """Two matched devices, each with its own (drain, gate, source) nets, interdigitated."""
    check_kit(kit)
    check_mos(device, w, l)
    units = pattern(fingers)
    nets = {"A": _terminals("a", a), "B": _terminals("b", b)}
    if nets["A"][0] == nets["B"][0]:
        raise ParameterError(f"b: drain {nets['B'][0]} is a's drain too; a pair has two drains")
    row = RowSpec(device, tuple(islands(units, w, l, nets)),
                  strip_order=tuple(dict.fromkeys((nets["A"][2], nets["B"][2], nets["A"][0], nets["B"][0]))),
                  gate_order=tuple(dict.fromkeys((nets["A"][1], nets["B"][1]))))
    ports = list(dict.fromkeys([*nets["A"], *nets["B"], "VSS" if device.endswith("nmos") else "VDD"]))
    if device.endswith("pmos"):
        ports.append("VSS")
    return device_cell(name or f"matched_pair_{device}", [row], list(dict.fromkeys(ports)), kit=kit)


def finger_row(device: str, w: float, l: float, fingers: int, terminals, name: str | None = None,
               kit: str = KIT) -> Placed:
    """One device of two-finger units sharing their sources, a dummy at each end."""
    check_kit(kit)
    check_mos(device, w, l)
    _fingers("fingers", fingers, 2)
    nets = {"A": _terminals("terminals", terminals)}
    row = RowSpec(device, tuple(islands(["A"] * (fingers // 2), w, l, nets)),
                  strip_order=(nets["A"][2], nets["A"][0]))
    ports = list(dict.fromkeys([*nets["A"], "VSS" if device.endswith("nmos") else "VDD"]))
    if device.endswith("pmos"):
        ports.append("VSS")
    return device_cell(name or f"finger_row_{device}", [row], list(dict.fromkeys(ports)), kit=kit)
