"""sg13_hv gm/Id curves."""

from __future__ import annotations

import argparse
import math
import os
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from withhold import bench, wrdata

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m withhold.gmid docs/img"
WIDTH_UM = 10.0
COLUMNS = ("id", "gm", "gds", "cgg", "vth")

# Devices of benches/gmid.sp.j2 by name: kind, L in um, VSB in V
DEVICES = {
    "n045": ("nmos", 0.45, 0.0), "n050": ("nmos", 0.5, 0.0), "n100": ("nmos", 1.0, 0.0),
    "n200": ("nmos", 2.0, 0.0), "nb050": ("nmos", 0.5, 0.5),
    "p040": ("pmos", 0.40, 0.0), "p050": ("pmos", 0.5, 0.0), "p100": ("pmos", 1.0, 0.0),
    "p200": ("pmos", 2.0, 0.0),
}
TABLE_DEVICES = ("n050", "n100", "p050", "p100")
TABLE_GM_ID = (8.0, 12.0, 16.0)


class GmidError(Exception):
    """A curve that can't be made or read, or a read-off outside it."""


@dataclass
class Curve:
    name: str
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray
    vth: np.ndarray

    @property
    def gm_id(self) -> np.ndarray:
        return self.gm / self.id

    @property
    def jd(self) -> np.ndarray:
        """Id/W in uA/um."""
        return self.id * 1e6 / WIDTH_UM

    @property
    def gain(self) -> np.ndarray:
        return self.gm / self.gds

    @property
    def ft(self) -> np.ndarray:
        """fT in Hz."""
        return self.gm / (2 * math.pi * self.cgg)

    def strong_side(self) -> slice:
        """From the peak of gm/Id upwards in VGS, where gm/Id falls as Id/W rises."""
        return slice(int(np.argmax(self.gm_id)), None)

    def at_gm_id(self, target: float) -> dict[str, float]:
        """Id/W (uA/um), gm/gds and fT (GHz) where gm/Id crosses target on the strong side."""
        side = self.strong_side()
        gm_id = self.gm_id[side]
        if np.any(np.diff(gm_id) >= 0):
            raise GmidError(f"{self.name}: gm/Id does not fall steadily above its peak")
        if not gm_id[-1] <= target <= gm_id[0]:
            raise GmidError(f"{self.name}: gm/Id = {target:g} /V is outside "
                            f"{gm_id[-1]:.3g} to {gm_id[0]:.3g} /V")

        # Interpolate on the falling gm/Id, reversed so that np.interp sees it rise
        def read(values: np.ndarray) -> float:
            return float(np.interp(target, gm_id[::-1], values[side][::-1]))

        return {"jd": read(self.jd), "gain": read(self.gain), "ft_ghz": read(self.ft) / 1e9,
                "vgs": read(self.vgs)}

    def at_vgs(self, vgs: float) -> dict[str, float]:
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise GmidError(f"{self.name}: VGS = {vgs:g} V is outside the sweep")
        return {key: float(np.interp(vgs, self.vgs, values)) for key, values in
                (("gm_id", self.gm_id), ("jd", self.jd), ("ft_ghz", self.ft / 1e9),
                 ("gm", self.gm), ("id", self.id))}


def read_curve(path: Path, name: str) -> Curve:
    """One device's wrdata file, written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no curve file {path}")
    expected = ["v-sweep"] + [f"{column}_{name}" for column in COLUMNS]
    try:
        vectors = wrdata.read(path, tuple(expected[1:]), scale="v-sweep", least_rows=2)
    except wrdata.WrdataError as exc:
        raise GmidError(str(exc)) from None
    if list(vectors) != expected:
        raise GmidError(f"{path}: header {list(vectors)}, expected {expected}")
    table = np.column_stack([vectors[column] for column in expected])

    # Check the sweep and the current
    vgs = table[:, 0]
    if np.any(table[:, 1] <= 0):
        raise GmidError(f"{path}: a drain current that is not above zero")
    if np.any(table[:, 4] <= 0):
        raise GmidError(f"{path}: a gate capacitance that is not above zero")
    return Curve(name, vgs, *(table[:, index] for index in range(1, len(expected))))


# Runs

def corners() -> dict[str, dict]:
    with open(ROOT / "signoff" / "corners.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def kit_env(corner: str, folder: Path) -> dict[str, str]:
    """The environment signoff would give the bench at one corner of the table."""
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOShv.lib").is_file():
        raise GmidError(f"the kit's models are not under {models}")
    table = corners()
    if corner not in table:
        raise GmidError(f"no corner {corner} in signoff/corners.toml")
    c = table[corner]

    # Write the header and an empty netlist, because the bench holds only kit devices
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_{c['process']}\n"
                      f".temp {c['temp']}\n.param vdd={c['vdd']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* gmid: kit devices only\n")
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": corner,
                "SIGNOFF_PROCESS": c["process"], "SIGNOFF_VDD": str(c["vdd"]),
                "SIGNOFF_TEMP": str(c["temp"]), "PDK_ROOT": str(pdk_root)})
    return env


def run_corner(corner: str, folder: Path) -> tuple[dict[str, float], dict[str, Curve]]:
    """The bench's figures and every device's curve at one corner."""
    folder = folder / corner
    env = kit_env(corner, folder)
    for stale in folder.glob("gmid_*.txt"):
        stale.unlink()
    try:
        figures = bench.run("gmid", env)
    except bench.BenchError as error:
        raise GmidError(f"gmid bench at {corner}: {error}") from None
    curves = {name: read_curve(folder / f"gmid_{name}.txt", name) for name in DEVICES}
    return figures, curves


# Tables and plots

def format_table(curves: dict[str, Curve]) -> str:
    rows = ["| device | L (um) | gm/Id (1/V) | Id/W (uA/um) | gm/gds | fT (GHz) | VGS (V) |",
            "|---|---|---|---|---|---|---|"]
    for name in TABLE_DEVICES:
        kind, length, _ = DEVICES[name]
        for target in TABLE_GM_ID:
            point = curves[name].at_gm_id(target)
            rows.append(f"| {kind.upper()} | {length:g} | {target:g} | {point['jd']:.2f} | "
                        f"{point['gain']:.0f} | {point['ft_ghz']:.2f} | {point['vgs']:.3f} |")
    return "\n".join(rows)


def format_figures(figures: dict[str, dict[str, float]]) -> str:
    names = list(figures["tt"])
    rows = ["| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, values in figures.items():
        rows.append(f"| {corner} | " + " | ".join(f"{values[name]:.3g}" for name in names) + " |")
    return "\n".join(rows)


def _label(name: str) -> str:
    kind, length, vsb = DEVICES[name]
    return f"L = {length:g} um" + (f", VSB = {vsb:g} V" if vsb else "")


def write_plots(folder: Path, runs: dict[str, dict[str, Curve]]) -> list[Path]:
    """gm/Id, gm/gds and fT plots for each kind, one curve per L at tt."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    tt = runs["tt"]
    others = [corner for corner in runs if corner != "tt"]
    plots = {
        "gmid": ("Id/W (uA/um)", "gm/Id (1/V)", lambda c: (c.jd, c.gm_id), "log", "linear"),
        "gain": ("gm/Id (1/V)", "gm/gds", lambda c: (c.gm_id, c.gain), "linear", "log"),
        "ft": ("gm/Id (1/V)", "fT (GHz)", lambda c: (c.gm_id, c.ft / 1e9), "linear", "linear"),
    }
    written = []
    for kind in ("nmos", "pmos"):
        names = [name for name, device in DEVICES.items() if device[0] == kind]
        for plot, (xlabel, ylabel, pick, xscale, yscale) in plots.items():
            figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)

            # Draw each L at tt, and the body-effect device dashed
            for index, name in enumerate(names):
                x, y = pick(tt[name])
                side = slice(None) if plot == "gmid" else tt[name].strong_side()
                style = "--" if DEVICES[name][2] else "-"
                color = "black" if DEVICES[name][2] else f"C{index}"
                axes.plot(x[side], y[side], style, color=color, linewidth=1.2,
                          label=f"{_label(name)}, tt")

            # Draw L = 0.5 um at the other corners
            for offset, corner in enumerate(others):
                name = f"{kind[0]}050"
                x, y = pick(runs[corner][name])
                side = slice(None) if plot == "gmid" else runs[corner][name].strong_side()
                axes.plot(x[side], y[side], ":", color=f"C{len(names) + offset}", linewidth=1.2,
                          label=f"{_label(name)}, {corner}")

            # Set the ranges a designer reads
            axes.set_xscale(xscale)
            axes.set_yscale(yscale)
            if plot == "gmid":
                axes.set_xlim(0.01, 100)
                axes.set_ylim(0, 40)
            else:
                axes.set_xlim(2, 30)
            if plot == "ft":
                axes.set_ylim(bottom=0)
            axes.grid(True, which="both", linewidth=0.3)
            axes.set_xlabel(xlabel)
            axes.set_ylabel(ylabel)
            axes.set_title(f"sg13_hv_{kind}, W = 10 um, ng = 1, |VDS| = 1.0 V")
            axes.legend(loc="best", fontsize=7)
            figure.text(0.01, 0.01, f"Generated by `{COMMAND}` (withhold/gmid.py, benches/gmid.sp.j2)",
                        fontsize=6, color="tab:gray")
            figure.tight_layout(rect=(0, 0.03, 1, 1))
            path = folder / f"gmid_{kind}_{plot}.png"
            figure.savefig(path, metadata={"Software": None})
            plt.close(figure)
            written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.gmid",
                                     description="Run benches/gmid.sp.j2 and plot the sg13_hv curves.")
    parser.add_argument("folder", type=Path, help="folder of the PNGs (docs/img)")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"],
                        help="corners to run; tt is always run (default tt ss_hot ff_cold)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "gmid",
                        help="run folders (default build/gmid)")
    args = parser.parse_args(argv)

    try:
        runs, figures = {}, {}
        for corner in ["tt"] + [c for c in args.corners if c != "tt"]:
            print(f"gmid: running the bench at {corner}", file=sys.stderr, flush=True)
            figures[corner], runs[corner] = run_corner(corner, args.runs)
        print(f"Bench figures\n\n{format_figures(figures)}\n")
        print(f"Read-off at tt\n\n{format_table(runs['tt'])}\n")
        for path in write_plots(args.folder, runs):
            print(f"gmid: wrote {path}", file=sys.stderr, flush=True)
    except GmidError as error:
        print(f"withhold.gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
