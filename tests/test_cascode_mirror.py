"""Cascode mirror tests."""

import contextlib
import io
from pathlib import Path

import pytest

from conftest import BENCH_CASES as CASES, corners, drawn_boxes, drawn_labels, kit_env, schematics
from withhold import bench, layout
from withhold.primitives.cascode_mirror import cascode_mirror, centroids, pattern
from withhold.primitives.common import FINGERS_MAX, W_MAX, ParameterError

SIZES = dict(w=5.0, l_mirror=1.0, l_cascode=0.5, ref_fingers=2, out_fingers=16)


def mirror(device="sg13_hv_nmos", **changes):
    return cascode_mirror(device, **{**SIZES, **changes})


# Each limit: a case just past it (refused, the message names the parameter) and one just inside
@pytest.mark.parametrize("device, least", [("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.40)])
@pytest.mark.parametrize("name", ["l_mirror", "l_cascode"])
def test_length_limits(device, least, name):
    with pytest.raises(ParameterError, match=rf"^{name}: .*kit minimum"):
        mirror(device, **{name: round(least - 0.005, 3)})
    assert mirror(device, **{name: least}).tcl


def test_width_limit_of_a_contacted_strip():
    with pytest.raises(ParameterError, match=r"^w: .*contact"):
        mirror(w=0.295)
    assert mirror(w=0.30).tcl


@pytest.mark.parametrize("name", ["ref_fingers", "out_fingers"])
@pytest.mark.parametrize("value", [0, 1, 3, -2, 2.0, "2", True])
def test_finger_counts_must_be_even(name, value):
    with pytest.raises(ParameterError, match=rf"^{name}: "):
        mirror(**{name: value})


@pytest.mark.parametrize("name", ["w", "l_mirror", "l_cascode"])
@pytest.mark.parametrize("value", [float("inf"), float("-inf")])
def test_infinite_width_or_length_is_refused(name, value):
    print(f"{name} = {value}")
    with pytest.raises(ParameterError, match=rf"^{name}: .*not a length"):
        mirror(**{name: value})


def test_width_limit_of_the_largest_finger():
    with pytest.raises(ParameterError, match=r"^w: .*over"):
        mirror(w=W_MAX + 0.005)
    assert mirror(w=W_MAX).tcl


@pytest.mark.parametrize("name", ["ref_fingers", "out_fingers"])
def test_finger_count_limit(name):
    at = FINGERS_MAX // 2 * 2
    for fingers in (at + 2, 100000):
        print(f"{name} = {fingers}")
        with pytest.raises(ParameterError, match=rf"^{name}: .*over"):
            mirror(**{name: fingers})
    assert mirror(**{name: at}).tcl


@pytest.mark.parametrize("ref, out", [(2, 2), (2, 6), (6, 10)])
def test_odd_units_on_both_sides_are_refused(ref, out):
    with pytest.raises(ParameterError, match=r"^ref_fingers: .*centroids"):
        pattern(ref, out)


def test_unknown_device_and_kit_are_refused():
    with pytest.raises(ParameterError, match=r"^device: "):
        mirror("sg13_lv_nmos")
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        cascode_mirror("sg13_hv_nmos", **SIZES, kit="nokit")


# Pattern
@pytest.mark.parametrize("ref, out", [(2, 4), (2, 16), (4, 8), (4, 16), (6, 12), (8, 8), (16, 2)])
def test_pattern_counts_and_centroids(ref, out):
    units = pattern(ref, out)
    assert units.count("R") == ref // 2 and units.count("O") == out // 2
    assert units == units[::-1]
    found = centroids(units)
    assert found["R"] == pytest.approx(found["O"]) == pytest.approx((len(units) - 1) / 2)


def test_centroids_tell_a_lopsided_row():
    found = centroids(["R", "O", "O", "O"])
    assert found["R"] != pytest.approx(found["O"])


# Drawn row, read back from the Tcl
def _bus_vias(placed, layer="via1"):
    """x of every via on each labelled Metal2 bus, and on the two unlabelled middle-node buses."""
    buses = sorted({(box.y1, box.y2): box for box in drawn_boxes(placed.tcl, "metal2") if box.x1 == 0}.values(),
                   key=lambda box: box.y1)
    vias = drawn_boxes(placed.tcl, layer)
    return {bus: [via.cx for via in vias if bus.y1 <= via.cy <= bus.y2 and via.cx >= 0] for bus in buses}


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("ref, out", [(2, 16), (4, 8)])
def test_drawn_ratio_and_matched_stacks(device, ref, out):
    placed = mirror(device, ref_fingers=ref, out_fingers=out)
    labels = drawn_labels(placed.tcl)
    vias = _bus_vias(placed)
    by_label = {net: next(xs for bus, xs in vias.items() if bus.y1 <= labels[net][1].cy <= bus.y2)
                for net in ("IN", "OUT", "CASC")}

    # One drain strip per two fingers, each on its own device's bus
    assert len(by_label["IN"]) == ref // 2 and len(by_label["OUT"]) == out // 2

    # Every finger has one cascode gate, and as many mirror gates as cascode gates
    buses = list(vias)
    cascode, mirror_gates = buses[0], buses[1]
    assert len(vias[cascode]) == len(vias[mirror_gates]) == ref + out

    # Both drains' centroids at the middle of the row
    row = drawn_boxes(placed.tcl, "hvndiff" if device.endswith("nmos") else "hvpdiff")[0]
    for net in ("IN", "OUT"):
        xs = by_label[net]
        assert sum(xs) / len(xs) == pytest.approx(row.cx, abs=0.003)


def test_every_port_is_labelled_on_metal():
    for cell, ports in (("cm_n", "IN OUT CASC VSS"), ("cm_p", "IN OUT CASC VDD VSS")):
        labels = drawn_labels(layout.CELLS[cell]().tcl)
        assert list(labels) == ports.split()
        assert all(layer.startswith("metal") for layer, _ in labels.values())


def test_tcl_is_byte_identical(tmp_path):
    one = layout.build("cm_p", tmp_path / "one", run_magic=False).read_bytes()
    two = layout.build("cm_p", tmp_path / "two", run_magic=False).read_bytes()
    assert one == two


# Bench against the op point and known loads
def cm_env(tmp_path: Path, corner: str = "tt") -> dict[str, str]:
    return kit_env(tmp_path, corner, schematics("cm_n", "cm_p"))


def run(bench_name: str, env: dict[str, str]) -> dict[str, float]:
    with contextlib.redirect_stderr(io.StringIO()):
        return bench.run(bench_name, env, CASES)


def hand_rout_mohm(figures: dict[str, float], cell: str) -> float:
    """ro_c + ro_m + (gm_c + gmb_c) ro_c ro_m of the output stack."""
    ro_c, ro_m = 1 / figures[f"gds_c_{cell}"], 1 / figures[f"gds_m_{cell}"]
    return (ro_c + ro_m + (figures[f"gm_c_{cell}"] + figures[f"gmb_c_{cell}"]) * ro_c * ro_m) / 1e6


def test_rout_against_op_point_hand_calc(tmp_path):
    print("cm_op at tt")
    figures = run("cm_op", cm_env(tmp_path))
    for cell in ("n", "p"):
        hand = hand_rout_mohm(figures, cell)
        measured = figures[f"rout_{cell}_mohm"]
        print(f"cm_{cell}: rout {measured:.3f} MOhm, hand {hand:.3f} MOhm")
        assert abs(measured - hand) / hand < 0.30


@pytest.mark.parametrize("corner", sorted(corners()))
def test_every_device_saturated_at_every_corner(tmp_path, corner):
    figures = run("cm_op", cm_env(tmp_path, corner))
    for cell in ("n", "p"):
        for device in ("m", "c"):
            vds, vdsat = figures[f"vds_{device}_{cell}"], figures[f"vdsat_{device}_{cell}"]
            assert vds > vdsat + 0.05, f"{corner} cm_{cell} {device}: VDS {vds} V, VDSAT {vdsat} V"


def test_known_loads_move_ratio_and_rout_as_expected(tmp_path):
    (tmp_path / "base").mkdir()
    (tmp_path / "load").mkdir()
    base = run("cm", cm_env(tmp_path / "base"))
    loaded = run("cm_load", cm_env(tmp_path / "load"))
    for cell in ("n", "p"):
        # 1 % more current at the output, counted in the same sense for both cells
        assert loaded[f"ratio_{cell}_pct"] - base[f"ratio_{cell}_pct"] == pytest.approx(1.0, abs=0.05)
        # 1 MOhm beside the output
        expected = 1 / (1 / base[f"rout_{cell}_mohm"] + 1)
        assert loaded[f"rout_{cell}_mohm"] == pytest.approx(expected, rel=0.02)
