"""OTA cross-checks at the schematic level."""

import contextlib
import io
import math
from pathlib import Path

import jinja2
import numpy as np
import pytest

from conftest import BENCH_CASES as CASES, MODELS, corners, crossings, kit_env, schematics
from withhold import bench
from withhold.blocks.cap_cmfb import CC_UNIT, CS_UNIT, UNITS
from withhold.ota_figures import (decay_ns, loop_decay_ns, settling_ns, slew_from_tail_v_per_us,
                                  small_step, ugf_from_gm_mhz)
from withhold.primitives.cap_array import unit_capacitance
from withhold.wrdata import read

CELLS = ("ota", "ota_core", "bias_ws", "booster_n", "booster_p", "tg_cmfb")

# Cc and Cs, the CMFB's loads on each output in phi2, by cap_array's cap_cmim figures
CC = UNITS * unit_capacitance(CC_UNIT)
CS = UNITS * unit_capacitance(CS_UNIT)
CMFB_LOAD = (CC + CS) * 1e-15


def ota_env(tmp_path: Path, corner: str = "tt") -> dict[str, str]:
    """The OTA's schematics at a corner of the table or a crossing, with the resistor and
    capacitor libraries signoff adds."""
    c = corners().get(corner) or crossings()[corner]
    env = kit_env(tmp_path, "tt")
    env.update(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]),
               SIGNOFF_TEMP=str(c["temp"]))
    header = Path(env["SIGNOFF_HEADER"])
    header.write_text(f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}\n.temp {c['temp']}\n"
                      f".param vdd={c['vdd']}\n.lib {MODELS}/cornerRES.lib res_{c.get('res', 'typ')}\n"
                      f".lib {MODELS}/cornerCAP.lib cap_{c.get('cap', 'typ')}\n")
    Path(env["SIGNOFF_NETLIST"]).write_text(schematics(*CELLS))
    return env


def run(name: str, env: dict[str, str]) -> dict[str, float]:
    print(f"{name} at {env['SIGNOFF_CORNER']}")
    with contextlib.redirect_stderr(io.StringIO()):
        return bench.run(name, env, CASES)


@pytest.fixture(scope="module")
def ac_tt(tmp_path_factory):
    return run("ota_acop", ota_env(tmp_path_factory.mktemp("ac")))


@pytest.fixture(scope="module")
def step_tt(tmp_path_factory):
    env = ota_env(tmp_path_factory.mktemp("step"))
    figures = run("ota_stepop", env)
    figures["run"] = Path(env["SIGNOFF_DIR"])
    return figures


def test_ugf_against_gm_over_load(ac_tt):
    """The CMFB's switches in phi2 put Cs on the outputs beside Cc."""
    hand = ugf_from_gm_mhz(ac_tt["op_gm1_ms"] * 1e-3, 1e-12 + CMFB_LOAD)
    print(f"UGF in phi2 {ac_tt['ugf_phi2_mhz']:.1f} MHz, gm1/(2 pi CL) {hand:.1f} MHz")
    assert abs(ac_tt["ugf_phi2_mhz"] - hand) / hand < 0.20


def test_ugf_of_each_switch_state(ac_tt):
    """In phi1 Cs leaves the outputs, so the UGF rises, by at most the ratio of the loads."""
    bound = (1e-12 + CMFB_LOAD) / (1e-12 + CC * 1e-15)
    ratio = ac_tt["ugf_phi1_mhz"] / ac_tt["ugf_phi2_mhz"]
    print(f"UGF {ac_tt['ugf_phi1_mhz']:.1f} MHz in phi1, {ac_tt['ugf_phi2_mhz']:.1f} MHz in phi2, "
          f"ratio {ratio:.4f}, at most {bound:.4f}")
    assert 1 < ratio < bound
    assert ac_tt["ugf_mhz"] == ac_tt["ugf_phi2_mhz"]
    assert ac_tt["pm_deg"] == min(ac_tt["pm_phi1_deg"], ac_tt["pm_phi2_deg"])


def test_overshoot_estimate_of_a_known_step():
    """A second-order step of damping 0.5 overshoots 16.3 %, a phase margin of 51.8 deg by hand."""
    time = np.linspace(0, 200e-9, 40001)
    start, size, natural = 20e-9, 0.02, 2 * math.pi * 50e6
    t = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - 0.25)
    vdiff = size * (1 - np.exp(-0.5 * natural * t) * (np.cos(damped * t)
                                                       + 0.5 / math.sqrt(0.75) * np.sin(damped * t)))
    figures = small_step(time, vdiff, start, size, +1)
    print(f"overshoot {figures['overshoot_pct']:.3f} %, margin {figures['pm_est_deg']:.2f} deg")
    assert figures["overshoot_pct"] == pytest.approx(16.30, abs=0.01)
    assert figures["pm_est_deg"] == pytest.approx(51.83, abs=0.01)


def test_phase_margin_against_the_step(ac_tt, step_tt):
    """The step bench holds the CMFB's switches in phi2, so it is held to that state's margin."""
    estimate = step_tt["pm_est_deg"]
    print(f"PM in phi2 {ac_tt['pm_phi2_deg']:.1f} deg from ac, {estimate:.1f} deg from "
          f"{step_tt['overshoot_pct']:.3f} % overshoot")
    assert abs(ac_tt["pm_phi2_deg"] - estimate) / ac_tt["pm_phi2_deg"] < 0.20


def test_slew_against_tail_over_load(step_tt):
    hand = slew_from_tail_v_per_us(step_tt["op_tail_ua"] * 1e-6, 2.3e-12 + CMFB_LOAD)
    print(f"slew {step_tt['slew_v_per_us']:.1f} V/us, I_tail/(2 C) {hand:.1f} V/us")
    assert abs(step_tt["slew_v_per_us"] - hand) / hand < 0.20


@pytest.mark.parametrize("corner", sorted(corners()))
def test_every_stage_saturated_at_every_corner(tmp_path, corner):
    figures = run("ota_acop", ota_env(tmp_path, corner))
    print(" ".join(f"{name} {figures[name]:.3f}" for name in ("op_gm1_ms", "op_tail_ua", "v_tail_v", "v_x_v", "v_y_v",
                                                                "v_tp_v", "margin_m1_v", "margin_mt_v", "margin_m3_v",
                                                                "margin_m5_v", "margin_m7_v")))
    for name in ("m1", "mt", "m3", "m5", "m7"):
        margin = figures[f"margin_{name}_v"]
        assert margin > 0.05, f"{corner}: {name} has {margin:.3f} V of VDS over VDSAT"


@pytest.mark.parametrize("corner", sorted(corners()) + sorted(crossings()))
def test_every_device_saturated_at_the_output_extremes(tmp_path, corner):
    """Outputs at VOCM +- 0.37 V, inputs at VOCM: the main devices and every booster device."""
    figures = run("ota_extreme", ota_env(tmp_path, corner))
    worst = sorted(figures.items(), key=lambda item: item[1])[:3]
    print(", ".join(f"{name[2:]} {value:.3f}" for name, value in worst))
    assert worst[0][1] > 0.03, f"{corner}: {worst[0][0][2:]} has {worst[0][1]:.3f} V of VDS over VDSAT"


@pytest.mark.parametrize("corner", sorted(corners()))
def test_supply_currents_within_budget(tmp_path, corner):
    figures = run("ota_current", ota_env(tmp_path, corner))
    print(f"ota_core {figures['core_ma']:.3f} mA, bias_ws {figures['bias_ma']:.3f} mA")
    assert 0.30 < figures["core_ma"] <= 0.45
    assert 0.02 < figures["bias_ma"] <= 0.10


def device_size(cell: str, device: str) -> tuple[float, float]:
    """Total width (W times m) and length of one device of a schematic, um."""
    for line in (Path(__file__).resolve().parent.parent / "schematics" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == device:
            found = dict(word.split("=") for word in words if "=" in word)
            return float(found["w"].rstrip("u")) * int(found.get("m", "1")), float(found["l"].rstrip("u"))
    raise AssertionError(f"no device {device} in schematics/{cell}.spice")


def supply_by_hand(iref: float = 20e-6) -> dict[str, float]:
    """Current into VDD of ota_core and of bias_ws (IREF counted) from the mirror ratios, A."""
    def width(cell, device, length=1.0):
        w, l = device_size(cell, device)
        return w * length / l

    # Current densities of the three diodes, A per um at L = 1 um
    density_iref = iref / width("bias_ws", "XMN0")
    density_vbp = density_iref * width("bias_ws", "XMN1") / width("bias_ws", "XMP1")
    density_vbn = density_vbp * width("bias_ws", "XMP2") / width("bias_ws", "XMN3")

    # Loads and boosters; each booster's two sources carry all of its current
    loads = density_vbp * (width("ota_core", "XM7") + width("ota_core", "XM8"))
    booster_n = density_vbn * (width("booster_n", "XMSO") + width("booster_n", "XMSD"))
    booster_p = density_vbp * (width("booster_p", "XMSO") + width("booster_p", "XMSD"))

    # Every branch of bias_ws, the replica's source taking what XPR does not bring through XRX
    replica = density_vbp * width("bias_ws", "XPR")
    bias = (iref + density_vbp * (width("bias_ws", "XMP1") + width("bias_ws", "XMP2") + width("bias_ws", "XMC1"))
            + density_iref * width("bias_ws", "XMC3") + replica
            + (density_iref * width("bias_ws", "XMRS") - replica) + density_iref * width("bias_ws", "XMY"))
    return {"core": loads + 2 * booster_n + 2 * booster_p, "bias": bias}


def test_supply_current_by_hand(tmp_path):
    env = ota_env(tmp_path)
    print(f"offset at {env['SIGNOFF_CORNER']}")
    with contextlib.redirect_stderr(io.StringIO()):
        figures = bench.run("offset", env)
    hand = supply_by_hand()
    total = (hand["core"] + hand["bias"]) * 1e3
    print(f"idd {figures['idd_ma']:.4f} mA, by hand {total:.4f} mA (ota_core {hand['core'] * 1e6:.1f} uA, "
          f"bias_ws {hand['bias'] * 1e6:.1f} uA)")
    assert abs(figures["idd_ma"] - total) / total < 0.20


# Two units of 8.11 um and two of 5.72 um: 1.5 fF/um2 and 0.04 fF/um
def test_load_figures_by_hand():
    assert CC == pytest.approx(2 * (1.5 * 8.11 ** 2 + 0.16 * 8.11), abs=1e-6)
    assert CC == pytest.approx(199.9, abs=0.1) and CS == pytest.approx(100.0, abs=0.1)
    assert math.isclose(CMFB_LOAD, 0.2999e-12, rel_tol=1e-3)


def test_small_step_settles_fast(step_tt):
    """The boosters' doublets leave no slow tail: 0.01 % of the 20 mV step within 20 ns."""
    record = read(step_tt["run"] / "step_small.txt", ("vdiff",), "time")
    settle = settling_ns(record["time"], record["vdiff"], 20e-9, 0.02, 1e-4)
    print(f"small step settles to 0.01 % in {settle:.2f} ns")
    assert settle < 20.0


@pytest.mark.parametrize("corner", sorted(corners()))
def test_boosters_at_every_corner(tmp_path, corner):
    """Each booster's own open-loop gain and unity-gain frequency, loaded by its cascode's gate."""
    figures = run("ota_booster", ota_env(tmp_path, corner))
    print(" ".join(f"{name} {value:.1f}" for name, value in figures.items()))
    assert figures["gain_n_db"] > 40 and figures["gain_p_db"] > 40
    assert 20 < figures["ugf_n_mhz"] < 1000 and 20 < figures["ugf_p_mhz"] < 1000


# Sample 7 of seed 60413, replayed from its own mismatch draw on the typical devices
def outlier(tmp_path: Path, corner: str = "tt", **params: str) -> dict[str, float]:
    tmp_path.mkdir(exist_ok=True)
    env = ota_env(tmp_path, corner)
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in params.items()})
    return run("ota_sample", env)


def outlier_offset_mv() -> float:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)))
    return float(environment.get_template("ota_sample_60413_7.j2").module.offset_mv)


@pytest.mark.parametrize("swing", ["0", "0.37", "-0.37"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_offset_outlier_keeps_every_device_saturated(tmp_path, corner, swing):
    """The sample's 10.96 mV is an offset, not a device out of saturation: every device of ota_core and
    bias_ws keeps its margin with the outputs at VOCM and at VOCM +- 0.37 V."""
    figures = outlier(tmp_path, corner, swing=swing)
    margins = {name[2:]: value for name, value in figures.items() if name.startswith("m_")}
    worst = sorted(margins, key=margins.get)[:3]
    print(f"offset {figures['offset_mv']:.3f} mV, " + ", ".join(f"{name} {margins[name]:.3f}" for name in worst))
    if corner == "tt" and swing == "0":
        assert figures["offset_mv"] == pytest.approx(outlier_offset_mv(), abs=0.05)
    assert margins[worst[0]] > 0.03, f"{corner}: {worst[0]} has {margins[worst[0]]:.3f} V of VDS over VDSAT"


def test_offset_outlier_is_the_input_pairs_draw(tmp_path):
    """The pair's threshold and length draws, both in the same sense, give the offset."""
    parts = {"all": "", "pair": "xcore.xm1,xcore.xm2", "threshold": "xcore.xm1:delvto,xcore.xm2:delvto",
             "length": "xcore.xm1:l,xcore.xm2:l"}
    offsets = {name: outlier(tmp_path / name, keep=keep)["offset_mv"] for name, keep in parts.items()}
    print(", ".join(f"{name} {value:.3f} mV" for name, value in offsets.items()))
    assert offsets["pair"] > 0.9 * offsets["all"]
    assert offsets["threshold"] > 5 and offsets["length"] > 3


def test_outlier_keep_that_names_no_device_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unknown_keep"):
        outlier(tmp_path, keep="xcore.xm1,xcore.xm9")


def test_offset_outlier_operating_point_beside_typical(tmp_path):
    """Neither a booster nor the CMFB leaves its operating point in the sample."""
    typical = outlier(tmp_path / "typical", draw="0")
    sample = outlier(tmp_path / "sample")
    nodes = [name for name in typical if name.startswith("v_")]
    for name in nodes:
        print(f"{name[2:]}: typical {typical[name]:.4f} V, sample {sample[name]:.4f} V")
    for group in ("xcore_xm", "xcore_xb", "xbias"):
        for figures, which in ((typical, "typical"), (sample, "sample")):
            margins = {name[2:]: value for name, value in figures.items() if name.startswith("m_" + group)}
            least = min(margins, key=margins.get)
            print(f"{which}: least margin of {group}* {margins[least]:.4f} V ({least})")
    assert typical["offset_mv"] == pytest.approx(0, abs=0.01)
    assert max(abs(sample[name] - typical[name]) for name in nodes) < 0.02


# Common-mode loop

@pytest.fixture(scope="module")
def cm_loop_tt(tmp_path_factory):
    return run("ota_cm_leak", ota_env(tmp_path_factory.mktemp("cmloop")))


def kick(tmp_path: Path, corner: str, **params: str) -> tuple[dict[str, float], Path]:
    env = ota_env(tmp_path, corner)
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in params.items()})
    return run("ota_cm_kick", env), Path(env["SIGNOFF_DIR"])


def test_cm_loop_margin_against_a_kick(tmp_path, cm_loop_tt):
    """The kick's decay against the slower pole of the two-pole loop with the bench's crossover
    and margin, in the cmloop bench's own setting: inputs at VOCM, the switches held in phi2."""
    figures, folder = kick(tmp_path, "tt", inputs="vocm", state="2")
    record = read(folder / "kick.txt", ("vcm",), "time")
    before = np.interp(160e-9, record["time"], record["vcm"])
    measured = decay_ns(record["time"], record["vcm"] - before, 160e-9)
    ugf, pm = cm_loop_tt["cm_ugf_phi2_mhz"], cm_loop_tt["cm_pm_phi2_deg"]
    expected = loop_decay_ns(ugf, pm)
    print(f"kick decays in {measured:.3f} ns; {ugf:.1f} MHz and {pm:.1f} deg give "
          f"{expected:.3f} ns, a single pole at the crossover {loop_decay_ns(ugf, 89.99):.3f} ns")
    assert abs(measured - expected) / expected < 0.20


@pytest.mark.parametrize("corner, reltol, step_ps", [("tt", "1e-3", "20"), ("ss_hot", "1e-3", "20"),
                                                     ("ss_hot", "1e-6", "5")])
def test_common_mode_rests_on_its_capacitors(tmp_path, corner, reltol, step_ps):
    """CMFB_TP on its capacitors alone, the OTA a unity-gain buffer as in the step bench: quiet
    for 150 ns, and 20 ns after a 10 fC kick into each output within 1 % of the kick."""
    figures, folder = kick(tmp_path, corner, reltol=reltol, step_ps=step_ps)
    record = read(folder / "kick.txt", ("vcm",), "time")
    before = np.interp(160e-9, record["time"], record["vcm"])
    decay = decay_ns(record["time"], record["vcm"] - before, 160e-9)
    print(" ".join(f"{name} {value:.4g}" for name, value in figures.items()),
          f"decay {decay:.3f} ns")
    assert figures["quiet_pp_mv"] < 0.01
    assert 3 < figures["kick_peak_mv"] < 10
    assert figures["kick_left_mv"] < 0.01 * figures["kick_peak_mv"]


def test_cmfb_tp_leakage_at_85c(tmp_path):
    """The DC current into CMFB_TP, which its capacitors alone would have to supply."""
    figures = run("ota_cm_leak", ota_env(tmp_path, "ss_hot"))
    for state, feedback in (("phi1", 2 * CC), ("phi2", 2 * (CC + CS))):
        leak = figures[f"leak_{state}_pa"] * 1e-12
        drift = abs(leak) * 150e-9 / (feedback * 1e-15)
        print(f"{state}: {leak * 1e12:+.3f} pA, {drift * 1e6:.3f} uV of common mode in 150 ns")
        assert drift < 10e-6

