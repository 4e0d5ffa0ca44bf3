"""Wide-swing bias."""

from __future__ import annotations

from withhold.blocks.wiring import Wiring
from withhold.magic import Box, Placed, Port
from withhold.primitives.device_row import Island, RowSpec, device_cell
from withhold.primitives.guard_ring import guard_ring
from withhold.rules import snap

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def devices(name: str = "bias_devices") -> Placed:
    """Every MOS device of bias_ws in two PMOS rows over two NMOS rows, narrow enough to stand
    beside the core without widening ota much."""
    # PMOS: the VBP diode between VBN's source and VXREF's, then the booster cascode-gate sources
    diode = RowSpec(PMOS, (
        Island(5.0, ("VBN", "VDD", "VBP", "VDD", "VXREF"), (("VBP", 1.0), ("VBP", 1.0), ("VBP", 1.0), ("VBP", 2.0))),
    ), strip_order=("VDD", "VBP", "VBN", "VXREF"), gate_order=("VBP",))
    cascode_gates = RowSpec(PMOS, (
        Island(2.5, ("VCNB", "VDD"), (("VBP", 1.0),)),
        Island(0.625, ("VCPB", "VDD"), (("VCPB", 1.0),)),
    ), strip_order=("VDD", "VCNB", "VCPB"), gate_order=("VBP", "VCPB"))

    # NMOS: the IREF diode and its VBP mirror in A B B A with the replica's source and VYREF's
    # sinks, then the diodes and the replica
    mirror = RowSpec(NMOS, (
        Island(5.0, ("IREF", "VSS", "VBP", "VSS", "IREF"), (("IREF", 1.0),) * 4),
        Island(5.0, ("RT", "VSS", "VYREF"), (("IREF", 1.0), ("IREF", 1.0))),
    ), strip_order=("VSS", "IREF", "VBP", "RT", "VYREF"), gate_order=("IREF",))
    diodes = RowSpec(NMOS, (
        Island(2.5, ("VCPB", "VSS"), (("IREF", 1.0),)),
        Island(5.1, ("VBN", "VSS"), (("VBN", 1.0),)),
        Island(0.4, ("VCNB", "VSS"), (("VCNB", 1.0),)),
        Island(1.2, ("VDD", "RT"), (("VOCM", 0.5),)),
    ), strip_order=("VSS", "VCPB", "VBN", "VCNB", "VDD", "RT"), gate_order=("IREF", "VBN", "VCNB", "VOCM"))
    return device_cell(name, [diode, cascode_gates, mirror, diodes],
                       ["IREF", "VOCM", "VBP", "VBN", "VCNB", "VCPB", "VXREF", "VYREF", "RT", "VDD", "VSS"])


# Metal3 columns from the resistors' buses up to the devices' buses, in the block's own x
RESISTOR_LINKS = (("XB", "RT", 6.0), ("XA", "VXREF", 7.0), ("YB", "VYREF", 8.0), ("YA", "VDD", 9.0))
RING_GAP = 1.0
PORT = 0.60
VSS_X = 10.0                             # block's own x of the VSS drop from the outer ring's line
PORTS = ("IREF", "VOCM", "VBP", "VBN", "VCNB", "VCPB", "VXREF", "VYREF", "VDD", "VSS")


def block() -> Placed:
    """bias_ws: the devices over their resistors, straps on the right, in an outer p+ ring."""
    from withhold.layout import CELLS

    wiring = Wiring()
    resistors = CELLS["res_bias"]()
    mos = devices()

    # Hang the resistors upside down under the devices, their buses on top
    res = wiring.place(resistors, "xres", snap(-resistors.outline.x1), snap(resistors.outline.y2), "v")
    dev = wiring.place(mos, "xdev", snap(mos.outline.x2), snap(res.outline.y2 - mos.outline.y1), "h")
    wiring.obstruct_cell(dev, "metal3", CELLS)

    # Join the resistors' ends to the devices
    for pin, net, x in RESISTOR_LINKS:
        wiring.straight(net, res.anchor(pin), dev.bus(net), x)

    # Outer ring, tied to the devices' VSS bus
    contents = res.outline.union(dev.outline)
    ring = guard_ring("ptap", contents.grow(RING_GAP))
    wiring.tcl.lines.append(ring.tcl.rstrip("\n"))
    vss = dev.bus("VSS")
    x = snap(ring.anchors["left"].cx)
    wiring.tap(x, vss.cy, "VSS")
    wiring.via("via3", x, vss.cy, "VSS")
    wiring.horizontal("metal4", vss.cy, x, VSS_X, "VSS")
    wiring.drop("VSS", vss, VSS_X, vss.cy)
    wiring.check()

    # Label every port at the left end of its bus
    ports = []
    for net in PORTS:
        bus = dev.bus(net)
        ports.append(Port(net, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + PORT), bus.y2)))
    wiring.label(ports)
    anchors = {f"bus:{net}": dev.bus(net) for net in PORTS}
    anchors.update({f"bus{k}:{net}": bus for net in PORTS for k, bus in enumerate(dev.buses(net))})
    anchors["ring"] = ring.anchors["inner"]
    return Placed("bias_ws", wiring.tcl.text(), ports, ring.outline, anchors, uses=(resistors.name, mos.name))
