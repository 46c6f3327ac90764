import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import merge_check  # noqa: E402


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_gain_tolerance_both_orders():
    assert merge_check.agrees("gain", 20.00, 20.04)
    assert merge_check.agrees("gain", 20.04, 20.00)
    assert not merge_check.agrees("gain", 20.00, 20.06)
    assert not merge_check.agrees("gain", 20.06, 20.00)


def test_current_tolerance_is_relative():
    assert merge_check.agrees("current", 14.00, 14.06)
    assert not merge_check.agrees("current", 14.00, 14.08)
    assert not merge_check.agrees("current", 14.08, 14.00)
    # twice the current is far apart, not within tolerance
    assert not merge_check.agrees("current", 28.0, 14.0)


def test_codes_must_be_equal():
    assert merge_check.agrees("equal", 7, 7)
    assert not merge_check.agrees("equal", 7, 11)


def test_two_tone_iip3_of_a_known_record(tmp_path):
    # tones 40 dB over the products on the lower side and 42 dB on the upper: the worse side gives
    # -38 + 40 / 2 = -18 dBm
    write_log(tmp_path, ["pin_dbm = -38", "fund_low_v = 1e-2", "fund_high_v = 1e-2",
                         "im3_low_v = 1e-4", "im3_high_v = 7.943e-5"])
    assert merge_check.two_tone_iip3(tmp_path) == pytest.approx(-18.0, abs=1e-3)


def test_two_tone_iip3_swapped_sides_give_the_same_worse_side(tmp_path):
    write_log(tmp_path, ["pin_dbm = -38", "fund_low_v = 1e-2", "fund_high_v = 1e-2",
                         "im3_low_v = 7.943e-5", "im3_high_v = 1e-4"])
    assert merge_check.two_tone_iip3(tmp_path) == pytest.approx(-18.0, abs=1e-3)


def test_two_tone_iip3_missing_product_gives_nothing(tmp_path):
    write_log(tmp_path, ["pin_dbm = -38", "fund_low_v = 1e-2", "fund_high_v = 1e-2", "im3_low_v = 1e-4"])
    assert merge_check.two_tone_iip3(tmp_path) is None


def test_two_tone_iip3_empty_folder_gives_nothing(tmp_path):
    assert merge_check.two_tone_iip3(tmp_path) is None


def test_config_needs_the_merged_line(tmp_path, monkeypatch):
    monkeypatch.setattr(merge_check, "WORK", tmp_path)
    monkeypatch.setattr(merge_check, "scratch_config", lambda path, bench=None: (path.parent.mkdir(
        parents=True, exist_ok=True), path.write_text('extracted = "elsewhere.spice"\n'), path)[2])
    with pytest.raises(RuntimeError):
        merge_check.netlist_config("per finger", "build/extracted/mixer_core.spice")


def test_config_points_at_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(merge_check, "WORK", tmp_path)
    monkeypatch.setattr(merge_check, "scratch_config", lambda path, bench=None: (path.parent.mkdir(
        parents=True, exist_ok=True), path.write_text(merge_check.MERGED_LINE + "\n"), path)[2])
    config = merge_check.netlist_config("per finger", "build/extracted/mixer_core.spice")
    assert config.read_text() == 'extracted = "build/extracted/mixer_core.spice"\n'
