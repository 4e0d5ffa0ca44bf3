"""OTA with its bias."""

from __future__ import annotations

from withhold.blocks.ota_core import BIAS, STRAP
from withhold.blocks.wiring import WIRE, Wiring, WiringError, painted
from withhold.magic import Box, Placed, Port
from withhold.rules import snap

OUTPUT_X = 2.8                           # bias block's own x of its outputs' drops, left of its own columns
VOCM_X = 4.0                             # bias block's own x of the Metal3 up to the VOCM line
VDD_X = 5.0                              # bias block's own x of its VDD column
PORTS = ("INP", "INN", "OUTP", "OUTN", "CMFB_TP", "VOCM", "PHI1", "PHI1B", "PHI2", "PHI2B", "IREF", "VDD", "VSS")


def ota() -> Placed:
    """ota_core with bias_ws on its right, their outer rings joined."""
    from withhold.layout import CELLS

    wiring = Wiring()
    core_cell, bias_cell = CELLS["ota_core"](), CELLS["bias_ws"]()
    core = wiring.place(core_cell, "xcore", 0.0, 0.0)
    bias = wiring.place(bias_cell, "xbias", snap(core.outline.x2 - bias_cell.outline.x1),
                        snap(core.outline.y1 - bias_cell.outline.y1))
    # res_bias draws nothing above Metal2
    wiring.obstruct_cell(bias, "metal3", CELLS, skip=("res_bias",))

    def bias_x(x: float) -> float:
        return bias.transform.point(x, 0.0)[0]

    # Register the core's Metal4 right of its boosters, its straps under their own nets
    straps = {"VDD": core.anchor("vdd_line"), "VSS": core.anchor("vss_line")}
    edge = core.anchor("spine:VBP").x1 - 1.0
    for box in painted(core_cell, "metal4", CELLS):
        if box.x2 < edge:
            continue
        net = next((name for name, strap in straps.items() if strap.y1 <= box.cy <= strap.y2), "xcore/metal4")
        wiring.obstruct("metal4", core.transform.box(box), net)

    # Bias outputs onto the core's spines, each from the first of its buses whose line is clear
    for net in BIAS:
        spine = core.anchor(f"spine:{net}")
        x = bias_x(OUTPUT_X)
        for bus in bias.buses(net):
            line = Box(snap(spine.cx - 0.35), snap(bus.cy - 0.35), snap(x + 0.35), snap(bus.cy + 0.35))
            pad = Box(snap(x - 0.35), snap(bus.cy - 0.35), snap(x + 0.35), snap(bus.cy + 0.35))
            if (spine.y1 + WIRE <= bus.cy <= spine.y2 - WIRE and wiring.clear("metal4", line, net)
                    and wiring.clear("metal3", pad, net)):
                break
        else:
            raise WiringError(f"{net}: no bus of the bias reaches the core's spine {spine} on a clear line")
        wiring.via("via3", spine.cx, bus.cy, net)
        wiring.horizontal("metal4", bus.cy, spine.cx, x, net)
        wiring.drop(net, bus, x, bus.cy)

    # VOCM up to the core's VOCM line along the top edge, on Metal5
    line = core.anchor("port:VOCM")
    x = bias_x(VOCM_X)
    _, y = wiring.land(bias.bus("VOCM"), x, "VOCM")
    wiring.vertical("metal3", x, y, line.cy, "VOCM")
    wiring.via("via3", x, line.cy, "VOCM")
    wiring.via("via4", x, line.cy, "VOCM")
    wiring.horizontal("metal5", line.cy, line.cx, x, "VOCM")

    # VDD from the core's strap down to the bias's VDD bus
    strap = core.anchor("vdd_line")
    x = bias_x(VDD_X)
    _, y = wiring.land(bias.bus("VDD"), x, "VDD")
    wiring.vertical("metal3", x, y, strap.cy, "VDD")
    wiring.via("via3", x, strap.cy, "VDD")
    wiring.horizontal("metal4", strap.cy, strap.x2 - WIRE, x, "VDD", width=STRAP)
    wiring.check()

    # Label the ports again in this cell, each on a piece of its own metal
    ports = []
    for name in PORTS:
        if name == "IREF":
            bus = bias.bus("IREF")
            ports.append(Port(name, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + 0.6), bus.y2)))
            continue
        inner = next(port for port in core_cell.ports if port.name == name)
        ports.append(Port(name, inner.layer, core.transform.box(inner.box)))
    for port in ports:
        wiring.tcl.paint(port.layer, port.box)
    wiring.label(ports)
    outline = core.outline.union(bias.outline)
    return Placed("ota", wiring.tcl.text(), ports, outline, {}, uses=(core_cell.name, bias_cell.name))
