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

import crossings  # noqa: E402
import headroom  # noqa: E402
import twotone  # noqa: E402
from crossings import commit_of, uncommitted_paths  # noqa: E402
from rfmeas.twotone import TwoTone  # noqa: E402


def git(repository, *arguments):
    return subprocess.run(["git", *arguments], cwd=repository, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    for key in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{key}_NAME", "test")
        monkeypatch.setenv(f"GIT_{key}_EMAIL", "test@example.invalid")
    folder = tmp_path / "project"
    folder.mkdir()
    git(folder, "init", "-q")
    for path in ("circuits/if_load.sp", "benches/chain.sp", "Makefile", "layout/core.py"):
        (folder / path).parent.mkdir(exist_ok=True)
        (folder / path).write_text("first\n")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_clean_tree_gives_the_hash_alone(repository):
    assert commit_of(repository) == git(repository, "rev-parse", "--short", "HEAD")


def test_every_changed_and_untracked_file_is_named(repository):
    head = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "circuits/if_load.sp").write_text("second\n")
    (repository / "Makefile").unlink()
    (repository / "layout/core.py").write_text("staged\n")
    git(repository, "add", "layout/core.py")
    (repository / "sizing").mkdir()
    (repository / "sizing/new table.csv").write_text("1\n")
    assert uncommitted_paths(repository) == ["Makefile", "circuits/if_load.sp", "layout/core.py",
                                            "sizing/new table.csv"]
    assert commit_of(repository) == (f"{head}, with uncommitted changes in Makefile, circuits/if_load.sp, "
                                     f"layout/core.py and sizing/new table.csv")


def test_two_files_are_joined_by_and(repository):
    head = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "circuits/if_load.sp").write_text("second\n")
    (repository / "benches/chain.sp").write_text("second\n")
    assert commit_of(repository) == f"{head}, with uncommitted changes in benches/chain.sp and circuits/if_load.sp"


# scratch configurations

@pytest.mark.parametrize("bench, deck", [("twotone", "benches/twotone.sp"), ("headroom", "sweeps/headroom.sp"),
                                         ("chain_noise", "sweeps/chain_noise.sp")])
def test_scratch_config_names_the_deck_and_post_of_a_long_run(tmp_path, bench, deck):
    text = crossings.scratch_config(tmp_path / "scratch.toml", bench=bench).read_text()
    assert text.endswith(f'[[bench]]\nname = "{bench}"\ndeck = "{deck}"\npost = "python3 sweeps/{bench}.py --post"\n')
    assert (ROOT / deck).is_file() and (ROOT / "sweeps" / f"{bench}.py").is_file()


def test_scratch_config_refuses_a_bench_without_a_deck(tmp_path):
    with pytest.raises(RuntimeError, match="found 0"):
        crossings.scratch_config(tmp_path / "scratch.toml", bench="nothing")


def test_rename_names_both_paths(repository):
    git(repository, "mv", "benches/chain.sp", "benches/chain_new.sp")
    assert uncommitted_paths(repository) == ["benches/chain.sp", "benches/chain_new.sp"]


def test_build_folder_is_ignored(repository):
    (repository / "build/longruns").mkdir(parents=True)
    (repository / "build/longruns/run.log").write_text("log\n")
    assert commit_of(repository) == git(repository, "rev-parse", "--short", "HEAD")
    (repository / "builder.txt").write_text("not build\n")
    assert uncommitted_paths(repository) == ["builder.txt"]


def test_not_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(RuntimeError, match="failed"):
        commit_of(tmp_path)


def test_missing_git_fails(repository, monkeypatch, tmp_path):
    empty = tmp_path / "no_tools"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuntimeError, match="could not run"):
        commit_of(repository)


def test_repository_without_a_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    git(tmp_path, "init", "-q")
    (tmp_path / "circuits.sp").write_text("x\n")
    with pytest.raises(RuntimeError):
        commit_of(tmp_path)


# two-tone notes

def two_tone_records(iip3_dbm, gain_db=20.0):
    """IM3 rising 3:1 to cross the tones' 1:1 line at iip3_dbm."""
    records = {}
    for level in twotone.TWO_TONE_LEVELS:
        fund = 10 ** ((level + gain_db) / 20)
        im3 = 10 ** ((3 * level + gain_db - 2 * iip3_dbm) / 20)
        records[float(level)] = dict(zip(("fund_low_v", "fund_high_v", "im3_low_v", "im3_high_v"),
                                         (fund, fund, im3, im3)))
    return records, [], ""


def compression_records(p1db_dbm):
    """Gain falling 0.5 dB/dB from 2 dB under p1db_dbm, so it is 1 dB down there."""
    records = {}
    for level in twotone.COMPRESSION_LEVELS:
        drop = 0.5 * max(0.0, level - (p1db_dbm - 2))
        records[float(level)] = {"gain_db": 20.0 - drop, "tail_min_v": 0.3, "tail_min_window_v": 0.3}
    return records, [], ""


@pytest.mark.parametrize("iip3, notes", [
    (-11.0, []),
    (-13.0, ["IIP3 under the -12 dBm target"]),
    (-15.0, ["IIP3 under the -14 dBm limit", "IIP3 under the -12 dBm target"]),
])
def test_iip3_notes_name_the_limit_and_the_target(iip3, notes):
    result = twotone.evaluate("ss_hot", 3, two_tone_records(iip3), compression_records(-22.0))
    assert result["iip3"] == pytest.approx(iip3, abs=1e-6)
    assert result["p1db"] == pytest.approx(-22.0, abs=1e-6)
    assert result["notes"] == notes


@pytest.mark.parametrize("case, p1db, notes", [
    ("tt", -22.0, ["P1dB under the -21 dBm target"]),
    ("tt", -20.0, []),
    ("ff_cold_wcs", -22.0, []),
])
def test_p1db_target_is_judged_at_tt(case, p1db, notes):
    result = twotone.evaluate(case, 8, two_tone_records(-11.0), compression_records(p1db))
    assert result["p1db"] == pytest.approx(p1db, abs=1e-6)
    assert result["notes"] == notes


def test_twotone_keeps_the_corner_crossings_of_its_cases():
    assert {"ss_hot_bcs", "ff_cold_wcs"} <= {*twotone.LOCKED, twotone.EXTRA}


# headroom

def test_every_device_of_rx_has_a_headroom_role():
    devices = headroom.mos_devices()
    headroom.check_roles(devices)
    roles = {headroom.short_name(path): headroom.role_of(path) for _, path, _ in devices}
    assert roles["xload.xms_p"] == roles["xload.xms_n"] == "IF source"
    assert roles["xload.xma1"] == "bias leg"
    assert roles["xmix.xcore.xmq3"] == "quad"
    assert roles["xbias.xmlo"] == "bias replica"
    assert {block for block, _, _ in devices} == {"LNA", "buffer", "mixer", "IF load", "bias"}
    assert headroom.target_of("IF source", tones=0) == 100
    assert headroom.target_of("IF source", tones=1) == 0


def test_unknown_or_stale_device_fails():
    devices = headroom.mos_devices()
    with pytest.raises(RuntimeError, match="xload.xmnew has no headroom role"):
        headroom.check_roles([*devices, ("IF load", "xdut.xload.xmnew", ("n.xdut.xload.xmnew.nsg13_lv_pmos",))])
    with pytest.raises(RuntimeError, match="does not hold: xbias.xmn2"):
        headroom.check_roles([device for device in devices if device[1] != "xdut.xbias.xmn2"])


# fingers of the extracted mixer core

CORE_FINGERS = {"xmq1": ["x0", "x1"], "xmq2": ["x2"], "xmq3": ["x3"], "xmq4": ["x4"],
                "xmg_p": ["x5", "x6"], "xmg_n": ["x7"], "xmb_p": ["x8"], "xmb_n": ["x9"]}


def core_case(tmp_path, drop=None, replace=None):
    """The extracted-style core of tests/cases, less the lines that start with drop, or with one change."""
    text = (CASES / "headroom_core.spice").read_text()
    if drop:
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(drop))
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_fingers_are_given_to_their_devices_in_either_order():
    fingers, dummies = headroom.core_fingers(CASES / "headroom_core.spice")
    assert fingers == CORE_FINGERS
    # vss and vdd everywhere, and drain, gate and source on tail_n
    assert dummies == 3


def test_schematic_core_maps_onto_itself(tmp_path):
    schematic = tmp_path / "cells.spice"
    shutil.copy(ROOT / "circuits" / "mixer_core.sp", schematic)
    fingers, dummies = headroom.core_fingers(schematic)
    assert fingers == {name: [name] for name in CORE_FINGERS}
    assert dummies == 0


def test_unknown_finger_fails():
    with pytest.raises(RuntimeError, match="finger x13 .*drain if_p, gate lo_p, source tail_n.* matches no device"):
        headroom.core_fingers(CASES / "headroom_core_unknown.spice")


def test_device_without_a_finger_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no finger of xmg_n"):
        headroom.core_fingers(core_case(tmp_path, drop="X7 "))


def test_finger_of_another_model_fails(tmp_path):
    netlist = core_case(tmp_path, replace=("X8 tail_p vb_bleed vdd vdd sg13_lv_pmos",
                                           "X8 tail_p vb_bleed vdd vdd sg13_lv_nmos"))
    with pytest.raises(RuntimeError, match="finger x8 \\(sg13_lv_nmos"):
        headroom.core_fingers(netlist)


def test_missing_or_garbled_core_fails(tmp_path):
    with pytest.raises(RuntimeError, match="is missing"):
        headroom.core_fingers(tmp_path / "nothing.spice")
    with pytest.raises(RuntimeError, match="no complete .subckt mixer_core"):
        headroom.core_fingers(core_case(tmp_path, drop=".ends mixer_core"))
    with pytest.raises(RuntimeError, match="not the schematic's"):
        headroom.core_fingers(core_case(tmp_path, replace=("vb_bleed vdd vss\n", "vb_bleed vss vdd\n")))
    with pytest.raises(RuntimeError, match="is no MOS device"):
        headroom.core_fingers(core_case(tmp_path, replace=("X7 tail_n g_n vss vss sg13_lv_nmos",
                                                           "X7 tail_n g_n vss rppd")))


def test_fingers_stand_for_the_core_devices():
    devices = headroom.mos_devices(CORE_FINGERS)
    headroom.check_roles(devices)
    instances = {headroom.short_name(path): found for _, path, found in devices}
    assert instances["xmix.xcore.xmq1"] == ("n.xdut.xmix.xcore.x0.nsg13_lv_nmos",
                                            "n.xdut.xmix.xcore.x1.nsg13_lv_nmos")
    assert instances["xmix.xcore.xmb_n"] == ("n.xdut.xmix.xcore.x9.nsg13_lv_pmos",)
    assert instances["xload.xms_p"] == ("n.xdut.xload.xms_p.nsg13_lv_pmos",)
    assert len(devices) == len(headroom.mos_devices())
    script = headroom.save_script(devices)
    assert '"@n.xdut.xmix.xcore.x1.nsg13_lv_nmos[vdss]"' in script
    assert "xmq1" not in script
    assert all(f"set headroom_probes{number} = (" in script for number in range(1, headroom.PROBE_LISTS + 1))


def test_save_lists_hold_every_finger_in_short_commands():
    fingers = {name: [f"x{index}" for index in range(number * 100, number * 100 + 80)]
               for number, name in enumerate(CORE_FINGERS)}
    script = headroom.save_script(headroom.mos_devices(fingers))
    names = {word.strip('"') for line in script.splitlines() for word in line.split() if word.startswith('"@')}
    assert len(names) == 2 * (8 * 80 + len(headroom.mos_devices()) - 8)
    assert "@n.xdut.xmix.xcore.x779.nsg13_lv_pmos[vdss]" in names
    # ngspice refuses a command of 1000 words or more, once the list it extends is expanded
    sizes = {}
    for line in script.splitlines():
        if line.startswith("set "):
            words = line.split()
            sizes[words[1]] = sizes.get(words[1], 0) + sum(word.startswith('"@') for word in words)
            assert len(words) < 40
    assert len(sizes) == headroom.PROBE_LISTS
    assert max(sizes.values()) + 40 < 1000
    too_many = {name: [f"x{index}" for index in range(200)] for name in CORE_FINGERS}
    with pytest.raises(RuntimeError, match="do not fit"):
        headroom.save_script(headroom.mos_devices(too_many))


def test_saves_read_the_core_of_their_own_folder(tmp_path):
    saves = tmp_path / "headroom_saves.ngs"
    command = [sys.executable, str(ROOT / "sweeps" / "headroom.py"), "--saves", str(saves)]
    shutil.copy(CASES / "headroom_core.spice", tmp_path / "cells.spice")
    subprocess.run(command, check=True)
    assert "@n.xdut.xmix.xcore.x9.nsg13_lv_pmos[vds]" in saves.read_text()
    saves.unlink()
    shutil.copy(CASES / "headroom_core_unknown.spice", tmp_path / "cells.spice")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0 and "matches no device" in result.stderr
    assert not saves.exists()


def record(stop=40e-9, step=5e-12, start=0.0):
    return np.arange(start, stop + step / 2, step)


@pytest.mark.parametrize("slope, window, beat", [(0.1e6, headroom.LO_PERIOD, 0.0),
                                                 (-0.1e6, headroom.LO_PERIOD, 0.0),
                                                 (0.1e6, headroom.BEAT_PERIOD, 0.01)])
def test_common_mode_drift_of_a_ramp(slope, window, beat):
    # 0.1 mV/ns over 5 ns is 0.5 mV; the LO ripple, the beat and the IF swing leave the mean alone
    t = record(100e-9)
    common = 0.9 + slope * t + 0.02 * np.sin(2 * np.pi * 9e9 * t) + beat * np.cos(2 * np.pi * 40e6 * t)
    swing = 0.1 * np.sin(2 * np.pi * 700e6 * t)
    drift = headroom.common_mode_drift(t, common + swing, common - swing, window)
    assert drift == pytest.approx(slope * 5e-9, abs=2e-6)


def test_common_mode_drift_needs_the_earlier_window():
    t = record(4e-9)
    with pytest.raises(ValueError, match="does not hold"):
        headroom.common_mode_drift(t, t, t, 0.5e-9)


@pytest.mark.parametrize("run", headroom.RUNS)
def test_written_record_holds_both_windows(run):
    _, stop, window, _ = headroom.RUNS[run]
    start = headroom.record_start(stop, window)
    assert start == pytest.approx(stop - window - 6e-9)
    t = record(stop, 10e-12, start)
    assert headroom.common_mode_drift(t, 0.9 + 0 * t, 0.9 + 0 * t, window) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError, match="does not hold"):
        headroom.common_mode_drift(t[t > start + 2e-9], t[t > start + 2e-9], t[t > start + 2e-9], window)


def dip(t, depth, at, width=10e-12):
    return depth * np.exp(-(((t - at) / width) ** 2))


def test_least_margin_takes_the_deepest_point_inside_the_window():
    t = record()
    devices = [("LNA", "xdut.a", ("a",)), ("LNA", "xdut.b", ("b",))]
    # a deeper dip before the window is settling and must not count
    vds = {"a": 0.5 - dip(t, 0.2, 39.9e-9) - dip(t, 0.45, 30e-9), "b": 0.5 - dip(t, 0.3, 39.85e-9)}
    vectors = {f"@{name}[vds]": value for name, value in vds.items()}
    vectors.update({f"@{name}[vdss]": np.full_like(t, 0.2) for name in vds})
    rows = headroom.least_margins(t, vectors.__getitem__, devices, headroom.LO_PERIOD)
    assert [row[1] for row in rows] == ["xdut.a", "xdut.b"]
    assert rows[0][2] == pytest.approx(100.0, abs=0.5)
    assert rows[0][5] == pytest.approx(39.9e-9, abs=5e-12)
    assert rows[1][2] == pytest.approx(0.0, abs=0.5)
    assert rows[1][3] - rows[1][4] == pytest.approx(rows[1][2])


def test_least_margin_is_the_least_over_the_fingers():
    t = record()
    # the deeper finger comes first in one device and second in the other
    devices = [("mixer", "xdut.p", ("p1", "p2")), ("mixer", "xdut.q", ("q1", "q2"))]
    depths = {"p1": (0.25, 39.9e-9), "p2": (0.1, 39.85e-9), "q1": (0.05, 39.95e-9), "q2": (0.2, 39.8e-9)}
    vectors = {f"@{name}[vds]": 0.5 - dip(t, depth, at) for name, (depth, at) in depths.items()}
    vectors.update({f"@{name}[vdss]": np.full_like(t, 0.2) for name in depths})
    rows = headroom.least_margins(t, vectors.__getitem__, devices, headroom.LO_PERIOD)
    assert rows[0][2] == pytest.approx(50.0, abs=0.5)
    assert rows[0][5] == pytest.approx(39.9e-9, abs=5e-12)
    assert rows[0][6] == "p1"
    assert rows[1][2] == pytest.approx(100.0, abs=0.5)
    assert rows[1][5] == pytest.approx(39.8e-9, abs=5e-12)
    assert rows[1][6] == "q2"
    del vectors["@p2[vdss]"]
    with pytest.raises(KeyError, match="p2"):
        headroom.least_margins(t, vectors.__getitem__, devices, headroom.LO_PERIOD)


def test_corner_of_a_swept_folder():
    assert headroom.corner_of("ss_hot_pin_dbm_-38.0_record_40n_tones_0.0") == "ss_hot"
    assert headroom.corner_of("ss_hot_bcs_pin_dbm_-38.0_record_40n_tones_0.0") == "ss_hot_bcs"
    assert headroom.corner_of("tt") == "tt"
    assert headroom.corner_of("ttx") is None


def write_headroom_run(folder, write_raw, tones=0, drift=0.0, drop=None):
    """A record on the extracted-style core in which every device keeps 150 mV except two.

    xload.xms_n keeps 20 mV, and the reversed finger x1 of xmix.xcore.xmq1 keeps 90 mV.
    """
    stop = headroom.RUNS["two tones" if tones else "no tones"][1]
    t = record(stop, 10e-12)
    (folder / "run.sp").write_text(f"* synthetic\n.param tones={tones}.0 record={stop * 1e9:g}n\n")
    shutil.copy(CASES / "headroom_core.spice", folder / headroom.NETLIST_FILE)
    vectors = {"time": t, "v(if_p)": 0.9 + drift * t, "v(if_n)": 0.9 + drift * t}
    for _, path, instances in headroom.mos_devices(CORE_FINGERS):
        for instance in instances:
            margin = {"xdut.xload.xms_n": 0.02}.get(path, 0.09 if ".x1." in instance else 0.15)
            vectors[f"@{instance}[vds]"] = np.full_like(t, 0.3 + margin)
            vectors[f"@{instance}[vdss]"] = np.full_like(t, 0.3)
    if drop:
        del vectors[drop]
    write_raw(folder / "headroom.raw", [("Transient Analysis", vectors)])


def headroom_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("tones, missed", [(0, 1), (1, 0)])
def test_headroom_post_of_a_settled_record(tmp_path, write_raw, capsys, tones, missed):
    write_headroom_run(tmp_path, write_raw, tones)
    headroom.post(tmp_path)
    figures = headroom_figures(capsys)
    assert figures["if_source_min_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["quad_min_mv"] == pytest.approx(90.0, abs=1e-6)
    assert figures["margin_min_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["missed"] == missed
    assert figures["cm_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert (figures["fingers"], figures["dummies"]) == (10, 3)
    margins = headroom.read_margins(tmp_path / headroom.MARGINS_FILE)
    assert float(margins["xdut.xload.xms_p"]["margin_mv"]) == pytest.approx(150.0)
    assert float(margins["xdut.xmix.xcore.xmq1"]["margin_mv"]) == pytest.approx(90.0)
    assert margins["xdut.xmix.xcore.xmq1"]["instance"] == "n.xdut.xmix.xcore.x1.nsg13_lv_nmos"
    assert float(margins["xdut.xmix.xcore.xmq2"]["margin_mv"]) == pytest.approx(150.0)


def test_headroom_post_fails_on_an_unsettled_record(tmp_path, write_raw, capsys):
    # 0.5 mV/ns moves the common mode 2.5 mV in 5 ns
    write_headroom_run(tmp_path, write_raw, drift=0.5e6)
    with pytest.raises(ValueError, match="not settled"):
        headroom.post(tmp_path)
    assert headroom_figures(capsys)["cm_drift_mv"] == pytest.approx(2.5, abs=1e-3)


def test_headroom_post_fails_on_a_missing_vector_or_a_short_record(tmp_path, write_raw):
    write_headroom_run(tmp_path, write_raw, drop="@n.xdut.xload.xms_p.nsg13_lv_pmos[vdss]")
    with pytest.raises(ValueError, match="not found"):
        headroom.post(tmp_path)
    write_headroom_run(tmp_path, write_raw, drop="@n.xdut.xmix.xcore.x6.nsg13_lv_nmos[vds]")
    with pytest.raises(ValueError, match="not found"):
        headroom.post(tmp_path)
    write_headroom_run(tmp_path, write_raw)
    shutil.copy(CASES / "headroom_core_unknown.spice", tmp_path / headroom.NETLIST_FILE)
    with pytest.raises(RuntimeError, match="matches no device"):
        headroom.post(tmp_path)
    write_headroom_run(tmp_path, write_raw)
    (tmp_path / "run.sp").write_text("* synthetic\n.param tones=1.0 record=40n\n")
    with pytest.raises(ValueError, match="settling"):
        headroom.post(tmp_path)


# supply sweep

def test_code_settings_hold_both_fields_bit_by_bit():
    import supply_sweep
    settings = dict((name, values[0]) for name, values in supply_sweep.code_settings(12, 6))
    assert settings == {"c0": 0, "c1": 0, "c2": 1, "c3": 1, "t0": 0, "t1": 1, "t2": 1}


def write_chain_run(out, name, gain=None):
    folder = out / "spec" / "chain" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("" if gain is None else f"gain_db = {gain}\n")


def test_swept_gains_by_value_of_their_own_case(tmp_path):
    import supply_sweep
    write_chain_run(tmp_path, "ss_27_c0_0.0_c1_0.0_c2_0.0_c3_1.0_t0_0.0_t1_0.0_t2_1.0_vdd_1.08", 20.5)
    write_chain_run(tmp_path, "ss_27_c0_0.0_c1_0.0_c2_0.0_c3_1.0_t0_0.0_t1_0.0_t2_1.0_vdd_1.32", 20.9)
    write_chain_run(tmp_path, "ss_27_bcs_c0_0.0_c1_0.0_c2_0.0_c3_1.0_t0_0.0_t1_0.0_t2_1.0_vdd_1.08", 30.0)
    write_chain_run(tmp_path, "tt_c0_0.0_c1_0.0_c2_0.0_c3_1.0_iref_nominal_45u_t0_0.0_t1_0.0_t2_1.0", 21.0)
    assert supply_sweep.swept(tmp_path, "ss_27", "vdd") == {"1.08": 20.5, "1.32": 20.9}
    assert supply_sweep.swept(tmp_path, "tt", "iref_nominal") == {"45u": 21.0}


def test_swept_run_without_a_gain_fails(tmp_path):
    import supply_sweep
    write_chain_run(tmp_path, "tt_c0_0.0_c1_0.0_c2_0.0_c3_1.0_t0_0.0_t1_0.0_t2_1.0_vdd_1.08")
    with pytest.raises(RuntimeError, match="no gain_db"):
        supply_sweep.swept(tmp_path, "tt", "vdd")
