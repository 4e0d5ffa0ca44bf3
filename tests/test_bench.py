"""withhold.bench tests."""

from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import BENCH_CASES, ROOT, corner_env, corners, kit_env
from withhold import bench, ota_figures

CASES = BENCH_CASES

# Fake ngspice: records its call, writes the files it is given, prints a canned output, exits
# as told
FAKE_NGSPICE = """#!{python}
import json, os, shutil, sys
with open(os.environ["FAKE_NGSPICE_CALLS"], "a") as f:
    f.write(json.dumps({{"argv": sys.argv[1:], "cwd": os.getcwd(),
                        "omp": os.environ.get("OMP_NUM_THREADS"),
                        "userinit": os.environ.get("SPICE_USERINIT_DIR")}}) + "\\n")
for name, source in json.loads(os.environ.get("FAKE_NGSPICE_FILES", "{{}}")).items():
    shutil.copy(source, name)
sys.stdout.write(open(os.environ["FAKE_NGSPICE_OUT"]).read())
sys.exit(int(os.environ.get("FAKE_NGSPICE_RC", "0")))
"""


@pytest.fixture
def fake(tmp_path):
    exe = tmp_path / "fake_ngspice"
    exe.write_text(FAKE_NGSPICE.format(python=sys.executable))
    exe.chmod(0o755)
    calls = tmp_path / "calls.jsonl"

    def run_case(out: str, rc: int = 0, template: str = "tiny", **extra: str):
        env = corner_env(tmp_path, FAKE_NGSPICE_OUT=str(CASES / out),
                         FAKE_NGSPICE_RC=str(rc), FAKE_NGSPICE_CALLS=str(calls), **extra)
        proc = subprocess.run([sys.executable, "-m", "withhold.bench", template,
                               "--benches", str(CASES), "--ngspice", str(exe)],
                              cwd=ROOT, env=env, capture_output=True, text=True)
        return proc, calls, Path(env["SIGNOFF_DIR"])

    return run_case


def test_ok_prints_declared_figures_in_order(fake):
    proc, calls, run = fake("ok.out")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout == "a_mv = 1.39213\nb_ms = 1.22146\n"
    assert "bench tiny: 2 figures" in proc.stderr

    # Batch mode, one thread, log in the run's folder
    call = json.loads(calls.read_text().splitlines()[0])
    assert call["argv"] == ["-b", "tiny.sp"]
    assert Path(call["cwd"]) == run
    assert call["omp"] == "1"
    assert (run / "tiny.log").read_text() == (CASES / "ok.out").read_text()


def test_spiceinit_written_outside_signoff_only(fake, tmp_path):
    proc, calls, run = fake("ok.out")
    assert proc.returncode == 0, proc.stderr
    init = (run / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert "psp103.osdi" in init

    # Rerun with signoff's own .spiceinit folder
    (run / ".spiceinit").unlink()
    given = tmp_path / "signoff_init"
    given.mkdir()
    proc, calls, run = fake("ok.out", SPICE_USERINIT_DIR=str(given))
    assert proc.returncode == 0, proc.stderr
    assert not (run / ".spiceinit").exists()


@pytest.mark.parametrize("out, says", [
    ("missing.out", "figure b_ms missing"),
    ("garbled.out", "figure b_ms is not a number: '1.2x146'"),
    ("cut.out", "figure b_ms missing"),
    ("empty_value.out", "figure b_ms is not a number: ''"),
    ("nan.out", "figure a_mv is not finite"),
    ("error.out", "ngspice: Error: measure  vbal_n  when(WHEN) : out of interval"),
    ("twice.out", "figure a_mv printed 2 times"),
    ("undeclared.out", "figure c_db printed but not declared"),
])
def test_bad_output_fails(fake, out, says):
    proc, _, _ = fake(out)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert says in proc.stderr


def test_failed_measure_line_alone_fails():
    with pytest.raises(bench.BenchError, match="failed!"):
        bench.parse_output(" meas dc vbal_n when v(idiffn)=0 failed!\n"
                           "figure: a_mv = 1\nfigure: b_ms = 2\n", ["a_mv", "b_ms"])


def test_op_that_every_stepping_missed_fails():
    out = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op finished successfully\n"
           "figure: a = 1\n")
    with pytest.raises(bench.BenchError, match="source stepping failed"):
        bench.parse_output(out, ["a"])


def test_title_is_not_an_error_line():
    out = "Circuit: * held: worst held error of the I output\nfigure: a_mv = 1\nfigure: b_ms = 2\n"
    assert bench.parse_output(out, ["a_mv", "b_ms"]) == {"a_mv": 1.0, "b_ms": 2.0}


def test_nonzero_exit_fails_with_all_figures(fake):
    proc, _, _ = fake("ok.out", rc=1)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "ngspice exited with 1" in proc.stderr


def test_missing_ngspice_fails(fake, tmp_path):
    env = corner_env(tmp_path)
    proc = subprocess.run([sys.executable, "-m", "withhold.bench", "tiny", "--benches",
                           str(CASES), "--ngspice", str(tmp_path / "no_such_ngspice")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 1
    assert "ngspice not found" in proc.stderr


def test_deck_without_netlist_is_refused(fake):
    proc, calls, _ = fake("ok.out", template="no_netlist")
    assert proc.returncode == 1
    assert "does not include SIGNOFF_NETLIST" in proc.stderr
    assert not calls.exists(), "ngspice must not run on a deck that skips the netlist"


def test_deck_without_figures_is_refused(fake):
    proc, calls, _ = fake("ok.out", template="no_figures")
    assert proc.returncode == 1
    assert "exactly one '* figures:' line" in proc.stderr
    assert not calls.exists()


def test_unknown_bench_and_missing_corner_fail(fake, tmp_path):
    proc, _, _ = fake("ok.out", template="no_such_bench")
    assert proc.returncode == 1
    assert "no template no_such_bench.sp.j2" in proc.stderr

    # Drop a required variable, then garble one
    env = corner_env(tmp_path)
    del env["SIGNOFF_NETLIST"]
    with pytest.raises(bench.BenchError, match="not set: SIGNOFF_NETLIST"):
        bench.run("tiny", env, CASES)
    env = corner_env(tmp_path, SIGNOFF_VDD="3.3V")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.run("tiny", env, CASES)


def test_declarations_are_checked():
    assert bench.declared_figures("* t\n* figures: x_mv y\n") == ["x_mv", "y"]
    for deck, says in [("* t\n", "exactly one"),
                       ("* figures: a\n* figures: b\n", "exactly one"),
                       ("* figures:\n", "names no figure"),
                       ("* figures: a 2b\n", "not a figure name: 2b"),
                       ("* figures: a a\n", "declared twice")]:
        with pytest.raises(bench.BenchError, match=says):
            bench.declared_figures(deck)


def test_dp_renders_deterministically(tmp_path):
    corner = bench.Corner.from_env(corner_env(tmp_path, SIGNOFF_SEED="7"))
    first = bench.render("dp", corner)
    second = bench.render("dp", corner)
    assert first == second
    assert first.splitlines()[1].startswith("* generated by withhold.bench from benches/dp.sp.j2")
    assert f".include {corner.header}\n" in first
    assert f".include {corner.netlist}\n" in first
    assert bench.declared_figures(first) == ["gm_n_ms", "gm_p_ms", "offset_n_mv", "offset_p_mv"]
    for name in bench.declared_figures(first):
        assert f'echo "figure: {name} = $&{name}"' in first
    other = bench.Corner.from_env(corner_env(tmp_path, SIGNOFF_SEED="8"))
    assert bench.render("dp", other) != first  # the seed is named in the deck's header


# The OTA benches name ota_core's nets one way on the schematic and another on the extracted netlist
def test_defines_tells_a_schematic_from_a_flat_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ota\n.subckt ota A B\nxcore A B ota_core\n.ends\n  .SUBCKT Ota_Core A B\n.ends\n")
    assert bench.defines(netlist, "ota_core")
    assert bench.defines(netlist, "ota")
    netlist.write_text("* ota, extracted\n.subckt ota A B\nX0 xcore_xn A B VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    assert not bench.defines(netlist, "ota_core")
    assert not bench.defines(netlist, "ot")


def test_defines_without_a_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="can't read the netlist"):
        bench.defines(tmp_path / "missing.spice", "ota_core")


FLAT = ("* ota, extracted\n.subckt ota INP INN OUTP OUTN VDD VSS\n"
        "X0 xcore_xn__a_1_2 INP__label1xt4 xcore_tail VSS__label7xt5 sg13_hv_nmos w=5u l=0.5u\n"
        "Rw1 xcore_xn xcore_xn__a_1_2 12.0\nRw2 VDD VDD__label6xt3 3.0\n.ends ota\n")


@pytest.mark.parametrize("netlist, paths", [(".subckt ota_core A B\n.ends\n", ["xdut1.xcore.xn"]),
                                            (FLAT, ["xdut1.xcore_xn"])])
def test_ota_nodesets_follow_the_netlist(tmp_path, netlist, paths):
    env = corner_env(tmp_path, netlist=netlist)
    deck = bench.render("ac", bench.Corner.from_env(env))
    print(deck)
    for path in paths:
        assert f"v({path})=1.0" in deck


def test_every_piece_of_a_port_starts_at_its_value(tmp_path):
    deck = bench.render("ac", bench.Corner.from_env(corner_env(tmp_path, netlist=FLAT)))
    assert "v(xdut1.VDD__label6xt3)={vdd}" in deck
    assert "v(xdut1.VSS__label7xt5)=0" in deck
    assert "v(xdut1.INP__label1xt4)={vocm}" in deck
    assert "v(xdut1.vdd)" not in deck.lower().replace("v(xdut1.vdd__", "")


def test_pieces_finds_a_net_and_its_parts_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT + "Rw3 xcore_xnx xcore_xn__b 1.0\n")
    assert bench.pieces(netlist, "xcore_xn") == ["xcore_xn__a_1_2", "xcore_xn", "xcore_xn__b"]
    assert bench.pieces(netlist, "XCORE_TAIL") == ["xcore_tail"]
    assert bench.pieces(netlist, "nowhere") == []
    with pytest.raises(bench.BenchError, match="can't read the netlist"):
        bench.pieces(tmp_path / "missing.spice", "xcore_xn")


# Real ngspice and the kit's models

def test_dp_gm_against_op_point(tmp_path):
    figures = bench.run("dp_opgm", kit_env(tmp_path), CASES)
    for pair in ("n", "p"):
        step, op = figures[f"gm_{pair}_ms"], figures[f"op_gm_{pair}_ms"]
        assert op > 0.3, f"{pair}: op-point gm {op} mS is not that of a 100 uA device"
        assert abs(step - op) / op < 0.10, f"{pair}: DC-step gm {step} mS, op point {op} mS"
        assert abs(figures[f"offset_{pair}_mv"]) < 0.01  # no mismatch: balanced at 0


def test_dp_offset_sign_follows_inp_threshold(tmp_path):
    figures = bench.run("dp_vth", kit_env(tmp_path), CASES)
    assert figures["offset_n_mv"] == pytest.approx(5.0, rel=0.10)
    assert figures["offset_p_mv"] == pytest.approx(-5.0, rel=0.10)


@pytest.mark.parametrize("corner", sorted(corners()))
def test_dp_pairs_saturated_at_every_corner(tmp_path, corner):
    figures = bench.run("dp_opgm", kit_env(tmp_path, corner), CASES)
    for pair in ("n", "p"):
        vds, vdsat = figures[f"vds_{pair}_v"], figures[f"vdsat_{pair}_v"]
        assert vds > vdsat + 0.2, f"{corner} dp_{pair}: VDS {vds} V, VDSAT {vdsat} V"


def test_dp_length_term_of_offset_hand_calc(tmp_path):
    figures = bench.run("dp_dl", kit_env(tmp_path), CASES)
    assert figures["offset_n_mv"] == pytest.approx(1.39, rel=0.10)
    assert figures["offset_p_mv"] == pytest.approx(-1.49, rel=0.10)


def test_dp_gm_holds_at_an_ota_input_common_mode(tmp_path):
    (tmp_path / "base").mkdir()
    (tmp_path / "moved").mkdir()
    base = bench.run("dp_opgm", kit_env(tmp_path / "base"), CASES)
    moved = bench.run("dp_vocm", kit_env(tmp_path / "moved"), CASES)
    # the tails follow the gates up by about 0.4 V, so the point did move
    assert 0.6 < moved["tail_n_v"] < 0.9
    assert 0.4 < moved["tail_p_v"] < 0.7
    for pair in ("n", "p"):
        step, base_gm = moved[f"gm_{pair}_ms"], base[f"gm_{pair}_ms"]
        assert abs(step - base_gm) / base_gm < 0.02, f"dp_{pair}: {step} mS at 1.65 V, {base_gm} mS at 1.25 V"


# Post functions, with a fake ngspice that writes ac.txt and ac_dc.txt

AC_POST = "withhold.ota_figures.ac_figures"


def two_pole_ac(folder: Path, garble: bool = False) -> dict[str, str]:
    """ac.txt and ac_dc.txt of an 80 dB gain with poles at 10 kHz and 250 MHz in both states,
    as wrdata writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(-2, 10, 241)
    h = 1e4 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 2.5e8))
    rows = [" frequency         hre_phi1          him_phi1          hre_phi2          him_phi2"]
    rows += [f"{f: .10e} {z.real: .10e} {z.imag: .10e} {z.real: .10e} {z.imag: .10e} "
             for f, z in zip(frequency, h)]
    if garble:
        rows[90] = rows[90].replace("e", "#", 1)
    (folder / "ac.txt").write_text("\n".join(rows) + "\n")
    (folder / "ac_dc.txt").write_text(" v-sweep           vdiff_phi1        vcm_phi1          vdiff_phi2        vcm_phi2\n"
                                      "-1.0e-04 -1.0e+00 0.0e+00 -1.0e+00 0.0e+00\n"
                                      " 0.0e+00  0.0e+00 1.0e-04  0.0e+00 2.0e-04\n"
                                      " 1.0e-04  1.0e+00 0.0e+00  1.0e+00 0.0e+00\n")
    return {name: str(folder / name) for name in ("ac.txt", "ac_dc.txt")}


def test_post_figures_are_merged_in_declared_order(fake, tmp_path):
    sources = two_pole_ac(tmp_path / "source")
    proc, _, run = fake("post_ok.out", template="post_ac", FAKE_NGSPICE_FILES=json.dumps(sources))
    assert proc.returncode == 0, proc.stderr
    assert f"bench post_ac: post {AC_POST} on" in proc.stderr
    expected = {**ota_figures.ac_figures(run), "tail_ua": 0.42}
    declared = bench.declared_figures((CASES / "post_ac.sp.j2").read_text())
    assert sorted(declared) == sorted(expected)
    assert proc.stdout == bench.format_figures({name: expected[name] for name in declared})
    assert expected["ugf_mhz"] == pytest.approx(93.6, abs=0.1)


@pytest.mark.parametrize("template, out, garble, says", [
    ("post_ac", "post_twice.out", False, f"figure pm_deg printed by ngspice and given by post {AC_POST}"),
    ("post_ac", "post_ok.out", True, f"post {AC_POST}: .*ac.txt:91: .* is not a row of numbers"),
    ("post_ac", "error.out", False, f"post {AC_POST} not run, because ngspice failed"),
    ("post_undeclared", "post_ok.out", False, f"figure gain_db given by post {AC_POST} but not declared"),
])
def test_post_problems_fail_the_run(fake, tmp_path, template, out, garble, says):
    sources = two_pole_ac(tmp_path / "source", garble)
    proc, _, _ = fake(out, template=template, FAKE_NGSPICE_FILES=json.dumps(sources))
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert re.search(says, proc.stderr), proc.stderr


def test_post_never_reads_an_earlier_runs_file(fake, tmp_path):
    two_pole_ac(tmp_path / "run")
    proc, _, run = fake("post_ok.out", template="post_ac")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert f"post {AC_POST}: no file" in proc.stderr
    assert not (run / "ac.txt").exists() and not (run / "ac_dc.txt").exists()


def test_post_declarations_are_checked(fake):
    assert bench.declared_post("* figures: a\n") is None
    assert bench.declared_post("* figures: a\n* post: withhold.ota_figures.swing_figures\n") == \
        "withhold.ota_figures.swing_figures"
    for deck, says in [("* post: withhold.a.b\n* post: withhold.c.d\n", "one '\\* post:' line, found 2"),
                       ("* post: ac\n", "is not a function of the withhold package"),
                       ("* post: os.system\n", "is not a function of the withhold package"),
                       ("* post:\n", "is not a function of the withhold package")]:
        with pytest.raises(bench.BenchError, match=says):
            bench.declared_post(deck)

    # Names that import nothing, or a function that is not marked as a post function
    for name, says in [("withhold.nosuchmodule.figures", "No module named"),
                       ("withhold.ota_figures.noise_figures", "names no post function"),
                       ("withhold.ota_figures.ac_response", "names no post function")]:
        with pytest.raises(bench.BenchError, match=says):
            bench.load_post(name)
    assert bench.load_post(AC_POST).reads == ("ac.txt", "ac_dc.txt")

    # An unknown post function stops the run before ngspice
    proc, calls, _ = fake("post_ok.out", template="post_unknown")
    assert proc.returncode == 1
    assert "'* post: withhold.ota_figures.noise_figures' names no post function" in proc.stderr
    assert not calls.exists()


def test_post_figures_checked_with_the_printed_ones():
    out = "figure: b = 2\n"
    assert bench.parse_output(out, ["a", "b"], {"a": 1.0}, "ac") == {"a": 1.0, "b": 2.0}
    for given, says in [({"a": 1.0}, "figure c missing"),
                        ({"a": float("nan"), "c": 3.0}, "figure a from post ac is not finite"),
                        ({"a": 1.0, "b": 2.0, "c": 3.0}, "figure b printed by ngspice and given")]:
        with pytest.raises(bench.BenchError, match=says):
            bench.parse_output(out, ["a", "b", "c"], given, "ac")
