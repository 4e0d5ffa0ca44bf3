"""OTA datasheet pictures."""

from __future__ import annotations

import argparse
import hashlib
import io
import math
import os
import sys
from pathlib import Path

import numpy as np

from withhold import datasheet
from withhold import ota_figures as of

COMMAND = "python3 -m withhold.ota_plots docs/img"
RUN = Path("build/signoff/ota")
TREE = Path("build/logs/tree.txt")
GDS = Path("build/gds/ota.gds")
BODE = "ota_bode.png"
LAYOUT = "ota_layout.png"
TYPICAL = "tt"
PM_ROW = "phase_margin"
PM_AGREE_DEG = 0.01                       # the plot's margin against the run's phase_margin
LAYOUT_PIXELS = 1100                      # KLayout's image, the longer side, about its size on the page
STATE_STYLE = {"phi1": ("tab:blue", "-"), "phi2": ("tab:orange", "--")}


class PlotError(datasheet.DatasheetError):
    pass


# Run and corner


def run_margins(values: list[dict[str, str]]) -> dict[str, float]:
    return {row["where"]: float(row["value"]) for row in values
            if row["row"] == PM_ROW and row["netlist"] == "layout"}


def worst_margin_corner(values: list[dict[str, str]]) -> str:
    """The corner of the least phase_margin on the extracted netlist, the first of equals."""
    margins = run_margins(values)
    if not margins:
        raise PlotError(f"the run has no {PM_ROW} value on the layout")
    return min(margins, key=margins.get)


# Open-loop response

def bode(corner_folder: Path) -> dict[str, dict]:
    """Each CMFB switch state's frequency, gain (dB) and phase against DC (deg), with its
    ugf_mhz and pm_deg read as the ac bench reads them."""
    corner_folder = Path(corner_folder)
    columns = tuple(f"{part}_{state}" for state in of.STATES for part in ("hre", "him"))
    try:
        vectors = of.read_wrdata(corner_folder / "ac.txt", columns, scale="frequency")
        sweep = of.read_wrdata(corner_folder / "ac_dc.txt",
                               tuple(f"vdiff_{state}" for state in of.STATES),
                               scale="v-sweep", least_rows=2)
    except of.FigureError as error:
        raise PlotError(str(error)) from None

    # Read each state against its DC phase
    states = {}
    for state in of.STATES:
        frequency = vectors["frequency"]
        h = vectors[f"hre_{state}"] + 1j * vectors[f"him_{state}"]
        try:
            gain_dc = of.dc_gain(sweep["v-sweep"], sweep[f"vdiff_{state}"])
            figures = of.ac_response(frequency, h, gain_dc)
        except of.FigureError as error:
            raise PlotError(f"{corner_folder / 'ac.txt'}, {state}: {error}") from None
        dc_phase = 0.0 if gain_dc > 0 else math.pi
        phase = np.unwrap(np.angle(h))
        phase = phase - phase[0] + math.remainder(float(np.angle(h[0])) - dc_phase, 2 * math.pi)
        states[state] = {"frequency": frequency, "magnitude_db": 20 * np.log10(np.abs(h)),
                         "phase_deg": np.degrees(phase), **figures}
    return states


def _bode_axes(magnitude, phase, states: dict[str, dict], title: str) -> None:
    for state, response in states.items():
        color, line = STATE_STYLE[state]
        label = f"{state}: {response['ugf_mhz']:.1f} MHz, {response['pm_deg']:.1f} deg"
        magnitude.semilogx(response["frequency"], response["magnitude_db"], line, color=color,
                           linewidth=1.2, label=label)
        phase.semilogx(response["frequency"], response["phase_deg"], line, color=color, linewidth=1.2)
        for axes in (magnitude, phase):
            axes.axvline(response["ugf_mhz"] * 1e6, color=color, linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_title(title, fontsize=10)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase against DC (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks(range(-270, 1, 45))
    magnitude.legend(loc="lower left", fontsize=7, title="CMFB switches: UGF, PM", title_fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.3)
        axes.set_xlim(1e-2, 1e10)


def write_bode(folder: Path, run: Path = RUN, tree: str | None = None) -> Path:
    """tt and the corner of least phase margin, both switch states, from the run's ac files."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Take the corners from an accepted run
    report, _, values = datasheet.load_run(run)
    worst = worst_margin_corner(values)
    margins = run_margins(values)
    corners = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    responses = {}
    for corner in corners:
        print(f"ota_plots: Bode plot at {corner}", file=sys.stderr, flush=True)
        responses[corner] = bode(Path(run) / "spec" / "ac" / corner)

        # Hold the plot to the run's own figure
        least = min(response["pm_deg"] for response in responses[corner].values())
        if corner not in margins or abs(least - margins[corner]) > PM_AGREE_DEG:
            raise PlotError(f"{Path(run) / 'spec' / 'ac' / corner}: phase margin {least:.4f} deg against "
                            f"the run's {margins.get(corner, 'none')}; the files are not this run's")

    # Draw one column per corner
    figure, axes = plt.subplots(2, len(corners), figsize=(5.2 * len(corners), 6.4), dpi=100,
                                sharex=True, squeeze=False)
    for column, corner in enumerate(corners):
        title = corner + (", least phase margin" if corner == worst else "")
        _bode_axes(axes[0][column], axes[1][column], responses[corner], title)
    name = datasheet.run_name(report, run, tree or "a tree not recorded")
    figure.text(0.01, 0.035, f"Open-loop differential gain, 1 pF a side, from {Path(run)}/spec/ac/CORNER/ac.txt "
                f"of {name.replace('`', '')}", fontsize=6.5, color="tab:gray")
    figure.text(0.01, 0.01, f"Generated by {COMMAND} (withhold/ota_plots.py)", fontsize=6.5, color="tab:gray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    return _save(figure, folder, BODE)


def _save(figure, folder, name: str) -> Path:
    """Write the figure as FOLDER/NAME and close it."""
    import matplotlib.pyplot as plt

    # Write without a version stamp, so that the same run gives the same bytes
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path


# Layout picture

def gds_digest(gds: Path) -> str:
    try:
        return hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    except OSError as error:
        raise PlotError(f"{gds}: can't read the layout ({error.__class__.__name__}); run `make layout`") from None


def signed_layout(report: dict, gds: Path) -> str:
    """The GDS's sha256, which must be the one that the run read."""
    digest = gds_digest(gds)
    inputs = report.get("inputs")
    recorded = inputs.get(os.path.relpath(gds)) if isinstance(inputs, dict) else None
    if recorded is None:
        raise PlotError(f"the run's report names no input {gds}")
    if recorded != digest:
        raise PlotError(f"{gds} is not the layout that the run read (sha256 {digest[:12]} against "
                        f"{str(recorded)[:12]}); run `make signoff` again")
    return digest


def layout_box(gds: Path) -> tuple[float, float, float, float]:
    """Left, bottom, right and top of the top cell, um."""
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: KLayout can't read it ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells, need one")
    box = tops[0].dbbox()
    if box.empty():
        raise PlotError(f"{gds}: the top cell is empty")
    return box.left, box.bottom, box.right, box.top


def render_layout(gds: Path, layers: Path) -> tuple[np.ndarray, tuple[float, float, float, float]]:
    """KLayout's picture of every level of the top cell, with the box that it covers (left, right,
    bottom, top in um, a fraction of a pixel beyond the cell's own)."""
    import klayout.db as kdb
    import klayout.lay as lay
    import matplotlib.image

    left, bottom, right, top = layout_box(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Size the image to the cell, so that a pixel is the same length both ways
    scale = LAYOUT_PIXELS / max(right - left, top - bottom)
    width, height = round((right - left) * scale), round((top - bottom) * scale)
    box = kdb.DBox(left, bottom, left + width / scale, bottom + height / scale)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, box)
    image = matplotlib.image.imread(io.BytesIO(bytes(pixels.to_png_data())), format="png")
    return image, (box.left, box.right, box.bottom, box.top)


def write_layout(folder: Path, run: Path = RUN, gds: Path = GDS, tree: str | None = None) -> Path:
    import klayout.db as kdb
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Picture only the layout that the run signed off
    report, _, _ = datasheet.load_run(run)
    digest = signed_layout(report, gds)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layers.is_file():
        raise PlotError(f"no layer properties {layers}; set PDK_ROOT")
    print(f"ota_plots: rendering {gds} with KLayout", file=sys.stderr, flush=True)
    image, extent = render_layout(gds, layers)
    left, bottom, right, top = layout_box(gds)

    # Place the picture on axes in um
    figure, axes = plt.subplots(figsize=(8, 8.6), dpi=150)
    axes.imshow(image, extent=extent, interpolation="nearest")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_xticks(np.arange(math.ceil(left / 10) * 10, right, 10))
    axes.set_yticks(np.arange(math.ceil(bottom / 10) * 10, top, 10))
    axes.tick_params(labelsize=7)
    axes.set_title(f"ota, {right - left:.2f} um by {top - bottom:.2f} um", fontsize=10)

    # Draw a 20 um scale bar under the cell
    axes.set_ylim(bottom - 11, top)
    axes.plot([left + 2, left + 22], [bottom - 4, bottom - 4], color="black", linewidth=3)
    axes.text(left + 12, bottom - 6.5, "20 um", ha="center", va="top", fontsize=8)

    name = datasheet.run_name(report, run, tree or "a tree not recorded")
    figure.text(0.01, 0.045, f"{gds} (sha256 {digest[:12]}), the layout of {name.replace('`', '')}",
                fontsize=6, color="tab:gray")
    figure.text(0.01, 0.025, f"Drawn by KLayout {kdb.__version__} with the kit's {layers.name}, labels hidden",
                fontsize=6, color="tab:gray")
    figure.text(0.01, 0.005, f"Generated by {COMMAND} (withhold/ota_plots.py)", fontsize=6, color="tab:gray")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return _save(figure, folder, LAYOUT)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.ota_plots",
                                     description="Write the OTA's Bode plot and layout picture as PNG.")
    parser.add_argument("folder", type=Path, help="folder for the PNG files (docs/img)")
    parser.add_argument("--run", type=Path, default=RUN, help=f"the run's folder ({RUN})")
    parser.add_argument("--tree", type=Path, default=TREE, help=f"the commit `make signoff` recorded ({TREE})")
    parser.add_argument("--gds", type=Path, default=GDS, help=f"the layout ({GDS})")
    args = parser.parse_args(argv)

    # Write both pictures
    try:
        tree = datasheet.read_tree(args.tree)
        for path in (write_bode(args.folder, args.run, tree), write_layout(args.folder, args.run, args.gds, tree)):
            print(f"ota_plots: wrote {path}", file=sys.stderr)
    except datasheet.DatasheetError as error:
        print(f"ota_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
