"""Controller timing diagram."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from withhold import controller_figures as cf

NAME = "controller_timing.png"
NS = 1e-9

# Rows from the top, each with its label; the complements are left out, as each mirrors its output
ROWS = (("clk", "CLK"), ("phi1", "PHI1"), ("phi1e", "PHI1E"), ("phi2", "PHI2"), ("phi2e", "PHI2E"),
        ("i_xis", "I_XIS"), ("i_xic", "I_XIC"), ("i_xqs", "I_XQS"), ("i_xqc", "I_XQC"),
        ("q_xis", "Q_XIS"), ("q_xic", "Q_XIC"), ("q_xqs", "Q_XQS"), ("q_xqc", "Q_XQC"),
        ("frame", "FRAME"))
COUNTER = ("xdut.q1", "xdut.q0")


class PlotError(Exception):
    pass


def progress(text: str) -> None:
    print(f"controller_plots: {text}", file=sys.stderr, flush=True)


def write_timing(run: Path, folder: Path) -> Path:
    """One frame of a phases run, RUN/phases.txt, as a timing diagram."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the record and its periods
    path = Path(run) / cf.PHASES_WAVES
    try:
        waves = cf.read_waves(path, [name for name, _ in ROWS] + list(COUNTER))
        periods = [period for period in cf.periods(waves) if period.end is not None]
    except cf.ControllerError as exc:
        raise PlotError(str(exc)) from None
    if len(periods) != 4:
        raise PlotError(f"{path}: the record holds {len(periods)} whole periods, not one frame")
    progress(f"{path}: {waves.time.size} points, {waves.time[0] / NS:.1f} to {waves.time[-1] / NS:.1f} ns")

    # Draw each output a row, scaled to vdd
    figure, axes = plt.subplots(figsize=(10, 7.5))
    for row, (name, label) in enumerate(ROWS):
        base = len(ROWS) - 1 - row
        axes.plot(waves.time / NS, base + 0.8 * waves.wave(name) / waves.vdd, color="tab:blue", linewidth=1)
        axes.text(waves.time[0] / NS - 4, base + 0.4, label, ha="right", va="center", fontsize=9)

    # Mark each period and its n from the counter at mid phi1
    for period in periods:
        axes.axvline(period.start / NS, color="0.8", linewidth=0.8, zorder=0)
        bits = [waves.level(net, period.sample) if period.sample is not None else None for net in COUNTER]
        n = "?" if None in bits else str(2 * bits[0] + bits[1])
        axes.text((period.start + period.end) / 2 / NS, len(ROWS) + 0.1, f"n = {n}", ha="center", fontsize=9)
    axes.set_xlim(waves.time[0] / NS, waves.time[-1] / NS)
    axes.set_ylim(-0.3, len(ROWS) + 0.6)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    axes.set_title(f"controller, forward mode, one frame of {path}, vdd {waves.vdd:g} V\n"
                   f"made by python3 -m withhold.controller_plots {run} {folder}", fontsize=9)
    figure.tight_layout()

    # Save without a version stamp, so that the same run gives the same bytes
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / NAME
    figure.savefig(out, dpi=110, metadata={"Software": None})
    plt.close(figure)
    progress(f"wrote {out}")
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.controller_plots", description=__doc__)
    parser.add_argument("run", type=Path, help="a corner folder of the phases bench, holding phases.txt")
    parser.add_argument("folder", type=Path, help="folder for controller_timing.png")
    args = parser.parse_args(argv)
    try:
        write_timing(args.run, args.folder)
    except PlotError as exc:
        print(f"controller_plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
