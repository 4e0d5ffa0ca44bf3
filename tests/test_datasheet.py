"""withhold.datasheet tests."""

import re
from pathlib import Path

import pytest

from withhold import datasheet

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
