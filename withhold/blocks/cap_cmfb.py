"""OTA CMFB capacitors."""

from __future__ import annotations

from withhold.magic import Placed, Port, Tcl, Transform
from withhold.primitives.cap_array import unit_for
from withhold.primitives.cap_row import cap_row
from withhold.rules import snap

# Cc of 200 fF and Cs of 100 fF, each made of two units
CC_FF = 200.0
CS_FF = 100.0
UNITS = 2
CC_UNIT = unit_for(CC_FF, UNITS)
CS_UNIT = unit_for(CS_FF, UNITS)

PORTS = ("CCP_T", "CC_B", "CCN_T", "CSP_T", "CSP_B", "CSN_T", "CSN_B", "VSS")


def cc_row() -> Placed:
    return cap_row({"CCP": UNITS, "CCN": UNITS}, CC_UNIT, bottom={"CCP": "CC", "CCN": "CC"}, name="cap_cmfb_cc")


def cs_row() -> Placed:
    # Two dummies at each end bring the row to the length of the Cc row
    return cap_row({"CSP": UNITS, "CSN": UNITS}, CS_UNIT, dummies=2, name="cap_cmfb_cs")


def cap_cmfb() -> Placed:
    cc, cs = cc_row(), cs_row()

    # Hang the Cs row upside down under the Cc row, centred, with the two VSS buses on one another
    low, high = cc.anchors["bus:VSS"], cs.anchors["bus:VSS"]
    places = {
        cc.name: Transform(0.0, 0.0, "0"),
        cs.name: Transform(snap((cc.outline.width - cs.outline.width) / 2), snap(low.y1 + high.y2), "v"),
    }
    tcl = Tcl()
    for placed, instance in ((cc, "cc"), (cs, "cs")):
        spot = places[placed.name]
        tcl.instance(placed.name, instance, (spot.x, spot.y), spot.orientation)

    # Label each bus again in this cell, on a piece of its own Metal3
    found = {}
    anchors = {}
    for placed in (cc, cs):
        spot = places[placed.name]
        for port in placed.ports:
            found.setdefault(port.name, Port(port.name, port.layer, spot.box(port.box)))
        for key, box in placed.anchors.items():
            if key.startswith("bus:"):
                anchors.setdefault(key, spot.box(box))
    ports = [found[name] for name in PORTS]
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.paint(port.layer, port.box)
        labels.label(port, index)

    outline = places[cc.name].box(cc.outline).union(places[cs.name].box(cs.outline))
    return Placed("cap_cmfb", tcl.text() + labels.text(), ports, outline, anchors, uses=(cc.name, cs.name))
