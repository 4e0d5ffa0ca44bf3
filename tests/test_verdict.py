"""The gate of `make test` (withhold/verdict.py) on sign-off logs in tests/cases/verdict/.

ota_open.log and sh_pair_open.log are this project's own `signoff run -v` logs of
signoff/ota.toml and signoff/sh_pair.toml (signoff 1.6c) before any bench existed; the other
logs are written in the same form, each with one fault.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from withhold import verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verdict"
PENDING = CASES / "pending_open"


def outcome(log, pending=PENDING):
    return verdict.read_log(CASES / log, pending)


def gate(*logs, pending=PENDING):
    return verdict.main(["--pending", str(pending), *[str(CASES / log) for log in logs]])


def test_pass_passes():
    result = outcome("pass.log")
    assert result.ok and result.verdict == "PASS"


def test_open_passes_when_every_open_item_is_pending():
    ota, sh_pair = outcome("ota_open.log"), outcome("sh_pair_open.log")
    assert ota.ok and ota.verdict == "OPEN" and len(ota.open_items) == 3
    assert sh_pair.ok and sh_pair.verdict == "OPEN" and len(sh_pair.open_items) == 8


def test_fail_verdict_fails():
    result = outcome("fail.log")
    assert not result.ok and result.verdict == "FAIL" and "spec" in result.text


def test_error_verdict_fails():
    result = outcome("error.log")
    assert not result.ok and result.verdict == "ERROR"


def test_fail_line_under_a_pass_verdict_fails():
    result = outcome("pass_with_fail_line.log")
    assert not result.ok and "lvs" in result.text


def test_partial_run_fails():
    assert not outcome("partial.log").ok


@pytest.mark.parametrize("log", ["truncated.log", "two_runs.log"])
def test_truncated_or_concatenated_log_fails(log):
    result = outcome(log)
    assert not result.ok and "verdict line" in result.text


@pytest.mark.parametrize("log", ["garbled.log", "garbled_tail.log", "garbled_binary.log"])
def test_garbled_log_fails(log):
    assert not outcome(log).ok


def test_missing_log_fails():
    result = outcome("no_such_run.log")
    assert not result.ok and "no such log" in result.text


def test_open_item_missing_from_pending_fails():
    result = outcome("sh_pair_open.log", CASES / "pending_missing_row")
    assert not result.ok and "no_nwell_ring" in result.text


def test_open_item_pending_under_another_check_fails():
    result = outcome("ota_open.log", CASES / "pending_wrong_check")
    assert not result.ok and "spec:ugf" in result.text


@pytest.mark.parametrize("pending", ["pending_no_reason", "pending_bad_key", "pending_twice", "no_such_pending"])
def test_open_with_garbled_or_missing_pending_list_fails(pending):
    assert not outcome("ota_open.log", CASES / pending).ok


def test_open_log_without_every_item_shown_fails():
    result = outcome("sh_pair_open_cut.log")
    assert not result.ok and "-v" in result.text


@pytest.mark.parametrize("logs", [("pass.log", "fail.log"), ("fail.log", "pass.log")])
def test_gate_fails_on_one_bad_log_in_either_order(logs, capsys):
    assert gate(*logs) == 1
    assert "GATE FAIL" in capsys.readouterr().out


def test_gate_passes_and_prints_the_pending_list(capsys):
    assert gate("pass.log", "ota_open.log", "sh_pair_open.log") == 0
    printed = capsys.readouterr().out
    assert "GATE OK" in printed and "cell/tgate:build" in printed


def test_gate_command_line_exit_code():
    run = subprocess.run([sys.executable, "-m", "withhold.verdict", "--pending", str(PENDING), str(CASES / "truncated.log")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "no verdict line" in run.stdout


def test_signoff_refuses_a_kit_that_is_not_here():
    # The project's configurations can only name a kit on this machine: signoff's own refusal.
    run = subprocess.run(["signoff", "validate", "tests/cases/nokit.toml"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0 and "SIGNOFF ERROR" in run.stdout and "kit" in run.stdout
