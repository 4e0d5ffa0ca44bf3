"""Capacitor array tests."""

import math
import os
import shutil
import statistics
from pathlib import Path

import pytest

from conftest import MODELS, ROOT, drawn_boxes, drawn_labels
from withhold import bench, layout
from withhold.primitives.cap_array import (UNIT_MAX, UNIT_MIN, cap_array, offsets, place, unit_capacitance,
                                           unit_for)
from withhold.primitives.common import CAP_PLACES_MAX, CAP_UNITS_MAX, ParameterError
from withhold.rules import snap

SH = ["CSIP", "CSIN", "CSQP", "CSQN", "CHQP", "CHQN"]


def _count(core):
    found = {}
    for row in core:
        for name in row:
            found[name] = found.get(name, 0) + 1
    return found


# Centroids of the generated patterns
@pytest.mark.parametrize("capacitors", [
    {name: 8 for name in SH},
    {name: 8 for name in SH} | {"CSQP": 9},
    {"A": 1},
    {"A": 2, "B": 2},
    {"A": 4, "B": 12, "C": 7},
    {"A": 16, "B": 16},
    {"A": 3, "B": 10, "C": 6, "D": 2},
])
def test_every_centroid_is_at_the_centre(capacitors):
    core = place(capacitors)
    print(f"{len(core)} x {len(core[0])} core for {capacitors}")
    counts = _count(core)
    for name, units in capacitors.items():
        assert counts[name] == units
    assert set(offsets(core).values()) == {(0, 0)}


def test_two_odd_counts_are_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: A and B have odd unit counts"):
        place({"A": 3, "B": 5})


def test_sh_array_holds_eight_units_each_and_33_dummies():
    core = place({name: 8 for name in SH})
    assert len(core) == len(core[0]) == 7
    assert core[3][3] == "."
    ring = 4 * 9 - 4
    assert _count(core)["."] + ring == 33


# Given patterns
def test_centred_pattern_is_drawn():
    pattern = [["A", "B"], ["B", "A"]]
    assert cap_array({"A": 2, "B": 2}, unit=5.0, pattern=pattern).tcl


def test_lopsided_pattern_is_refused():
    with pytest.raises(ParameterError, match=r"^pattern: A's centroid is off the centre"):
        cap_array({"A": 2, "B": 2}, unit=5.0, pattern=[["A", "A"], ["B", "B"]])


def test_uneven_count_that_cannot_be_centred_is_refused():
    # Three units on a 2 x 2 core can never sum to the centre: every place is half a pitch off it.
    with pytest.raises(ParameterError, match=r"^pattern: A's centroid"):
        cap_array({"A": 3, "B": 1}, unit=5.0, pattern=[["A", "A"], ["A", "B"]])


def test_unknown_name_in_pattern_is_refused():
    with pytest.raises(ParameterError, match=r"^pattern: 'C' is not one of the capacitors"):
        cap_array({"A": 2, "B": 2}, unit=5.0, pattern=[["A", "C"], ["B", "A"]])


def test_pattern_count_other_than_asked_is_refused():
    with pytest.raises(ParameterError, match=r"^pattern: B has 1 units, not 2"):
        cap_array({"A": 2, "B": 2}, unit=5.0, pattern=[["A", "B"], [".", "A"]])


def test_pattern_over_the_largest_core_is_refused():
    row = ["A"] + ["."] * (CAP_PLACES_MAX - 1) + ["A"]
    print(f"one row of {len(row)} places")
    with pytest.raises(ParameterError, match=r"^pattern: .*over"):
        cap_array({"A": 2}, unit=5.0, pattern=[row])


def test_pattern_of_the_largest_core_is_drawn():
    row = ["A"] + ["."] * (CAP_PLACES_MAX - 2) + ["A"]
    assert cap_array({"A": 2}, unit=5.0, pattern=[row]).tcl


def test_ragged_pattern_is_refused():
    with pytest.raises(ParameterError, match=r"^pattern: every row"):
        cap_array({"A": 2}, unit=5.0, pattern=[["A"], [".", "A"]])


# Names and counts
@pytest.mark.parametrize("units", [0, -1])
def test_capacitor_with_no_units_is_refused(units):
    with pytest.raises(ParameterError, match=r"^capacitors: B has no units"):
        cap_array({"A": 8, "B": units}, unit=5.0)


@pytest.mark.parametrize("units", [8.0, "8", True])
def test_unit_count_not_a_whole_number_is_refused(units):
    with pytest.raises(ParameterError, match=r"^capacitors: A has .* units, not a whole number"):
        cap_array({"A": units}, unit=5.0)


def test_capacitor_over_the_largest_count_is_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: B has .* units, over"):
        cap_array({"A": 8, "B": CAP_UNITS_MAX + 1}, unit=5.0)
    assert cap_array({"A": 8, "B": CAP_UNITS_MAX}, unit=5.0).tcl


def test_total_over_the_largest_core_is_refused():
    counts = {"A": CAP_UNITS_MAX, "B": CAP_UNITS_MAX, "C": CAP_PLACES_MAX - 2 * CAP_UNITS_MAX}
    print(f"{sum(counts.values())} units, then one more")
    assert cap_array(counts, unit=5.0).tcl
    with pytest.raises(ParameterError, match=r"^capacitors: .* units in all"):
        cap_array(counts | {"C": counts["C"] + 1}, unit=5.0)


@pytest.mark.parametrize("name", ["cs", "CS+", "1CS", "", "C S", "CS_T"])
def test_name_that_cannot_be_a_port_is_refused(name):
    with pytest.raises(ParameterError, match=r"^capacitors: .* can't be a port name"):
        cap_array({name: 2}, unit=5.0)


def test_dummy_net_as_a_capacitor_is_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: 'VSS' is the dummies' net"):
        cap_array({"VSS": 2}, unit=5.0)


def test_no_capacitor_is_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: "):
        cap_array({}, unit=5.0)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        cap_array({"A": 2}, unit=5.0, kit="nokit")


# Unit size limits
def test_unit_under_least_is_refused():
    with pytest.raises(ParameterError, match=r"^unit: .* under"):
        cap_array({"A": 2}, unit=snap(UNIT_MIN - 0.005))


def test_unit_at_least_is_drawn():
    assert cap_array({"A": 2}, unit=UNIT_MIN).tcl


def test_unit_over_largest_is_refused():
    with pytest.raises(ParameterError, match=r"^unit: .* over"):
        cap_array({"A": 2}, unit=snap(UNIT_MAX + 0.005))


def test_unit_at_largest_is_drawn():
    assert cap_array({"A": 2}, unit=UNIT_MAX).tcl


@pytest.mark.parametrize("unit", [9.0751, float("nan"), "9", None])
def test_unit_off_grid_or_not_a_length_is_refused(unit):
    with pytest.raises(ParameterError, match=r"^unit: "):
        cap_array({"A": 2}, unit=unit)


# Unit size for 1 pF
def test_eight_units_make_one_picofarad():
    side = unit_for(1000.0, 8)
    assert side == 9.075
    assert 8 * unit_capacitance(side) == pytest.approx(1000.0, rel=0.001)


# The drawn array
def _boxes(tcl, layer):
    return [(box.x1, box.y1, box.x2, box.y2) for box in drawn_boxes(tcl, layer)]


def _labels(tcl):
    return {name: (box.x1, box.y1, box.x2, box.y2) for name, (_, box) in drawn_labels(tcl).items()}


def test_drawn_units_of_each_capacitor_share_the_centre():
    """Follow every via on a capacitor's top trunk down its track to the unit that the track serves."""
    tcl = layout.CELLS["cap_array_sh"]().tcl
    mims = _boxes(tcl, "mimcap")
    assert len(mims) == 81
    centre_x = (min(box[0] for box in mims) + max(box[2] for box in mims)) / 2
    centre_y = (min(box[1] for box in mims) + max(box[3] for box in mims)) / 2
    labels = _labels(tcl)
    tracks = _boxes(tcl, "metal4")
    via3 = _boxes(tcl, "via3")
    for name in SH:
        trunk_y = (labels[f"{name}_T"][1] + labels[f"{name}_T"][3]) / 2
        xs = [(box[0] + box[2]) / 2 for box in via3 if abs((box[1] + box[3]) / 2 - trunk_y) < 1e-6]
        assert len(xs) == 8, f"{name}: {len(xs)} tracks reach its top trunk"
        units = []
        for x in xs:
            # the track ends in its unit's row, right of the unit
            track = next(box for box in tracks if box[0] < x < box[2] and box[1] < trunk_y < box[3])
            row = [box for box in mims if box[1] <= track[1] <= box[3] and box[2] < x]
            mim = max(row, key=lambda box: box[2])
            units.append(((mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2))
        assert len(set(units)) == 8
        assert sum(u[0] for u in units) / 8 == pytest.approx(centre_x, abs=0.003), name
        assert sum(u[1] for u in units) / 8 == pytest.approx(centre_y, abs=0.003), name
        print(f"{name}: 8 units, centroid at the centre")


def test_every_port_is_labelled_on_metal():
    labels = layout.CELLS["cap_array_sh"]().tcl
    names = [line.split()[1] for line in labels.splitlines() if line.startswith("label ")]
    assert names == [f"{name}_{plate}" for name in SH for plate in "TB"] + ["VSS"]
    schematic = (ROOT / "schematics" / "cap_array_sh.spice").read_text()
    ports = next(line for line in schematic.splitlines() if line.startswith(".subckt")).split()[2:]
    assert ports == names


def test_tcl_is_byte_identical(tmp_path):
    one = layout.build("cap_array_sh", tmp_path / "one", run_magic=False).read_bytes()
    two = layout.build("cap_array_sh", tmp_path / "two", run_magic=False).read_bytes()
    assert one == two


# The bench's netlist against the hand calculation
def _kit_env(tmp_path: Path, library: str, seed: str = "") -> dict[str, str]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the cap bench tests need it")
    if not (MODELS / "cornerCAP.lib").exists():
        pytest.fail(f"the kit's models are not under {MODELS}")
    run = tmp_path / (seed or "run")
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(f".lib {MODELS}/cornerCAP.lib {library}\n"
                                      + (f".option seed={seed}\n" if seed else "") + ".temp 27\n")
    (run / "cells.spice").write_text((ROOT / "schematics" / "cap_array_sh.spice").read_text())
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                "SIGNOFF_SEED": seed, "PDK_ROOT": str(MODELS.parents[3])})
    return env


@pytest.mark.parametrize("library, area", [("cap_typ", 1.5), ("cap_bcs", 1.35), ("cap_wcs", 1.65)])
def test_values_match_the_hand_calculation(tmp_path, library, area):
    hand = 8 * unit_capacitance(layout.SH_UNIT, area=area) / 1000
    figures = bench.run("cap", _kit_env(tmp_path, library))
    for name in SH:
        value = figures[f"c_{name.lower()}_pf"]
        print(f"{library} {name}: {value:.5f} pF, hand {hand:.5f} pF")
        assert value == pytest.approx(hand, rel=0.05)
    assert figures["ratio_qp"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_qn"] == pytest.approx(1.0, abs=1e-6)


def test_ratio_sigma_matches_the_kit_mismatch(tmp_path):
    """The schematic's m = 8 gives each capacitor one draw of 1 % / sqrt(area in um2)."""
    hand = math.sqrt(2) * 0.01 / layout.SH_UNIT
    ratios = []
    for seed in range(1, 31):
        figures = bench.run("cap", _kit_env(tmp_path, "cap_typ_mismatch", str(seed)))
        ratios.append(figures["ratio_qp"])
    sigma = statistics.stdev(ratios)
    print(f"Cs+/Ch+ sigma over 30 samples {sigma:.5f}, hand {hand:.5f}")
    # chi(29)/sqrt(29) lies within 0.70 and 1.31 at its 1st and 99th percentiles
    assert 0.6 * hand < sigma < 1.4 * hand


def test_netlist_without_the_array_fails(tmp_path):
    env = _kit_env(tmp_path, "cap_typ")
    Path(env["SIGNOFF_NETLIST"]).write_text("* no cells\n")
    with pytest.raises(bench.BenchError, match="unknown subckt|could not find|error"):
        bench.run("cap", env)
