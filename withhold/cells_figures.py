"""Logic cell bench figures."""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from withhold import edges, wrdata
from withhold.post import PostError, post_function

WAVES = "cells.txt"
READ_AFTER = 5e-9                         # each output is read this long after an input step
SUPPLY_SPREAD = 0.001                     # of vdd, over the record
LEAST_ROWS = 100
NS = 1e-9


class CellsError(PostError):
    """A cells bench output that gives no valid figure."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    inputs: dict[str, str]
    outputs: dict[str, str]


# Instances of the deck and their nodes
INSTANCES = (
    Instance("inv_1", "inv_1", {"A": "inv_1_a"}, {"Y": "inv_1_y"}),
    Instance("inv_4", "inv_4", {"A": "inv_4_a"}, {"Y": "inv_4_y"}),
    Instance("inv_delay", "inv_delay", {"A": "inv_delay_a"}, {"Y": "inv_delay_y"}),
    Instance("nand2", "nand2", {"A": "nand2_a", "B": "nand2_b"}, {"Y": "nand2_y"}),
    Instance("nor2", "nor2", {"A": "nor2_a", "B": "nor2_b"}, {"Y": "nor2_y"}),
    Instance("tg_logic", "tg_logic", {"A": "tg_logic_a", "CLK": "tg_logic_clk"}, {"B": "tg_logic_b"}),
    Instance("dff", "dff", {"D": "dff_d", "CLK": "dff_clk"}, {"Q": "dff_q", "QB": "dff_qb"}),
    Instance("pair_first", "inv_delay", {"A": "pair_a"}, {"Y": "pair_m"}),
    Instance("pair_second", "inv_delay", {"A": "pair_m"}, {"Y": "pair_y"}),
    Instance("pair_load", "inv_1", {"A": "pair_y"}, {"Y": "pair_z"}),
)
DELAY_CELLS = ("inv_1", "inv_4", "nand2", "nor2", "tg_logic", "dff")
DATASHEET_CELLS = ("inv_1", "inv_4", "inv_delay", "nand2", "nor2", "tg_logic", "dff")
PAIR = ("pair_a", "pair_y")

COMBINATIONAL = {
    "inv_1": lambda levels: {"Y": 1 - levels["A"]},
    "inv_4": lambda levels: {"Y": 1 - levels["A"]},
    "inv_delay": lambda levels: {"Y": 1 - levels["A"]},
    "nand2": lambda levels: {"Y": 1 - (levels["A"] & levels["B"])},
    "nor2": lambda levels: {"Y": 1 - (levels["A"] | levels["B"])},
}

# Arcs that every instance must show, as (input, output, output edge)
ARCS = {
    "inv_1": {("A", "Y", "rise"), ("A", "Y", "fall")},
    "inv_4": {("A", "Y", "rise"), ("A", "Y", "fall")},
    "inv_delay": {("A", "Y", "rise"), ("A", "Y", "fall")},
    "nand2": {(port, "Y", edge) for port in "AB" for edge in ("rise", "fall")},
    "nor2": {(port, "Y", edge) for port in "AB" for edge in ("rise", "fall")},
    "tg_logic": {(port, "B", edge) for port in ("A", "CLK") for edge in ("rise", "fall")},
    "dff": {("CLK", port, edge) for port in ("Q", "QB") for edge in ("rise", "fall")},
}

# Conditions that the reads must cover beyond the arcs
COVERAGE = {
    "nand2": {f"A={a} B={b}" for a in (0, 1) for b in (0, 1)},
    "nor2": {f"A={a} B={b}" for a in (0, 1) for b in (0, 1)},
    "tg_logic": {"passes 0", "passes 1", "holds 0 while A moves", "holds 1 while A moves"},
    "dff": {"captures 0", "captures 1"}
           | {f"keeps {q} over a falling CLK edge with D at {1 - q}" for q in (0, 1)}
           | {f"keeps {q} while D moves to {1 - q} with CLK {clk}" for q in (0, 1)
              for clk in ("high", "low")},
}


@dataclass
class Step:
    time: float
    port: str
    direction: str


@dataclass
class Result:
    instance: Instance
    reads: int = 0
    mismatches: int = 0
    unknown: int = 0
    covered: set[str] = field(default_factory=set)
    delays: dict[tuple[str, str, str], float] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)

    def add_delay(self, arc: tuple[str, str, str], value: float) -> None:
        self.delays[arc] = max(value, self.delays.get(arc, 0.0))

    def worst(self) -> float:
        return max(self.delays.values())


def progress(text: str) -> None:
    print(f"cells_figures: {text}", file=sys.stderr, flush=True)


# Reading the waves

def read_waves(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray], float]:
    """Time, node voltages by node name and the supply of the bench's wrdata file."""
    nodes = {"vdd"} | {node for instance in INSTANCES
                       for node in (*instance.inputs.values(), *instance.outputs.values())}
    columns = tuple(sorted(f"v({node})" for node in nodes))
    try:
        table = wrdata.read(path, columns, scale="time", least_rows=LEAST_ROWS)
    except wrdata.WrdataError as exc:
        raise CellsError(str(exc)) from None
    waves = {node: table[f"v({node})"] for node in nodes}

    # Take the supply from the record, which must hold it steady
    supply = waves["vdd"]
    vdd = float(np.median(supply))
    if vdd <= 0 or np.max(np.abs(supply - vdd)) > SUPPLY_SPREAD * vdd:
        raise CellsError(f"{path}: v(vdd) is not a steady positive supply "
                         f"({supply.min():g} V to {supply.max():g} V)")
    return table["time"], waves, vdd


def input_steps(time: np.ndarray, waves: dict[str, np.ndarray], instance: Instance,
                vdd: float) -> list[Step]:
    """Every 50 % crossing of the instance's inputs, in time order."""
    steps = []
    for port, node in instance.inputs.items():
        for direction in ("rise", "fall"):
            for when in edges.crossings(time, waves[node], vdd / 2, direction, node):
                steps.append(Step(float(when), port, direction))
    steps.sort(key=lambda step: step.time)

    # Refuse steps that come faster than the reads
    for before, after in zip(steps, steps[1:]):
        if after.time - before.time < READ_AFTER:
            raise CellsError(f"{instance.name}: {after.port} steps {(after.time - before.time) / NS:.3g} ns "
                             f"after {before.port}, inside the read of {READ_AFTER / NS:g} ns")
    if steps and steps[-1].time + READ_AFTER > time[-1]:
        raise CellsError(f"{instance.name}: the record ends {(time[-1] - steps[-1].time) / NS:.3g} ns "
                         f"after the last step, before its read")
    return steps


# Expected outputs

class Model:
    """Outputs that a cell's truth table gives for its inputs, one input step at a time."""

    def __init__(self, cell: str):
        self.cell = cell
        self.state: int | None = None
        self.known = cell in COMBINATIONAL

    def start(self, levels: dict[str, int | None]) -> dict[str, int | None]:
        if self.cell == "tg_logic" and levels["CLK"] == 1:
            self.state = levels["A"]
            self.known = True
        return self.outputs(levels)

    def step(self, step: Step, before: dict[str, int | None], levels: dict[str, int | None],
             result: Result) -> dict[str, int | None]:
        """Outputs after the step; levels are the inputs at the read, before at the step itself."""
        if self.cell == "tg_logic":
            self.tg_step(step, before, levels, result)
        elif self.cell == "dff":
            self.dff_step(step, before, levels, result)
        elif None not in levels.values():
            result.covered.add(" ".join(f"{port}={level}" for port, level in sorted(levels.items())))
        return self.outputs(levels)

    def outputs(self, levels: dict[str, int | None]) -> dict[str, int | None]:
        if self.cell == "tg_logic":
            return {"B": levels["A"] if levels["CLK"] == 1 else self.state}
        if self.cell == "dff":
            return {"Q": self.state, "QB": None if self.state is None else 1 - self.state}
        if None in levels.values():
            return {port: None for port in COMBINATIONAL[self.cell]({"A": 0, "B": 0})}
        return COMBINATIONAL[self.cell](levels)

    def tg_step(self, step, before, levels, result):
        # Hold what A was as CLK fell
        if step.port == "CLK" and step.direction == "fall":
            self.state = before["A"]
        elif levels["CLK"] == 1:
            self.state = levels["A"]
            self.known = True
            if levels["A"] is not None:
                result.covered.add(f"passes {levels['A']}")
        elif step.port == "A" and self.state is not None:
            result.covered.add(f"holds {self.state} while A moves")

    def dff_step(self, step, before, levels, result):
        # Capture D as CLK rises
        if step.port == "CLK" and step.direction == "rise":
            self.known = True
            if before["D"] is None:
                result.problems.append(f"D is undecided at the rising CLK edge at {step.time / NS:.3f} ns")
            self.state = before["D"]
            if self.state is not None:
                result.covered.add(f"captures {self.state}")
            return
        if self.state is None:
            return
        if step.port == "CLK" and before["D"] == 1 - self.state:
            result.covered.add(f"keeps {self.state} over a falling CLK edge with D at {1 - self.state}")
        if step.port == "D" and levels["D"] == 1 - self.state and levels["CLK"] is not None:
            clock = "high" if levels["CLK"] else "low"
            result.covered.add(f"keeps {self.state} while D moves to {1 - self.state} with CLK {clock}")


# Reads and delays of one instance

def levels_at(time, waves, ports: dict[str, str], when: float, vdd: float) -> dict[str, int | None]:
    try:
        return {port: edges.level_at(time, waves[node], when, vdd, node) for port, node in ports.items()}
    except edges.EdgeError as exc:
        raise CellsError(str(exc)) from None


def edge_delay(time, waves, input_node: str, output_node: str, step: Step, window_end: float,
               direction: str, vdd: float) -> float | None:
    """Delay from the step to the output's next edge of the direction, or None without one
    before window_end."""
    try:
        value = edges.delay(time, waves[input_node], waves[output_node], vdd, after=step.time - 1e-12,
                            names=(input_node, output_node), direction=direction)
    except edges.EdgeError:
        return None
    return value if step.time + value < window_end else None


def check_instance(time, waves, instance: Instance, vdd: float) -> Result:
    result = Result(instance)
    model = Model(instance.cell)
    steps = input_steps(time, waves, instance, vdd)
    expected = model.start(levels_at(time, waves, instance.inputs, time[0], vdd))
    right = {port: True for port in instance.outputs}

    for index, step in enumerate(steps):
        read = step.time + READ_AFTER
        window_end = steps[index + 1].time if index + 1 < len(steps) else time[-1]

        # Update the expected outputs
        before = levels_at(time, waves, instance.inputs, step.time, vdd)
        levels = levels_at(time, waves, instance.inputs, read, vdd)
        previous, expected = expected, model.step(step, before, levels, result)
        if not model.known:
            result.unknown += 1
            continue

        # Read each output against its expected level
        for port, node in instance.outputs.items():
            actual = edges.level_at(time, waves[node], read, vdd, node)
            wrong = expected[port] is None or actual != expected[port]
            was_right, right[port] = right[port], not wrong
            result.reads += 1
            result.mismatches += wrong

            # Time the output's edge when the truth table moves it
            if None in (previous[port], expected[port]) or previous[port] == expected[port]:
                continue
            direction = "rise" if expected[port] == 1 else "fall"
            value = edge_delay(time, waves, instance.inputs[step.port], node, step, window_end,
                               direction, vdd)
            if value is None:
                # Take the whole step as the delay, so that a missing edge never meets a limit.
                # Between two right reads the output must have moved before its step, which no
                # read sees, so it counts as a mismatch too.
                result.mismatches += was_right and not wrong
                result.problems.append(f"{port} makes no {direction} edge between the {step.port} "
                                       f"step at {step.time / NS:.3f} ns and the next step")
                value = window_end - step.time
            result.add_delay((step.port, port, direction), value)
    return result


def check_coverage(result: Result) -> list[str]:
    cell = result.instance.cell
    missing = [f"{port} to {output} {edge}" for port, output, edge in sorted(ARCS[cell] - set(result.delays))]
    missing += sorted(COVERAGE.get(cell, set()) - result.covered)
    return missing


def pair_delays(time, waves, vdd: float) -> dict[str, float]:
    """Worst delay from pair_a to pair_y for each edge of pair_y."""
    source, output = PAIR
    found: dict[str, float] = {}
    steps = [Step(float(when), "A", direction) for direction in ("rise", "fall")
             for when in edges.crossings(time, waves[source], vdd / 2, direction, source)]
    steps.sort(key=lambda step: step.time)
    for index, step in enumerate(steps):
        window_end = steps[index + 1].time if index + 1 < len(steps) else time[-1]
        value = edge_delay(time, waves, source, output, step, window_end, step.direction, vdd)
        if value is None:
            value = window_end - step.time
            progress(f"pair: {output} makes no {step.direction} edge after the step at "
                     f"{step.time / NS:.3f} ns, so its delay is taken as the whole step")
        found[step.direction] = max(value, found.get(step.direction, 0.0))
    missing = [edge for edge in ("rise", "fall") if edge not in found]
    if missing:
        raise CellsError(f"the pair's input {source} makes no {' or '.join(missing)} step")
    return found


# Figures

@post_function(WAVES)
def cells_figures(run: Path) -> dict[str, float]:
    """Mismatches and delays in ns of every cell, read from cells.txt."""
    path = Path(run) / WAVES
    time, waves, vdd = read_waves(path)
    progress(f"{path}: {time.size} points to {time[-1] / NS:g} ns, vdd {vdd:g} V")

    # Check each instance
    results = {}
    gaps = []
    for instance in INSTANCES:
        try:
            result = check_instance(time, waves, instance, vdd)
        except edges.EdgeError as exc:
            raise CellsError(f"{path}: {instance.name}: {exc}") from None
        results[instance.name] = result
        worst = max(result.delays.items(), key=lambda item: item[1], default=None)
        text = (f"{instance.name}: {result.reads} reads, {result.mismatches} mismatches"
                + (f", {result.unknown} steps before the first known state" if result.unknown else "")
                + (f", worst delay {worst[1] / NS:.4f} ns ({worst[0][0]} to {worst[0][1]} {worst[0][2]})"
                   if worst else ""))
        progress(text)
        for problem in result.problems:
            progress(f"{instance.name}: {problem}")
        missing = check_coverage(result)
        if missing:
            gaps.append(f"{instance.name}: {', '.join(missing)}")

    # Refuse a run whose steps leave part of a truth table or an arc untried
    mismatches = sum(result.mismatches for result in results.values())
    if gaps:
        raise CellsError(f"{path}: not exercised, {'; '.join(gaps)} ({mismatches} mismatches "
                         "in the reads that were made)")

    # Gather the figures
    figures = {"mismatches": float(mismatches),
               "delay_ns": max(results[name].worst() for name in DELAY_CELLS) / NS}
    for name in DATASHEET_CELLS:
        figures[f"delay_{name}_ns"] = results[name].worst() / NS
    pair = pair_delays(time, waves, vdd)
    progress(f"pair: rise {pair['rise'] / NS:.4f} ns, fall {pair['fall'] / NS:.4f} ns")
    figures["delay_pair_ns"] = max(pair.values()) / NS
    figures["delay_pair_fast_ns"] = min(pair.values()) / NS
    return figures
