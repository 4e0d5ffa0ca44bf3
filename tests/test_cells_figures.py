"""Logic cell bench tests."""

from __future__ import annotations

import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from conftest import ROOT, kit_env, schematics
from withhold import bench
from withhold.cells_figures import READ_AFTER, WAVES, CellsError, cells_figures

CASES = ROOT / "tests" / "cases" / "cells"
CELLS = ("inv_1", "inv_4", "inv_delay", "nand2", "nor2", "tg_logic", "dff")
VDD = 3.3
NS = 1e-9
RAMP = 0.1                                # output 0-100 % time of the stand-in waves, ns


def deck_module():
    """The deck's stimulus: first step, step period, edge and each source's levels."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "benches")))
    return environment.get_template("cells.sp.j2").module


DECK = deck_module()

# Each output's level at the start and after every step, worked out by hand from the stimuli
OUTPUT_LEVELS = {
    "inv_1_y": "10101",
    "inv_4_y": "10101",
    "inv_delay_y": "10101",
    "nand2_y": "11011101",
    "nor2_y": "101000001",
    "tg_logic_b": "010111000001",
    "dff_q": "000011111000001111",
    "dff_qb": "111100000111110000",
    "pair_m": "10101",
    "pair_y": "01010",
    "pair_z": "10101",
}

# Each output's delay from its step in ns, rise then fall
DELAYS = {
    "inv_1_y": (0.2, 0.15),
    "inv_4_y": (0.1, 0.08),
    "inv_delay_y": (2.0, 1.0),
    "nand2_y": (0.25, 0.3),
    "nor2_y": (0.35, 0.2),
    "tg_logic_b": (0.15, 0.12),
    "dff_q": (0.5, 0.45),
    "dff_qb": (0.55, 0.6),
    "pair_m": (1.2, 0.8),
    "pair_y": (2.0, 2.5),
    "pair_z": (2.8, 2.3),
}


def step_time(k: int) -> float:
    """The 50 % point of input step k, ns."""
    return DECK.start + k * DECK.period + DECK.edge / 2


def corners_of(levels: str, delays: tuple[float, float], ramp: float) -> list[tuple[float, float]]:
    """(ns, V) corners of a wave that takes levels[k + 1] at step k, delayed by rise or fall."""
    volts = [VDD * int(level) for level in levels]
    points = [(0.0, volts[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            middle = step_time(k - 1) + delays[0 if levels[k] == "1" else 1]
            points += [(middle - ramp / 2, volts[k - 1]), (middle + ramp / 2, volts[k])]
    return points


def write_waves(folder: Path, levels=None, delays=None, stop: float | None = None) -> Path:
    """A cells.txt of ideal sources and stand-in outputs, on a grid that holds every corner."""
    levels = {**OUTPUT_LEVELS, **(levels or {})}
    delays = {**DELAYS, **(delays or {})}
    stop = DECK.start + DECK.steps * DECK.period if stop is None else stop

    # Corners of every wave
    waves = {"vdd": [(0.0, VDD)]}
    for node, source in DECK.stimuli.items():
        if node != "tg_logic_clkb":
            waves[node] = corners_of(source, (0.0, 0.0), DECK.edge)
    for node, output in levels.items():
        waves[node] = corners_of(output, delays[node], RAMP)

    # Sample them all on the union of their corners
    grid = {round(t, 6) for points in waves.values() for t, _ in points if 0 <= t <= stop}
    grid |= {float(t) for t in np.arange(0, stop + 0.5, 1.0) if t <= stop}
    time = np.array(sorted(grid))
    columns = ["time"] + [f"v({node})" for node in waves]
    table = [time * NS]
    for points in waves.values():
        corner_t = [p[0] for p in points] + [stop + 1]
        corner_v = [p[1] for p in points] + [points[-1][1]]
        table.append(np.interp(time, corner_t, corner_v))
    rows = np.column_stack(table)

    path = folder / WAVES
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def figures_of(folder: Path) -> dict[str, float]:
    figures = cells_figures(folder)
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


# The stand-in itself
def test_stand_in_levels_follow_the_truth_tables():
    # Recompute the combinational outputs from the deck's stimuli as a check on the hand tables
    stimuli = DECK.stimuli
    for k in range(len(stimuli["nand2_a"])):
        a, b = int(stimuli["nand2_a"][k]), int(stimuli["nand2_b"][k])
        assert int(OUTPUT_LEVELS["nand2_y"][k]) == 1 - (a & b)
    for k in range(len(stimuli["nor2_a"])):
        a, b = int(stimuli["nor2_a"][k]), int(stimuli["nor2_b"][k])
        assert int(OUTPUT_LEVELS["nor2_y"][k]) == 1 - (a | b)
    for q, qb in zip(OUTPUT_LEVELS["dff_q"], OUTPUT_LEVELS["dff_qb"]):
        assert int(q) + int(qb) == 1


# Delays and counts read exactly from ideal waves
def test_ideal_waves(tmp_path):
    figures = figures_of(write_waves(tmp_path).parent)
    assert figures["mismatches"] == 0
    assert figures["delay_inv_1_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["delay_inv_4_ns"] == pytest.approx(0.1, abs=1e-6)
    assert figures["delay_inv_delay_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["delay_nand2_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["delay_nor2_ns"] == pytest.approx(0.35, abs=1e-6)
    assert figures["delay_tg_logic_ns"] == pytest.approx(0.15, abs=1e-6)
    assert figures["delay_dff_ns"] == pytest.approx(0.6, abs=1e-6)
    assert figures["delay_ns"] == pytest.approx(0.6, abs=1e-6)
    assert figures["delay_pair_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["delay_pair_fast_ns"] == pytest.approx(2.0, abs=1e-6)


# Just past each limit: 0 mismatches, delay_ns 1, delay_pair_ns 1 and 4
def test_one_wrong_state_counts(tmp_path):
    # nand2 stays high through step 1, where A and B are both high. Its rise at step 2 then has no
    # edge, so its delay is the whole step of 10 ns.
    figures = figures_of(write_waves(tmp_path, levels={"nand2_y": "11111101"}).parent)
    assert figures["mismatches"] == 1
    assert figures["delay_nand2_ns"] == pytest.approx(DECK.period, abs=1e-6)


@pytest.mark.parametrize("delay_ns", [0.999, 1.001])
def test_worst_delay_just_past_its_limit(tmp_path, delay_ns):
    figures = figures_of(write_waves(tmp_path, delays={"dff_q": (0.5, delay_ns)}).parent)
    assert figures["delay_ns"] == pytest.approx(delay_ns, abs=1e-6)
    assert figures["delay_dff_ns"] == pytest.approx(delay_ns, abs=1e-6)
    assert (figures["delay_ns"] <= 1) == (delay_ns < 1)


@pytest.mark.parametrize("rise, fall", [(0.999, 1.5), (1.001, 1.5), (2.0, 3.999), (2.0, 4.001)])
def test_pair_just_past_its_limits(tmp_path, rise, fall):
    delays = {"pair_y": (rise, fall), "pair_z": (fall + 0.3, rise + 0.3)}
    figures = figures_of(write_waves(tmp_path, delays=delays).parent)
    assert figures["delay_pair_fast_ns"] == pytest.approx(rise, abs=1e-6)
    assert figures["delay_pair_ns"] == pytest.approx(fall, abs=1e-6)


# Unequal delays in both orders
@pytest.mark.parametrize("rise, fall", [(0.7, 0.3), (0.3, 0.7)])
def test_slower_edge_is_taken_in_either_order(tmp_path, rise, fall):
    delays = {"inv_1_y": (rise, fall), "pair_y": (rise + 2, fall + 2), "pair_z": (3.5, 3.5)}
    figures = figures_of(write_waves(tmp_path, delays=delays).parent)
    assert figures["delay_inv_1_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["delay_pair_ns"] == pytest.approx(2.7, abs=1e-6)
    assert figures["delay_pair_fast_ns"] == pytest.approx(2.3, abs=1e-6)


@pytest.mark.parametrize("slow", ["nand2_y", "nor2_y", "tg_logic_b", "dff_qb"])
def test_each_cell_sets_the_worst_delay(tmp_path, slow):
    figures = figures_of(write_waves(tmp_path, delays={slow: (0.9, 0.2)}).parent)
    assert figures["delay_ns"] == pytest.approx(0.9, abs=1e-6)


# A slow output that is still moving at the read
def test_output_still_moving_at_the_read_counts(tmp_path):
    slow = (READ_AFTER / NS + 0.5, 0.3)
    figures = figures_of(write_waves(tmp_path, delays={"inv_1_y": slow}).parent)
    print("inv_1 rises 5.5 ns after its two falling steps")
    assert figures["mismatches"] == 2
    assert figures["delay_inv_1_ns"] == pytest.approx(5.5, abs=1e-6)


# A flip-flop that also captures on the falling clock edge
def test_flip_flop_moving_on_the_falling_edge_counts(tmp_path):
    # Steps 5 to 7 hold 0 instead of 1 and steps 10 to 12 hold 1 instead of 0, 12 wrong reads of
    # Q and QB. The expected edges at steps 8 and 13 do not come, because the outputs had already
    # moved, so the clock-to-output delay is the whole step.
    levels = {"dff_q": "000011000001111111", "dff_qb": "111100111110000000"}
    figures = figures_of(write_waves(tmp_path, levels=levels).parent)
    assert figures["mismatches"] == 12
    assert figures["delay_dff_ns"] == pytest.approx(DECK.period, abs=1e-6)


def test_output_moving_early_between_reads_counts(tmp_path):
    # inv_1 rises 2 ns before each falling step of A, so every read passes, but each missing rise
    # counts. Its delay is then the time to the next step or, after the last step, to the end.
    figures = figures_of(write_waves(tmp_path, delays={"inv_1_y": (-2.0, 0.15)}).parent)
    assert figures["mismatches"] == 2
    assert figures["delay_inv_1_ns"] >= DECK.period


# Input that can't give figures
def test_missing_waves_fail(tmp_path):
    with pytest.raises(CellsError, match="no file"):
        cells_figures(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", "not a row of numbers"),
    ("cut.txt", "ends inside a line"),
    ("no_dff_q.txt", r"no column v\(dff_q\)"),
    ("short.txt", "too few"),
])
def test_garbled_waves_fail(tmp_path, case, message):
    (tmp_path / WAVES).write_bytes((CASES / case).read_bytes())
    with pytest.raises(CellsError, match=message):
        cells_figures(tmp_path)


def test_waves_that_end_before_the_last_read_fail(tmp_path):
    write_waves(tmp_path, stop=DECK.start + (DECK.steps - 1) * DECK.period + 3)
    with pytest.raises(CellsError, match="before its read"):
        cells_figures(tmp_path)


def test_waves_with_a_value_that_is_not_finite_fail(tmp_path):
    path = write_waves(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    words = lines[40].split()
    words[5] = "nan"
    lines[40] = " ".join(words) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(CellsError, match="not finite"):
        cells_figures(tmp_path)


def test_waves_whose_time_repeats_fail(tmp_path):
    path = write_waves(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[41] = lines[40]
    path.write_text("".join(lines))
    with pytest.raises(CellsError, match="does not rise"):
        cells_figures(tmp_path)


def test_sagging_supply_fails(tmp_path):
    path = write_waves(tmp_path)
    text = path.read_text().splitlines(keepends=True)
    words = text[60].split()
    words[1] = f"{VDD * 0.9:.12e}"
    text[60] = " ".join(words) + "\n"
    path.write_text("".join(text))
    with pytest.raises(CellsError, match="not a steady positive supply"):
        cells_figures(tmp_path)


def test_arc_never_exercised_fails(tmp_path):
    # nand2 with B held low never moves Y from B
    path = write_waves(tmp_path, levels={"nand2_y": "11111111"})
    table = path.read_text().splitlines(keepends=True)
    names = table[0].split()
    column = names.index("v(nand2_b)")
    for number in range(1, len(table)):
        words = table[number].split()
        words[column] = "0"
        table[number] = " ".join(words) + "\n"
    path.write_text("".join(table))
    with pytest.raises(CellsError, match="nand2: A to Y fall, A to Y rise, B to Y fall, B to Y rise, A=0 B=1, A=1 B=1"):
        cells_figures(tmp_path)


def test_steps_closer_than_the_read_fail(tmp_path):
    path = write_waves(tmp_path)
    table = path.read_text().splitlines(keepends=True)
    names = table[0].split()
    column = names.index("v(inv_1_a)")
    for number in range(1, len(table)):
        words = table[number].split()
        if 7 * NS < float(words[0]) < 8 * NS:
            words[column] = "0"
            table[number] = " ".join(words) + "\n"
    path.write_text("".join(table))
    with pytest.raises(CellsError, match="inside the read"):
        cells_figures(tmp_path)


# The deck
def cells_env(tmp_path: Path, corner: str = "tt", netlist: str | None = None) -> dict[str, str]:
    return kit_env(tmp_path, corner, schematics(*CELLS) if netlist is None else netlist)


def test_deck_renders_deterministically(tmp_path):
    corner = bench.Corner.from_env(cells_env(tmp_path))
    first = bench.render("cells", corner)
    assert first == bench.render("cells", corner)
    assert bench.declared_post(first) == "withhold.cells_figures.cells_figures"
    assert bench.declared_figures(first)[:2] == ["mismatches", "delay_ns"]
    assert "set num_threads=1" in first
    assert first.count(" 50f\n") == 9


def test_deck_moves_one_input_of_a_cell_a_step():
    stimuli = DECK.stimuli
    for cell, ports in (("nand2", "ab"), ("nor2", "ab"), ("tg_logic", ("a", "clk")), ("dff", ("d", "clk"))):
        columns = [stimuli[f"{cell}_{port}"] for port in ports]
        for k in range(1, len(columns[0])):
            moved = sum(column[k] != column[k - 1] for column in columns)
            assert moved <= 1, f"{cell} step {k - 1}"
    assert all(a != b for a, b in zip(stimuli["tg_logic_clk"], stimuli["tg_logic_clkb"]))
    assert max(len(levels) for levels in stimuli.values()) == DECK.steps + 1


# The schematics in ngspice, checked against a second measurement with .meas
MEAS = re.compile(r"^(?P<name>(inv_1|pair)_\w+)\s*=\s*(?P<value>\S+)\s+targ", re.MULTILINE)


def test_schematic_delays_agree_with_meas(tmp_path):
    print("running the cells bench at tt with .meas of inv_1 and the pair")
    figures = bench.run("cells_meas", cells_env(tmp_path), benches=CASES)
    log = (tmp_path / "run" / "cells_meas.log").read_text()
    measured = {m["name"]: float(m["value"]) for m in MEAS.finditer(log)}
    print(f"meas: {measured}")
    assert len(measured) == 8

    # inv_1 and the pair, each the worse of two edges a direction
    inv_1 = max(value for name, value in measured.items() if name.startswith("inv_1_")) / NS
    pair_rise = max(measured["pair_rise_1"], measured["pair_rise_2"]) / NS
    pair_fall = max(measured["pair_fall_1"], measured["pair_fall_2"]) / NS
    print(f"inv_1 {figures['delay_inv_1_ns']:.4f} ns, meas {inv_1:.4f} ns; pair slow "
          f"{figures['delay_pair_ns']:.4f} ns, meas {max(pair_rise, pair_fall):.4f} ns")
    assert figures["delay_inv_1_ns"] == pytest.approx(inv_1, rel=0.01)
    assert figures["delay_pair_ns"] == pytest.approx(max(pair_rise, pair_fall), rel=0.01)
    assert figures["delay_pair_fast_ns"] == pytest.approx(min(pair_rise, pair_fall), rel=0.01)

    # The schematics meet their truth tables
    assert figures["mismatches"] == 0


def test_falling_edge_flip_flop_netlist_counts(tmp_path):
    print("running the cells bench at tt with a dff whose clock inverters are swapped")
    netlist = schematics(*(cell for cell in CELLS if cell != "dff")) + (CASES / "dff_falling.spice").read_text()
    figures = bench.run("cells", cells_env(tmp_path, netlist=netlist))

    # Taking D on the falling edge leaves Q and QB wrong after steps 3 to 7 and 10 to 12, 16 reads,
    # and after step 0 too when the operating point starts Q high
    assert 16 <= figures["mismatches"] <= 18
