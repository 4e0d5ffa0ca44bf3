"""Datasheet tables from a sign-off run."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


class Row(NamedTuple):
    limit: str
    unit: str
    figure: str
    about: str
    minimum: float | None
    maximum: float | None


def load_run(folder):
    """(report, report sha256, [values.csv rows]) of one run folder."""
    # Read the report
    folder = Path(folder)
    path = folder / "report.json"
    try:
        raw = path.read_bytes()
        report = json.loads(raw)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no report; run `make signoff` first") from None
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: can't read the report ({error.__class__.__name__})") from None
    check_report(report, path)

    # Accept only a run the gate accepts
    if report["verdict"] not in ("PASS", "OPEN"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}: a datasheet is made only from a run that is PASS or OPEN")

    # Read the measured values
    table = folder / "spec" / "values.csv"
    try:
        text = table.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{table}: no measured values; signoff writes this file with every run") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{table}: can't read ({error.__class__.__name__})") from None
    return report, hashlib.sha256(raw).hexdigest(), parse_values(text, table)


def parse_values(text, table, first=1):
    """Rows of a values.csv as dicts, its header on line first."""
    try:
        rows = list(csv.reader(io.StringIO(text, newline="")))
    except csv.Error as error:
        raise DatasheetError(f"{table}: can't read ({error.__class__.__name__})") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{table}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], first + 1):
        if len(row) != len(VALUES_HEADER) or not _is_number(row[2]):
            raise DatasheetError(f"{table}:{number}: garbled row {row!r}")
        values.append(dict(zip(VALUES_HEADER, row)))
    return values


def check_report(report, path):
    """Refuse a report whose fields are missing or of the wrong type."""
    if not isinstance(report, dict) or not all(key in report for key in ("version", "name", "verdict", "checks")):
        raise DatasheetError(f"{path}: not a signoff report (version, name, verdict, checks)")
    for key in ("version", "name", "verdict"):
        if not isinstance(report[key], str):
            raise DatasheetError(f"{path}: {key} is {_kind(report[key])}, not a string")
    if not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: checks is {_kind(report['checks'])}, not an object of checks by name")
    for check, result in report["checks"].items():
        if not isinstance(result, dict):
            raise DatasheetError(f"{path}: check {check} is {_kind(result)}, not an object")
        figures = result.get("figures", {})
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path}: figures of check {check} are {_kind(figures)}, not an object")
        for name, figure in figures.items():
            value = figure.get("value") if isinstance(figure, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: figure {name} of check {check} is not a number ({value!r})")


def drawn_figures(report):
    """{cell: {figure: value}} from lvs and pex (CELL.area_um2, CELL.wiring_fF)."""
    found = {}
    for check in ("lvs", "pex"):
        for name, figure in sorted(report["checks"].get(check, {}).get("figures", {}).items()):
            cell, _, what = name.partition(".")
            if what in DRAWN:
                found.setdefault(cell, {})[what] = float(figure["value"])
    return found


# Drawn figures and their headings
DRAWN = {"area_um2": "area (um2)", "width_um": "width (um)", "height_um": "height (um)", "wiring_fF": "wiring capacitance (fF)"}


def read_config(config):
    """({row name: Row}, [drawn cells]), with includes read from the project's root above signoff/."""
    rows, seen = {}, set()
    library, extra = {"cells": [], "layout": ""}, []
    root = Path(config).resolve().parent.parent

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: can't read the configuration ({error.__class__.__name__})") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(root / include)

        try:
            # Limit text of each [[spec]] row
            for row in data.get("spec", []):
                bounds = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
                limit = " and ".join(bound for bound in bounds if bound) or "none"
                if row.get("stretch"):
                    limit += " (stretch)"
                if row.get("samples"):
                    limit += f", {row.get('statistic', 'every one')} of {row['samples']} samples"
                rows[row["name"]] = Row(limit, row.get("unit", ""), row.get("figure", ""), row.get("about", ""),
                                        row.get("min"), row.get("max"))

            # Cells of [library] and [[cell]]
            own = data.get("library", {})
            library["cells"] += list(own.get("cells", []))
            library["layout"] = own.get("layout", library["layout"])
            extra.extend((cell["name"], cell.get("layout")) for cell in data.get("cell", []))
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: garbled [[spec]], [library] or [[cell]] ({error.__class__.__name__})") from None

    read(Path(config).resolve())

    # Keep the cells with a layout
    layouts = {cell: library["layout"] for cell in library["cells"]}
    for cell, layout in extra:
        layouts[cell] = library["layout"] if layout is None else layout
    return rows, [cell for cell, layout in layouts.items() if layout]


def run_name(report, folder, tree):
    """Configuration, signoff's version, the tree and the day of the report."""
    made = datetime.datetime.fromtimestamp((Path(folder) / "report.json").stat().st_mtime, datetime.timezone.utc)
    return f"`signoff run signoff/{report['name']}.toml` (signoff {report['version']}) on {tree}, {made:%Y-%m-%d}"


def read_tree(path):
    """The commit `make signoff` recorded, with -dirty if files differed."""
    try:
        words = Path(path).read_text(encoding="utf-8").split()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't read the tree of the run ({error.__class__.__name__})") from None
    if len(words) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", words[0]):
        raise DatasheetError(f"{path}: not a commit with an optional -dirty, as `make signoff` writes it")
    commit = words[0].removesuffix("-dirty")
    return f"commit {commit}" + (" + uncommitted changes" if words[0].endswith("-dirty") else "")


def render(folder, config, title=None, log=None, tree=None):
    # Read and cross-check the run
    report, digest, values = load_run(folder)
    figures = drawn_figures(report)
    if not figures and not values:
        raise DatasheetError(f"{folder}: the run measured no figure; nothing to show")
    rows, drawn = read_config(config)
    measured = {row["row"] for row in values}
    unknown = sorted(measured - rows.keys())
    if unknown:
        raise DatasheetError(f"{config}: no [[spec]] row named {', '.join(unknown)}, which the run measured")

    # Require every configured row and drawn cell
    unmeasured = [name for name in rows if name not in measured]
    if unmeasured:
        raise DatasheetError(f"{Path(folder) / 'spec' / 'values.csv'}: no value of row {', '.join(unmeasured)}, "
                             f"which {config} configures")
    undrawn = [cell for cell in drawn if cell not in figures]
    if undrawn:
        raise DatasheetError(f"{Path(folder) / 'report.json'}: no lvs or pex figure of cell {', '.join(undrawn)}, "
                             f"which {config} draws")

    # Run table
    name = report["name"]
    lines = [
        f"# {title or name}: datasheet",
        "",
        "Generated by `make datasheet` (withhold/datasheet.py) from one sign-off run: every figure below",
        "is that run's. Limits are the configuration's, shown as the run read them.",
        "",
        "| run | verdict | report | log |",
        "|---|---|---|---|",
        f"| {run_name(report, folder, tree or 'a tree not recorded')} | {report['verdict']} | {Path(folder) / 'report.json'} (sha256 {digest[:12]}) | {log or '-'} |",
    ]

    # Drawn figures, one line a cell
    if figures:
        shown = [key for key in DRAWN if any(key in cell for cell in figures.values())]
        lines += ["", "| cell | " + " | ".join(DRAWN[key] for key in shown) + " |", "|---" * (len(shown) + 1) + "|"]
        for cell, found in sorted(figures.items()):
            lines.append(f"| {cell} | " + " | ".join(f"{found[key]:.5g}" if key in found else "-" for key in shown) + " |")

    # Measured rows, one column a corner (or a mismatch run) in the run's order
    if values:
        wheres = list(dict.fromkeys(row["where"] for row in values))
        table = {}
        for row in values:
            table.setdefault((row["row"], row["netlist"]), {})[row["where"]] = row
        lines += ["", "| row | limit | unit | netlist | " + " | ".join(wheres) + " |", "|---" * (len(wheres) + 4) + "|"]
        for (name, netlist), found in table.items():
            limit, unit = rows[name].limit, rows[name].unit
            unit = next(iter(found.values()))["unit"] or unit
            cells = " | ".join(f"{float(found[where]['value']):.4g}" if where in found else "-" for where in wheres)
            lines.append(f"| {name} | {limit} | {unit} | {netlist} | {cells} |")
    return "\n".join(lines) + "\n"


def _kind(value):
    """The JSON type of a value, for messages."""
    kinds = {dict: "an object", list: "an array", str: "a string", bool: "a boolean", int: "a number", float: "a number"}
    return kinds.get(type(value), "null")


def _is_number(value):
    try:
        return not isinstance(value, bool) and math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def write_page(text, output, program):
    """Write the page to the file output, or to standard output without one."""
    if not output:
        sys.stdout.write(text)
        return
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text, encoding="utf-8")
    print(f"{program}: wrote {output}", file=sys.stderr)


def with_intro(text, intro):
    """The page under a hand-written design text: its title first, the run's tables under a Figures heading."""
    try:
        words = Path(intro).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{intro}: can't read the design text ({error.__class__.__name__})") from None
    if not words.startswith("# "):
        raise DatasheetError(f"{intro}: the design text must begin with its '# ' title")
    _, _, tables = text.partition("\n")
    return words.rstrip("\n") + "\n\n## Figures\n" + tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m withhold.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--log", help="the run's log, named in the datasheet")
    parser.add_argument("--title")
    parser.add_argument("--config", required=True, help="the run's configuration, for its rows, limits and cells (signoff/NAME.toml)")
    parser.add_argument("--tree", help="file in which `make signoff` recorded the run's commit")
    parser.add_argument("--intro", help="hand-written design text to put above the tables")
    parser.add_argument("-o", "--output", help="file to write (default: standard output)")
    args = parser.parse_args(argv)

    # Render the tables
    print(f"datasheet: reading {args.run}", file=sys.stderr)
    try:
        text = render(args.run, args.config, args.title, args.log, read_tree(args.tree) if args.tree else None)
        if args.intro:
            text = with_intro(text, args.intro)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    write_page(text, args.output, "datasheet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
