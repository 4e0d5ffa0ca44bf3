"""withhold.datasheet tests."""

import re
import shutil
from pathlib import Path

import pytest

from conftest import OTA_VALUES, ROOT, values_csv, write_gds, write_ota_run
from withhold import datasheet, ota_sheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "signoff" / "primitives.toml"


def test_every_figure_names_its_run():
    text = datasheet.render(CASES / "open_run", CONFIG, log="build/logs/signoff-primitives.log", tree="commit 0123456789ab")
    lines = text.splitlines()
    runs = [line for line in lines if line.startswith("| `signoff run")]
    assert len(runs) == 1
    assert runs[0].startswith("| `signoff run signoff/primitives.toml` (signoff 1.6c) on commit 0123456789ab, ")
    assert runs[0].endswith(" | OPEN | " + str(CASES / "open_run" / "report.json") + " (sha256 "
                            + runs[0].split("(sha256 ")[1].split(")")[0] + ") | build/logs/signoff-primitives.log |")
    assert "| cell | area (um2) | wiring capacitance (fF) |" in lines
    assert "| dp_n | 212.5 | 3.25 |" in lines and "| dp_p | 260.12 | - |" in lines
    assert "| row | limit | unit | netlist | tt | ss_hot |" in lines
    assert "| offset | <= 0.8 | mV | layout | 0.42 | 0.61 |" in lines


def test_a_measured_row_missing_from_the_configuration_is_refused(tmp_path):
    config = tmp_path / "signoff" / "primitives.toml"
    config.parent.mkdir()
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 1\n')
    with pytest.raises(datasheet.DatasheetError, match="no \\[\\[spec\\]\\] row named offset"):
        datasheet.render(CASES / "open_run", config, tree="commit 0123456789ab")


def test_a_garbled_configuration_is_refused(tmp_path):
    config = tmp_path / "signoff" / "primitives.toml"
    config.parent.mkdir()
    config.write_text("[[spec]\nname = ")
    with pytest.raises(datasheet.DatasheetError, match="can't read the configuration"):
        datasheet.render(CASES / "open_run", config, tree="commit 0123456789ab")


@pytest.mark.parametrize("run", ["fail_run", "garbled_run", "empty_run", "bad_value_run", "no_such_run"])
def test_refused_run_writes_nothing(run, tmp_path):
    out = tmp_path / "primitives.md"
    assert datasheet.main([str(CASES / run), "--config", str(CONFIG), "-o", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("run, config, says", [
    ("open_run", "gain.toml", r"open_run/spec/values\.csv: no value of row gain, which \S*gain\.toml configures"),
    ("open_run", "tg.toml", r"open_run/report\.json: no lvs or pex figure of cell tg, which \S*tg\.toml draws"),
    ("no_values_run", "primitives.toml", r"no_values_run/spec/values\.csv: no measured values"),
    ("checks_array_run", "primitives.toml", r"checks_array_run/report\.json: checks is an array, not an object"),
    ("name_number_run", "primitives.toml", r"name_number_run/report\.json: name is a number, not a string"),
    ("figure_string_run", "primitives.toml", r"figure dp_p\.area_um2 of check lvs is not a number \('260\.125'\)"),
])
def test_an_incomplete_or_garbled_run_is_refused(run, config, says, tmp_path, capsys):
    print(f"datasheet: {run} against signoff/{config}")
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.render(CASES / run, config=CASES / "signoff" / config)

    # Write nothing and say why
    out = tmp_path / "primitives.md"
    assert datasheet.main([str(CASES / run), "--config", str(CASES / "signoff" / config), "-o", str(out)]) == 1
    assert not out.exists()
    assert re.search(says, capsys.readouterr().err)


def test_a_run_without_its_configuration_is_refused(tmp_path):
    out = tmp_path / "primitives.md"
    with pytest.raises(SystemExit):
        datasheet.main([str(CASES / "open_run"), "-o", str(out)])
    assert not out.exists()


def test_written_datasheet_is_reported(tmp_path, capsys):
    out = tmp_path / "primitives.md"
    assert datasheet.main([str(CASES / "open_run"), "--config", str(CONFIG), "-o", str(out)]) == 0
    assert out.read_text().startswith("# primitives: datasheet\n")
    assert f"datasheet: wrote {out}" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [("0123456789ab\n", "commit 0123456789ab"),
                                        ("0123456789ab-dirty\n", "commit 0123456789ab + uncommitted changes")])
def test_the_recorded_tree_is_named(tmp_path, text, says):
    (tmp_path / "tree.txt").write_text(text)
    assert datasheet.read_tree(tmp_path / "tree.txt") == says


@pytest.mark.parametrize("text", ["", "fatal: not a git repository\n", "0123456789ab extra\n", "v1.0-3-g0123456\n"])
def test_a_garbled_tree_is_refused(tmp_path, text):
    (tmp_path / "tree.txt").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="not a commit"):
        datasheet.read_tree(tmp_path / "tree.txt")


def test_a_missing_tree_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read the tree"):
        datasheet.read_tree(tmp_path / "tree.txt")


# OTA datasheet

OTA_CONFIG = CASES / "signoff" / "ota.toml"
TABLE1 = ROOT / "docs" / "data" / "ota_table1.tsv"
BENCHES = {"ac": ("dc_gain", "phase_margin", "vocm_err", "gain_cm_offset"), "offset": ("idd", "offset")}


def schematic_file(bench: str, values: dict, line: str | None = None) -> str:
    line = line or (f"# Generated by `make ota-schematic`: `signoff sim signoff/ota.toml {bench} --schematic` "
                    "on commit 0123456789ab")
    shifted = {row: {where: value * 1.01 for where, value in found.items()} for row, found in values.items()}
    return line + "\n" + values_csv(shifted, netlist="schematic")


@pytest.fixture
def ota_case(tmp_path):
    """A run, its schematic figures, Table 1, pictures and a 10 by 12 um GDS."""
    gds = write_gds(tmp_path / "build" / "gds" / "ota.gds")
    run = write_ota_run(tmp_path / "run", gds=gds)
    data = tmp_path / "data"
    data.mkdir()
    for bench, rows in BENCHES.items():
        (data / f"ota_schematic_{bench}.csv").write_text(
            schematic_file(bench, {row: OTA_VALUES[row] for row in rows}))
    shutil.copy(TABLE1, data / "ota_table1.tsv")
    pictures = tmp_path / "img"
    pictures.mkdir()
    for picture in ("ota_bode.png", "ota_layout.png"):
        (pictures / picture).write_bytes(b"")
    return {"folder": run, "config": OTA_CONFIG, "tree": "commit 0123456789ab", "data": data,
            "pictures": pictures, "gds": gds}


def ota_render(case, **changes):
    return ota_sheet.render(**{**case, **changes})


def table_line(text: str, label: str) -> list[str]:
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) > 4 and cells[0] == label and cells[4] == "extracted":
            return cells
    raise AssertionError(f"no extracted line of {label}")


def test_ota_sheet_names_its_runs(ota_case):
    print("ota_sheet: the case run, its schematic runs and Table 1")
    text = ota_render(ota_case)
    assert text.startswith("# OTA: datasheet\n")
    assert "| `signoff run signoff/ota.toml` (signoff 1.6c) on commit 0123456789ab, " in text
    assert ("| ac | `signoff sim signoff/ota.toml ac --schematic` on commit 0123456789ab | "
            f"{ota_case['data'] / 'ota_schematic_ac.csv'} |") in text
    assert "| row | limit | unit | status | netlist | tt | ss_hot | reference, Table 1 |" in text

    # Rows with their Table 1 value as the copy holds it
    table1 = dict(line.split("\t") for line in TABLE1.read_text(encoding="utf-8").splitlines()[1:])
    assert table_line(text, "dc_gain") == ["dc_gain", ">= 70", "dB", "met", "extracted", "114.9", "**111**",
                                           table1["Open loop DC gain"]]
    assert table_line(text, "gain_cm_offset, dvin=0.1")[5:7] == ["109.5", "**104.4**"]
    assert table_line(text, "gain_cm_offset, dvin=-0.1")[5:7] == ["117.5", "114.6"]
    assert table_line(text, "offset")[1:7] == ["<= 3 (stretch), sigma of 30 samples", "mV", "stretch", "extracted",
                                               "**2.6**", "-"]
    assert "It is 0.502 mA at tt and\n0.502 mA at tt, against the row's limit (<= 0.55 mA)." in text
    assert "`ota` is 10.00 um wide and 12.00 um high" in text
    assert "| ota | 120 | 9.5 |" in text
    assert f"| Settling time | {table1['Settling time']} |" in text
    assert "Rows that the run does not meet" not in text


def test_ota_sheet_shows_the_schematic_beside_the_layout(ota_case):
    text = ota_render(ota_case)
    lines = text.splitlines()
    extracted = next(number for number, line in enumerate(lines) if line.startswith("| idd |"))
    assert lines[extracted + 1] == f"|  |  |  |  | schematic | **{0.502 * 1.01:.4g}** | {0.485 * 1.01:.4g} |  |"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("row, values, worst", [
    (datasheet.Row("", "", "", "", 70, None), {"tt": 70.5, "ss_hot": 71.0}, "tt"),
    (datasheet.Row("", "", "", "", None, 0.55), {"tt": 0.50, "ss_hot": 0.54}, "ss_hot"),
    (datasheet.Row("", "", "", "", -5, 5), {"tt": 4.0, "ss_hot": -4.5}, "ss_hot"),
    (datasheet.Row("", "", "", "", -5, 5), {"tt": 5.01, "ss_hot": -4.99}, "tt"),
    (datasheet.Row("", "", "", "", 70, None), {"tt": 69.99, "ss_hot": 70.01}, "tt"),
])
def test_worst_is_the_value_nearest_its_limit(row, values, worst, order):
    print(f"ota_sheet: worst of {values} in order {order}")
    assert ota_sheet.worst(list(values.items())[::order], row) == worst


def test_a_row_without_limits_has_no_worst():
    assert ota_sheet.worst([("tt", 1.0)], datasheet.Row("", "", "", "", None, None)) is None


@pytest.mark.parametrize("where, split", [("tt", ("tt", "")), ("ss_hot dvin=0.1", ("ss_hot", "dvin=0.1")),
                                          ("tt, sigma of 30 samples", ("tt", "sigma of 30 samples"))])
def test_places_of_values(where, split):
    assert ota_sheet.split_where(where) == split


def test_a_garbled_place_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="can't read the place"):
        ota_sheet.split_where(", tt")


def test_a_row_that_the_run_misses_is_listed(ota_case):
    write_ota_run(ota_case["folder"], gds=ota_case["gds"], statuses={"vocm_err": "fail"})
    text = ota_render(ota_case)
    assert table_line(text, "vocm_err")[3] == "not met"
    assert "Rows that the run does not meet: vocm_err." in text


def _drop_row(case, row):
    values = {name: found for name, found in OTA_VALUES.items() if name != row}
    write_ota_run(case["folder"], values=values, gds=case["gds"])


def _rewrite(case, name, text):
    (case["data"] / name).write_text(text)


@pytest.mark.parametrize("fault, says", [
    (lambda case: write_ota_run(case["folder"], verdict="FAIL", gds=case["gds"]), "verdict FAIL"),
    (lambda case: _drop_row(case, "idd"), r"values\.csv: no value of row idd, which \S*ota\.toml configures"),
    (lambda case: (case["data"] / "ota_schematic_offset.csv").unlink(), "no schematic figures of bench offset"),
    (lambda case: _rewrite(case, "ota_schematic_ac.csv", schematic_file("ac", {"dc_gain": OTA_VALUES["dc_gain"]})),
     r"ota_schematic_ac\.csv: no schematic value of row phase_margin at tt, ss_hot"),
    (lambda case: _rewrite(case, "ota_schematic_ac.csv", schematic_file("ac", {
        row: OTA_VALUES[row] for row in BENCHES["ac"]}, line="# made by hand")), "not the line that"),
    (lambda case: _rewrite(case, "ota_schematic_ac.csv", schematic_file("step", {
        row: OTA_VALUES[row] for row in BENCHES["ac"]})), "a run of bench step, not ac"),
    (lambda case: _rewrite(case, "ota_schematic_ac.csv", schematic_file("ac", {}) + "dc_gain,tt,114,dB,layout\n"),
     r"ota_schematic_ac\.csv:3: netlist layout, not schematic"),
    (lambda case: _rewrite(case, "ota_schematic_ac.csv", schematic_file("ac", {}) + "dc_gain,tt,high,dB,schematic\n"),
     r"ota_schematic_ac\.csv:3: garbled row"),
    (lambda case: _rewrite(case, "ota_table1.tsv", "\n".join(TABLE1.read_text(encoding="utf-8").splitlines()[:-1])),
     "lines of Table 1 missing: Supply voltage; unknown: none"),
    (lambda case: _rewrite(case, "ota_table1.tsv", TABLE1.read_text(encoding="utf-8") + "Noise\t1nV\n"),
     "missing: none; unknown: Noise"),
    (lambda case: _rewrite(case, "ota_table1.tsv", TABLE1.read_text(encoding="utf-8") + "Noise 1nV\n"),
     "not one label and one value between tabs"),
    (lambda case: _rewrite(case, "ota_table1.tsv", "\n".join(TABLE1.read_text(encoding="utf-8").splitlines()[1:])),
     "no line naming the command"),
    (lambda case: write_gds(case["gds"], width=11.0), "is not the layout that the run read"),
    (lambda case: write_ota_run(case["folder"], gds=case["gds"], area=130.0), "against the run's area 130.0 um2"),
    (lambda case: write_ota_run(case["folder"], gds=case["gds"], statuses={"idd": "skipped"}),
     "no spec item of row idd"),
    (lambda case: (case["pictures"] / "ota_bode.png").unlink(), "ota_bode.png: no picture"),
])
def test_an_incomplete_ota_run_is_refused(ota_case, fault, says, tmp_path, capsys):
    fault(ota_case)
    with pytest.raises(datasheet.DatasheetError, match=says):
        ota_render(ota_case)

    # Write nothing and say why
    out = tmp_path / "ota.md"
    case = ota_case
    assert ota_sheet.main([str(case["folder"]), "--config", str(case["config"]), "--data", str(case["data"]),
                           "--pictures", str(case["pictures"]), "--gds", str(case["gds"]), "-o", str(out)]) == 1
    assert not out.exists()
    assert re.search(says, capsys.readouterr().err)


def test_written_ota_sheet_is_reported(ota_case, tmp_path, capsys):
    out = tmp_path / "ota.md"
    case = ota_case
    assert ota_sheet.main([str(case["folder"]), "--config", str(case["config"]), "--data", str(case["data"]),
                           "--pictures", str(case["pictures"]), "--gds", str(case["gds"]), "-o", str(out)]) == 0
    assert out.read_text().startswith("# OTA: datasheet\n")
    assert f"ota_sheet: wrote {out}" in capsys.readouterr().err
