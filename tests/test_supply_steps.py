import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweeps"))

import supply_steps  # noqa: E402
from supply_steps import EMF_DIFF_PEAK, F_IF, F_LO, F_RF, STEP_TIME, WINDOW  # noqa: E402

# the extracted-style core of tests/cases, whose transconductor xmg_p has two fingers
CORE_FINGERS, _ = supply_steps.core_fingers(CASES / "headroom_core.spice")
PACKAGE = "Lsup sup sup_l 1n\nRsup sup_l vdd 0.5\nLdist dist_c dist_l 1n\nRdist dist_l dist_r 0.5\n"


def record(stop, step=4e-12, start=0.0):
    return np.arange(start, stop + step / 2, step)


def amplitude(gain_db):
    return 0.5 * EMF_DIFF_PEAK * 10 ** (gain_db / 20)


def stepped_gain(t, before=21.0, high=24.0, after=21.5, hold=4 * WINDOW):
    """Gain in dB: before until the step, high for hold after it, then after."""
    return np.where(t < STEP_TIME, before, np.where(t < STEP_TIME + hold, high, after))


def chain_series(t, gain, step=0.1, cm_shift=0.1, feedthrough=5e-3):
    """A chain record with the given gain, with the LO and RF leaking into the differential IF."""
    raised = (t >= STEP_TIME).astype(float)
    differential = amplitude(gain) * np.cos(2 * np.pi * F_IF * t + 0.3)
    differential += feedthrough * (np.cos(2 * np.pi * F_LO * t) + np.sin(2 * np.pi * F_RF * t))
    return {"if": differential, "cm_v": 0.9 + cm_shift * raised, "idd_ma": 14 + 2 * raised,
            "iq_ma": 2 + raised, "ifs_ma": 1 + 0.5 * raised, "gate_cm_v": 0.6 + 0 * t, "vdd_v": 1.19 + step * raised}


# windowed gain

def test_window_gain_reads_the_gain_from_half_the_emf():
    t = record(35e-9)
    windows = supply_steps.step_windows(25e-9, 35e-9)
    gains = supply_steps.window_gains(t, amplitude(20.0) * np.sin(2 * np.pi * F_IF * t), windows)
    # a peak-to-peak or full-EMF slip is 6 dB off
    assert gains == pytest.approx(np.full(len(windows), 20.0), abs=0.01)


def test_windows_meet_the_step_and_seven_make_20_ns():
    windows = supply_steps.step_windows(STEP_TIME, STEP_TIME + 30e-9)
    assert windows[supply_steps.WINDOWS_BEFORE][0] == pytest.approx(STEP_TIME)
    assert windows[supply_steps.WINDOWS_BEFORE + 7][0] - STEP_TIME == pytest.approx(20e-9, rel=1e-12)
    assert windows[-1][1] <= STEP_TIME + 30e-9


def test_gain_step_of_known_size_and_time():
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 22e-9)
    _, table, figures = supply_steps.step_figures(t, chain_series(t, stepped_gain(t)), 0.1, STEP_TIME)
    assert figures["gain_before"] == pytest.approx(21.0, abs=0.01)
    assert figures["gain_after"] == pytest.approx(21.5, abs=0.01)
    assert figures["gain_extreme"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_settle_ns"] == pytest.approx(4 * WINDOW * 1e9, abs=1e-6)
    assert figures["cm_after"] - figures["cm_before"] == pytest.approx(0.1, abs=1e-6)
    assert figures["vdd_step_mv"] == pytest.approx(100.0, abs=1e-3)
    assert figures["idd_after"] - figures["idd_before"] == pytest.approx(2.0, abs=1e-6)
    inside = table["gain_db"][supply_steps.WINDOWS_BEFORE:supply_steps.WINDOWS_BEFORE + 4]
    assert inside == pytest.approx(np.full(4, 24.0), abs=0.02)


def test_gain_dip_keeps_its_sign():
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 22e-9)
    gain = stepped_gain(t, high=17.0, after=20.5)
    _, _, figures = supply_steps.step_figures(t, chain_series(t, gain, step=-0.1), -0.1, STEP_TIME)
    assert figures["gain_extreme"] == pytest.approx(-4.0, abs=0.01)
    assert figures["gain_after"] - figures["gain_before"] == pytest.approx(-0.5, abs=0.01)
    assert figures["vdd_step_mv"] == pytest.approx(-100.0, abs=1e-3)


def test_settling_ignores_the_windows_before_the_step():
    windows = supply_steps.step_windows(10e-9, 30e-9)
    values = np.zeros(len(windows))
    values[0] = 5.0
    assert supply_steps.settle_time(windows, values, 0.0, 0.5, 10e-9) == 0.0
    values[supply_steps.WINDOWS_BEFORE + 2] = -0.6
    assert supply_steps.settle_time(windows, values, 0.0, 0.5, 10e-9) == pytest.approx(3 * WINDOW)


def test_gain_decay_settles_where_it_comes_within_the_bound():
    # 2.5 dB decaying in 5 ns is 0.5 dB at 8.05 ns, inside the window from 5.71 to 8.57 ns
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 22e-9)
    gain = 21.0 + np.where(t < STEP_TIME, 0.0, 2.5 * np.exp(-np.clip(t - STEP_TIME, 0, None) / 5e-9))
    _, _, figures = supply_steps.step_figures(t, chain_series(t, gain), 0.1, STEP_TIME)
    assert figures["gain_settle_ns"] == pytest.approx(3 * WINDOW * 1e9, abs=1e-6)


# inputs that must stop the post

def test_step_that_misses_vdd_fails():
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 22e-9)
    series = chain_series(t, stepped_gain(t), step=0.05)
    with pytest.raises(ValueError, match="vdd moved 50.0 mV"):
        supply_steps.step_figures(t, series, 0.1, STEP_TIME)
    # the injected step with the wrong sign
    with pytest.raises(ValueError, match="vdd moved"):
        supply_steps.step_figures(t, chain_series(t, stepped_gain(t), step=-0.1), 0.1, STEP_TIME)


def test_unsettled_chain_before_the_step_fails():
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 22e-9)
    series = chain_series(t, stepped_gain(t))
    series["cm_v"] = series["cm_v"] + 0.5e6 * t
    with pytest.raises(ValueError, match="had not settled"):
        supply_steps.step_figures(t, series, 0.1, STEP_TIME)


def test_record_that_starts_late_or_ends_early_fails():
    t = record(STEP_TIME + 40e-9, start=STEP_TIME - 15e-9)
    with pytest.raises(ValueError, match="starts too late"):
        supply_steps.step_figures(t, chain_series(t, stepped_gain(t)), 0.1, STEP_TIME)
    t = record(STEP_TIME + 10e-9, start=STEP_TIME - 22e-9)
    with pytest.raises(ValueError, match="too few windows"):
        supply_steps.step_figures(t, chain_series(t, stepped_gain(t)), 0.1, STEP_TIME)


def test_package_copy_must_match_the_bench():
    supply_steps.package_check(PACKAGE)
    with pytest.raises(supply_steps.SupplyError, match="not a source in series"):
        supply_steps.package_check(PACKAGE.replace("dist_l 1n", "dist_l 2n"))
    with pytest.raises(supply_steps.SupplyError, match="no rdist"):
        supply_steps.package_check(PACKAGE.replace("Rdist", "* Rdist"))


def test_run_kind_needs_exactly_one_disturbance():
    assert supply_steps.run_kind({"step": "-0.1"}) == ("step", -0.1)
    assert supply_steps.run_kind({"ripple_slow": "0.01", "ripple_fast": "0.01"}) == ("ripple", 0.01)
    for params in ({}, {"step": "0.1", "ripple_fast": "10m"}):
        with pytest.raises(ValueError, match="either a step or ripple"):
            supply_steps.run_kind(params)


# saturation

def test_time_out_of_saturation_total_and_longest():
    t = record(100e-9, 10e-12)
    margin = np.full_like(t, 0.1)
    margin[(t >= 20e-9) & (t < 27e-9)] = -0.05
    margin[(t >= 50e-9) & (t < 53e-9)] = -0.01
    total, longest = supply_steps.saturation_times(t, margin, 10e-9, 100e-9)
    assert total == pytest.approx(10e-9, abs=20e-12)
    assert longest == pytest.approx(7e-9, abs=20e-12)
    total, _ = supply_steps.saturation_times(t, margin, 30e-9, 100e-9)
    assert total == pytest.approx(3e-9, abs=20e-12)
    with pytest.raises(ValueError, match="does not hold"):
        supply_steps.saturation_times(t, margin, 10e-9, 120e-9)


# ripple

def ripple_record(cm_slow_db=-20.0, cm_fast_db=-40.0, gain_swing_db=0.05, ripple=0.01, diff_leak=0.0):
    t = record(1.1e-6, 4e-12)
    slow = ripple * np.sin(2 * np.pi * 1e6 * t)
    fast = ripple * np.cos(2 * np.pi * 100e6 * t + 0.4)
    vdd = 1.19 + slow + fast
    common = 0.9 + 10 ** (cm_slow_db / 20) * slow + 10 ** (cm_fast_db / 20) * fast + 1e3 * (t - 0.5e-6)
    # the gain swings gain_swing_db peak with each ripple tone
    index = 10 ** (gain_swing_db / 20) - 1
    carrier = amplitude(21.0) * (1 + index * (slow + fast) / ripple) * np.cos(2 * np.pi * F_IF * t)
    differential = carrier + diff_leak * (slow + fast)
    return t, vdd, common + 0.5 * differential, common - 0.5 * differential


def test_ripple_rejection_and_gain_modulation():
    t, vdd, if_p, if_n = ripple_record(diff_leak=10 ** (-60 / 20))
    figures = supply_steps.ripple_figures(t, vdd, if_p, if_n, float(t[-1]))
    assert figures["slow_vdd_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["fast_vdd_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["slow_cm_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["fast_cm_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["slow_diff_db"] == pytest.approx(-60.0, abs=0.05)
    assert figures["fast_diff_db"] == pytest.approx(-60.0, abs=0.05)
    # 0.05 dB peak for 10 mV is 0.5 dB per 100 mV
    assert figures["slow_gain_db_per_100mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["fast_gain_db_per_100mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["gain_db"] == pytest.approx(21.0, abs=0.01)


def test_ripple_that_never_reached_vdd_fails():
    t, vdd, if_p, if_n = ripple_record()
    with pytest.raises(ValueError, match="ripple of 0.00 mV"):
        supply_steps.ripple_figures(t, 1.19 + 0 * t, if_p, if_n, float(t[-1]))
    # half the ripple, as a package copy of twice the bench's impedance would give
    with pytest.raises(ValueError, match="ripple of 5.00 mV"):
        supply_steps.ripple_figures(t, 1.19 + 0.5 * (vdd - 1.19), if_p, if_n, float(t[-1]))


# saves and the whole post

def test_saves_name_the_signal_path_alone(tmp_path):
    shutil.copy(CASES / "headroom_core.spice", tmp_path / "cells.spice")
    saves = tmp_path / "supply_steps_saves.ngs"
    command = [sys.executable, str(ROOT / "sweeps" / "supply_steps.py"), "--saves", str(saves)]
    subprocess.run(command, check=True)
    text = saves.read_text()
    assert "@n.xdut.xlna.xm1_p.nsg13_lv_nmos[vdss]" in text
    assert "@n.xdut.xmix.xcore.x6.nsg13_lv_nmos[vds]" in text
    # quad and IF source devices are not on the signal path
    assert "xmq" not in text and "xms_p" not in text and "xmix.xcore.x0." not in text
    assert max(len(line.split()) for line in text.splitlines()) < 40
    (tmp_path / "cells.spice").unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0 and not saves.exists()


def write_step_run(folder, write_raw, drop=None, low_device=None):
    """A step record on the extracted-style core in which every signal-path device keeps 100 mV.

    low_device falls to -20 mV for 12 ns from 5 ns after the step.
    """
    t = record(STEP_TIME + supply_steps.AFTER_STEP, 4e-12, STEP_TIME - 22e-9)
    (folder / "run.sp").write_text(f"* synthetic\n{PACKAGE}.param step=0 step_time=60n record=140n\n"
                                   f".param step=0.1\n")
    shutil.copy(CASES / "headroom_core.spice", folder / supply_steps.NETLIST_FILE)
    series = chain_series(t, stepped_gain(t))
    half = 0.5 * series["if"]
    vectors = {"time": t, "v(if_p)": series["cm_v"] + half, "v(if_n)": series["cm_v"] - half,
               "v(vdd)": series["vdd_v"], "v(xdut.xmix.gm_p)": series["gate_cm_v"],
               "v(xdut.xmix.gm_n)": series["gate_cm_v"], "i(vsup)": -1e-3 * series["idd_ma"], "i(vdist)": 0 * t,
               supply_steps.LOAD_P: -1e-3 * series["iq_ma"], supply_steps.LOAD_N: -1e-3 * series["iq_ma"],
               supply_steps.SOURCE_P: 0 * t, supply_steps.SOURCE_N: 0 * t}
    for _, path, instances in supply_steps.signal_devices(CORE_FINGERS):
        for instance in instances:
            vds = np.full_like(t, 0.4)
            if path.endswith(low_device or "none") and instance == instances[-1]:
                vds[(t >= STEP_TIME + 5e-9) & (t < STEP_TIME + 17e-9)] = 0.28
            vectors[f"@{instance}[vds]"] = vds
            vectors[f"@{instance}[vdss]"] = np.full_like(t, 0.3)
    if drop:
        del vectors[drop]
    types = {name: "voltage" for name in vectors if name.startswith("@")}
    write_raw(folder / supply_steps.RAW_FILE, [("Transient Analysis", vectors)], types)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_step_post_of_a_known_record(tmp_path, write_raw, capsys):
    write_step_run(tmp_path, write_raw, low_device="xmg_p")
    supply_steps.post(tmp_path)
    figures = printed(capsys)
    assert figures["gain_extreme"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_settle_ns"] == pytest.approx(4 * WINDOW * 1e9, abs=1e-4)
    assert figures["iq_before"] == pytest.approx(2.0, abs=1e-6)
    assert figures["idd_before"] == pytest.approx(14.0, abs=1e-6)
    assert figures["out_of_saturation_ns"] == pytest.approx(12.0, abs=0.01)
    rows = {row["device"]: row for row in supply_steps.read_csv(tmp_path / supply_steps.SATURATION_FILE)}
    assert float(rows["xmix.xcore.xmg_p"]["least_margin_mv"]) == pytest.approx(-20.0)
    assert float(rows["xmix.xcore.xmg_n"]["out_ns"]) == 0.0
    assert len(rows) == 12
    windows = supply_steps.read_csv(tmp_path / supply_steps.WINDOWS_FILE)
    assert float(windows[supply_steps.WINDOWS_BEFORE]["start_ns"]) == 0.0
    assert supply_steps.step_misses({"gain_settle_ns": 11.4, "cm_settle_ns": 0.0}, list(rows.values())) == [
        "saturation of xmix.xcore.xmg_p"]


@pytest.mark.parametrize("drop", ["i(vdist)", "v(vdd)", "@n.xdut.xmix.xcore.x6.nsg13_lv_nmos[vdss]"])
def test_step_post_fails_on_a_missing_vector(tmp_path, write_raw, drop):
    write_step_run(tmp_path, write_raw, drop=drop)
    with pytest.raises(ValueError, match="not found"):
        supply_steps.post(tmp_path)


def test_missing_runs_are_named(tmp_path):
    runs, failed = supply_steps.collect_steps(tmp_path)
    assert runs == {} and len(failed) == len(supply_steps.CORNERS) * len(supply_steps.STEPS)
    assert "ss_hot_bcs -100 mV" in failed
    ripples, ripple_failed = supply_steps.collect_ripple(tmp_path)
    assert ripples == {} and ripple_failed == list(supply_steps.CORNERS)


def test_corner_of_a_swept_folder():
    assert supply_steps.corner_of("ss_hot_record_140n_start_38.00n_step_-0.1") == "ss_hot"
    assert supply_steps.corner_of("ss_hot_bcs_record_140n_start_38.00n_step_0.1") == "ss_hot_bcs"
    assert supply_steps.corner_of("ff_cold") is None
    assert math.isclose(supply_steps.STEP_TIME, 60e-9)
