"""Gain-boosting amplifiers."""

from __future__ import annotations

from withhold.magic import Placed
from withhold.primitives.device_row import Island, RowSpec, device_cell

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
W = 5.0
L_PAIR = 0.5
L_SOURCE = 1.0
L_CASCODE = 0.5


def _rows(pair: str, load: str, tail_bias: str, sink_bias: str, cascode_bias: str, pair_rail: str,
          load_rail: str) -> list[RowSpec]:
    # Input pair in two fingers a side about the tail node, then the diode and output loads, then the
    # tail source. The folded branch is one island: OUT, FO, the rail, FD and D.
    input_row = RowSpec(pair, (
        Island(W, ("FO", "T", "FD", "T", "FO"), (("IN", L_PAIR), ("REF", L_PAIR), ("REF", L_PAIR), ("IN", L_PAIR))),
        Island(W, ("D", pair_rail, "OUT"), (("D", L_SOURCE), ("D", L_SOURCE))),
        Island(W, (pair_rail, "T"), ((tail_bias, L_SOURCE),)),
    ), strip_order=("T", "FO", "FD", pair_rail, "D", "OUT"), gate_order=("IN", "REF", "D", tail_bias))
    fold_row = RowSpec(load, (
        Island(W, ("OUT", "FO", load_rail, "FD", "D"),
               ((cascode_bias, L_CASCODE), (sink_bias, L_SOURCE), (sink_bias, L_SOURCE), (cascode_bias, L_CASCODE))),
    ), strip_order=(load_rail, "FO", "FD", "D", "OUT"), gate_order=(sink_bias, cascode_bias))
    return [input_row, fold_row]


def booster_n(name: str = "booster_n") -> Placed:
    """Holds an NMOS cascode's source at REF: PMOS input pair on top, NMOS folded cascode below."""
    rows = _rows(PMOS, NMOS, "VBP", "VBN", "VCNB", "VDD", "VSS")
    return device_cell(name, rows, ["IN", "REF", "OUT", "VBP", "VBN", "VCNB", "VDD", "VSS"])


def booster_p(name: str = "booster_p") -> Placed:
    """Holds a PMOS cascode's source at REF: PMOS folded cascode on top, NMOS input pair below."""
    rows = _rows(NMOS, PMOS, "VBN", "VBP", "VCPB", "VSS", "VDD")
    return device_cell(name, rows[::-1], ["IN", "REF", "OUT", "VBP", "VBN", "VCPB", "VDD", "VSS"])
