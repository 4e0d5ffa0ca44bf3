"""Wide-swing bias."""

from __future__ import annotations

from withhold.magic import Placed
from withhold.primitives.device_row import Island, RowSpec, device_cell

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def devices(name: str = "bias_devices") -> Placed:
    """Every MOS device of bias_ws: PMOS row on top, NMOS row below."""
    # PMOS: the VBP diode between VBN's source and VXREF's, then the booster cascode-gate sources
    pmos = RowSpec(PMOS, (
        Island(5.0, ("VBN", "VDD", "VBP", "VDD", "VXREF"), (("VBP", 1.0), ("VBP", 1.0), ("VBP", 1.0), ("VBP", 2.0))),
        Island(2.5, ("VCNB", "VDD"), (("VBP", 1.0),)),
        Island(0.625, ("VCPB", "VDD"), (("VCPB", 1.0),)),
    ), strip_order=("VDD", "VBP", "VBN", "VXREF", "VCNB", "VCPB"), gate_order=("VBP", "VCPB"))

    # NMOS: the IREF diode and its VBP mirror in A B B A, the replica's source and VYREF's sinks,
    # then the diodes and the replica
    nmos = RowSpec(NMOS, (
        Island(5.0, ("IREF", "VSS", "VBP", "VSS", "IREF"), (("IREF", 1.0),) * 4),
        Island(5.0, ("RT", "VSS", "VYREF"), (("IREF", 1.0), ("IREF", 1.0))),
        Island(2.5, ("VCPB", "VSS"), (("IREF", 1.0),)),
        Island(5.2, ("VBN", "VSS"), (("VBN", 1.0),)),
        Island(0.4, ("VCNB", "VSS"), (("VCNB", 1.0),)),
        Island(1.2, ("VDD", "RT"), (("VOCM", 0.5),)),
    ), strip_order=("VSS", "IREF", "VBP", "RT", "VYREF", "VCPB", "VBN", "VCNB", "VDD"),
        gate_order=("IREF", "VBN", "VCNB", "VOCM"))
    return device_cell(name, [pmos, nmos], ["IREF", "VOCM", "VBP", "VBN", "VCNB", "VCPB", "VXREF", "VYREF", "RT",
                                           "VDD", "VSS"])
