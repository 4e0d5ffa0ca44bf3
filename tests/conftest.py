"""Shared test helpers."""

from __future__ import annotations

import os
import shutil
import tomllib
from pathlib import Path

import jinja2
import pytest

from withhold.magic import Box

ROOT = Path(__file__).resolve().parent.parent
BENCH_CASES = ROOT / "tests" / "cases" / "bench"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# Corners

def corners() -> dict[str, dict]:
    with open(ROOT / "signoff" / "corners.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def crossings() -> dict[str, dict]:
    with open(ROOT / "signoff" / "ota_crossings.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def vocm() -> float:
    """VOCM as the OTA benches set it in benches/ota.j2."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "benches")))
    return float(environment.get_template("ota.j2").module.vocm)


# Run folders as signoff sets them up

def corner_env(tmp_path: Path, header: str = "* header\n", netlist: str = "* netlist\n",
               **extra: str) -> dict[str, str]:
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                "SIGNOFF_SEED": "", "SIGNOFF_CAP": "typ", "PDK_ROOT": str(PDK_ROOT)})
    env.update(extra)
    return env


def schematics(*cells: str) -> str:
    return "".join((ROOT / "schematics" / f"{cell}.spice").read_text() for cell in cells)


def kit_env(tmp_path: Path, corner: str = "tt", netlist: str | None = None) -> dict[str, str]:
    """The kit's MOS models at one corner of the table with a netlist, dp_n and dp_p unless given."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench tests need it")
    if not (MODELS / "cornerMOShv.lib").exists():
        pytest.fail(f"the kit's models are not under {MODELS}")
    c = corners()[corner]
    header = (f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}\n"
              f".temp {c['temp']}\n.param vdd={c['vdd']}\n")
    return corner_env(tmp_path, header=header,
                      netlist=schematics("dp_n", "dp_p") if netlist is None else netlist,
                      SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=c["process"],
                      SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]))


# Drawings read back from the Tcl

def drawn_boxes(tcl: str, layer: str) -> list[Box]:
    found = []
    lines = tcl.splitlines()
    for before, line in zip(lines, lines[1:]):
        if line == f"paint {layer}":
            x1, y1, x2, y2 = (float(word[:-2]) for word in before.split()[1:])
            found.append(Box(x1, y1, x2, y2))
    return found


def drawn_labels(tcl: str) -> dict[str, tuple[str, Box]]:
    found = {}
    lines = tcl.splitlines()
    for before, line in zip(lines, lines[1:]):
        if line.startswith("label "):
            x1, y1, x2, y2 = (float(word[:-2]) for word in before.split()[1:])
            found[line.split()[1]] = (line.split()[3], Box(x1, y1, x2, y2))
    return found


# OTA sign-off runs for the datasheet and its pictures

OTA_VALUES = {
    "dc_gain": {"tt": 114.9, "ss_hot": 111.0},
    "phase_margin": {"tt": 80.0, "ss_hot": 79.4},
    "vocm_err": {"tt": -0.09, "ss_hot": 0.07},
    "gain_cm_offset": {"tt dvin=-0.1": 117.5, "tt dvin=0.1": 109.5, "ss_hot dvin=-0.1": 114.6,
                       "ss_hot dvin=0.1": 104.4},
    "idd": {"tt": 0.502, "ss_hot": 0.485},
    "offset": {"tt, sigma of 30 samples": 2.6},
}
OTA_UNITS = {"dc_gain": "dB", "phase_margin": "deg", "vocm_err": "mV", "gain_cm_offset": "dB", "idd": "mA",
             "offset": "mV"}


def values_csv(values: dict[str, dict[str, float]], netlist: str = "layout") -> str:
    lines = ["row,where,value,unit,netlist"]
    for row, found in values.items():
        for where, value in found.items():
            quoted = f'"{where}"' if "," in where else where
            lines.append(f"{row},{quoted},{value!r},{OTA_UNITS.get(row, '')},{netlist}")
    return "\n".join(lines) + "\n"


def write_gds(path: Path, width: float = 10.0, height: float = 12.0) -> Path:
    """A top cell ota of one Metal1 box, width by height um."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota")
    cell.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, 0, width, height))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_ota_run(folder: Path, values=None, verdict: str = "OPEN", gds: Path | None = None,
                  area: float = 120.0, statuses=None) -> Path:
    """A run folder of signoff/ota.toml as signoff leaves it: report.json and spec/values.csv."""
    import hashlib
    import json

    values = OTA_VALUES if values is None else values
    statuses = statuses or {}
    items = [{"name": row, "status": statuses.get(row, "pass"), "text": ""} for row in values if row != "offset"]
    inputs = {os.path.relpath(gds): hashlib.sha256(gds.read_bytes()).hexdigest()} if gds else {}
    report = {"version": "1.6c", "name": "ota", "top": None, "verdict": verdict, "release": False, "not_run": [],
              "figures": {"ota.area_um2": area},
              "checks": {"lvs": {"status": "pass", "items": [], "notes": [],
                                 "figures": {"ota.area_um2": {"value": area, "recorded": True, "scale": None}}},
                         "pex": {"status": "pass", "items": [], "notes": [],
                                 "figures": {"ota.wiring_fF": {"value": 9.5, "recorded": False, "scale": None}}},
                         "spec": {"status": "open", "items": items, "notes": [], "figures": {}}},
              "inputs": inputs}
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    (folder / "spec" / "values.csv").write_text(values_csv(values))
    return folder
