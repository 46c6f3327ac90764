import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from rfmeas import RawFileError  # noqa: E402
from rfmeas.blockfit import Cascade, OddPolynomial, conversion_resistance  # noqa: E402
from rfmeas.twotone import TwoTone, iip3_dbm, iip3_extrapolated  # noqa: E402
from trim import SimulationError  # noqa: E402


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The block model compiled from the project's source, as the build does."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the model cannot be checked")
    out = tmp_path_factory.mktemp("osdi") / "ampvane.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/ampvane.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


def folder_with_model(base, name, osdi):
    folder = base / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return folder


def parameters(quad_b3=0.0, lna_a3=0.0):
    # 20 dB in the LNA, unity buffer, and unity gain from the gates to the IF
    cascade = Cascade(OddPolynomial(10.0, lna_a3), OddPolynomial(1.0), OddPolynomial(0.01), 1.0,
                      OddPolynomial(1.0, quad_b3))
    r_conv = conversion_resistance(1.0, 0.01, model.F_IF, model.IF_POLE)
    return model.model_parameters(cascade, r_conv, gate_max=10.0, if_max=100.0, v_cm=0.7, port_max=10.0,
                                  tank_max=100.0)


def test_lo_amplitude_of_the_bench_source_into_the_model():
    # 0.4472 V per side behind 50 Ohm into 100 Ohm per side, in antiphase
    assert model.LO_AMPLITUDE == pytest.approx(0.5963, abs=1e-4)


def test_lo_amplitude_must_be_read_from_the_ports(tmp_path):
    assert model.lo_emf_side() == 0.4472
    (tmp_path / "ports.sp").write_text("* no LO source\nRlo_p lo_p 0 50\n")
    with pytest.raises(SimulationError, match="one Vlo_p"):
        model.lo_emf_side(tmp_path / "ports.sp")
    # an expression is not the nominal line, so a file with only that one has no LO source to read
    (tmp_path / "ports.sp").write_text("Vlo_p los_p 0 sin(0 {lo} 4.5g)\n")
    with pytest.raises(SimulationError, match="one Vlo_p"):
        model.lo_emf_side(tmp_path / "ports.sp")
    (tmp_path / "ports.sp").write_text("Vlo_p los_p 0 sin(0 0.44.72 4.5g)\n")
    with pytest.raises(SimulationError, match="LO amplitude"):
        model.lo_emf_side(tmp_path / "ports.sp")
    (tmp_path / "ports.sp").write_text("Vlo_p los_p 0 sin(0 0.3 4.5g)\nVlo_p los_p 0 sin(0 {0.3*g} 4.5g)\n")
    assert model.lo_emf_side(tmp_path / "ports.sp") == 0.3


def test_port_amplitude_to_available_power():
    # 0.1 V peak across a matched 100 Ohm port is 50 uW available, -13 dBm
    assert model.iip3_dbm_at_port(0.1) == pytest.approx(-13.01, abs=0.01)


def test_model_gain_follows_its_parameters(tmp_path, osdi):
    gain = model.model_gain(folder_with_model(tmp_path, "gain", osdi), parameters(), -40)
    assert gain == pytest.approx(20.0, abs=0.1)


def two_tone_iip3(folder, osdi, parameters_text, level):
    # one level, where IM3 is still 3:1 with the tones, so the intercept follows from it alone
    tones = model.model_two_tone(folder_with_model(folder, f"tone{abs(level)}", osdi), parameters_text, level)
    return iip3_dbm(tones, level)


def available_dbm(port_amplitude):
    return 10 * math.log10(port_amplitude ** 2 / 200 / 1e-3)


def test_model_iip3_from_the_quad_term(tmp_path, osdi):
    # b3 = -4/3 puts the IF intercept at 1 V, which is 0.1 V at the port after 20 dB: -13 dBm
    assert two_tone_iip3(tmp_path, osdi, parameters(quad_b3=-4 / 3), -41) == pytest.approx(-13.0, abs=0.3)


def test_model_iip3_from_the_lna_term(tmp_path, osdi):
    # a3 = -10000/3 with a1 = 10 puts the intercept at 0.063 V at the port, -17 dBm
    expected = available_dbm(math.sqrt(4 / 3 * 10 / (10000 / 3)))
    assert expected == pytest.approx(-17.0, abs=0.05)
    assert two_tone_iip3(tmp_path, osdi, parameters(lna_a3=-10000 / 3), -41) == pytest.approx(expected, abs=0.3)


def test_model_im3_slope(tmp_path, osdi):
    tones = [model.model_two_tone(folder_with_model(tmp_path, f"tone{abs(level)}", osdi),
                                  parameters(quad_b3=-4 / 3), level)
             for level in model.TWO_TONE_LEVELS]
    assert iip3_extrapolated(model.TWO_TONE_LEVELS, tones).im3_slope == pytest.approx(3.0, abs=0.1)


def test_level_line_must_be_there_once():
    with pytest.raises(SimulationError):
        model.set_line("* no level here\n", model.LEVEL_LINE, ".param pin_dbm=-40 second_tone=0 record=20n")


# transistor records

MERGED_CORE = """.subckt mixer_core g_p g_n lo_p lo_n if_p if_n tail_p tail_n vb_bleed vdd vss
XM0 if_n lo_n tail_p vss sg13_lv_nmos w=2u m=80 l=0.13u
XM3 tail_p vb_bleed vdd vdd sg13_lv_pmos w=1.5u m=80 l=0.35u
XM4 tail_n g_n vss vss sg13_lv_nmos w=2u m=80
+ l=0.13u
XM9 tail_p g_p vss vss sg13_lv_nmos w=2u m=80 l=0.13u
XM11 tail_p tail_p tail_p vss sg13_lv_nmos w=2u m=4 l=0.13u
.ends mixer_core
.subckt other g_p tail_p vss
XM9 tail_p g_p vss vss sg13_lv_nmos w=2u l=0.13u
.ends other
"""


def test_transconductor_devices_found_by_their_nets():
    assert model.transconductor_devices(MERGED_CORE) == {"p": ["xm9"], "n": ["xm4"]}
    schematic = (ROOT / "circuits/mixer_core.sp").read_text()
    assert model.transconductor_devices(schematic) == {"p": ["xmg_p"], "n": ["xmg_n"]}
    with pytest.raises(SimulationError, match="side n"):
        model.transconductor_devices(MERGED_CORE.replace("XM4 tail_n g_n", "XM4 tail_n g_p"))


def test_sweep_deck_saves_the_channel_currents(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = model.record_deck(7, 2, -36, 1, 60e-9, [model.channel_probe("xm9")])
    assert ".param pin_dbm=-36 second_tone=0 record=60n" in deck
    assert "save @n.xdut.xmix.xcore.xm9.nsg13_lv_nmos[ids]\nrun\n" in deck


# A sweep record of a known cascade whose first 50 ns run 50% high, as a settling transient would.
TANK, GATE, CURRENT, IF = 0.2, 0.1, 3.5e-3, 0.22
DEVICES = {"p": ["xm9"], "n": ["xm4"]}


def sweep_vectors():
    t = np.linspace(0, model.SWEEP_RECORD, 30001)
    settling = np.where(t < 50e-9, 1.5, 1.0)
    rf = np.cos(2 * np.pi * model.F_RF * t + 0.4) * settling
    if_wave = np.cos(2 * np.pi * model.F_IF * t - 0.9) * settling
    vectors = {
        "v(xdut.tank_p)": 0.9 + 0.5 * TANK * rf, "v(xdut.tank_n)": 0.9 - 0.5 * TANK * rf,
        "v(xdut.xmix.gm_p)": 0.6 + 0.5 * GATE * rf, "v(xdut.xmix.gm_n)": 0.6 - 0.5 * GATE * rf,
        f"i({model.channel_probe('xm9')})": 2e-3 + 0.5 * CURRENT * rf,
        f"i({model.channel_probe('xm4')})": 2e-3 - 0.5 * CURRENT * rf,
        "v(if_p)": 0.7 + 0.5 * IF * if_wave, "v(if_n)": 0.7 - 0.5 * IF * if_wave,
    }
    return t, vectors


def test_block_amplitudes_read_the_settled_window():
    t, vectors = sweep_vectors()
    amplitudes = model.block_amplitudes(t, vectors.__getitem__, DEVICES)
    assert amplitudes["tank"] == pytest.approx(TANK, rel=1e-3)
    assert amplitudes["gate"] == pytest.approx(GATE, rel=1e-3)
    assert amplitudes["current"] == pytest.approx(CURRENT, rel=1e-3)
    assert amplitudes["if"] == pytest.approx(IF, rel=1e-3)


# Two-tone IF of a memoryless cubic with its intercept at 10 dBm per tone (2.828 V EMF), in 105 ns
# records whose first 50 ns carry a spur at 740 MHz, as the transistors' settling does.
INTERCEPT_EMF = math.sqrt(8.0)
LINEAR = 3.0
CUBIC = -4 * LINEAR / (3 * INTERCEPT_EMF ** 2)


def two_tone_record(write_raw, path, pin_dbm, stop=105e-9):
    emf = math.sqrt(0.8 * 10 ** (pin_dbm / 10))
    t = np.linspace(0, stop, int(stop / 4e-12) + 1)
    drive = emf * (np.cos(2 * np.pi * 700e6 * t + 0.3) + np.cos(2 * np.pi * 720e6 * t - 1.1))
    v_if = LINEAR * drive + CUBIC * drive ** 3 + np.where(t < 50e-9, 0.01 * emf, 0) * np.cos(2 * np.pi * 740e6 * t)
    return write_raw(path, [("Transient Analysis", {"time": t, "v(if_p)": 0.7 + 0.5 * v_if,
                                                    "v(if_n)": 0.7 - 0.5 * v_if})])


def test_transistor_iip3_of_a_known_cubic(tmp_path, write_raw):
    tones = [model.two_tone_from_raw(two_tone_record(write_raw, tmp_path / f"tone{abs(level)}.raw", level))
             for level in model.CHECK_LEVELS]
    fit = model.transistor_iip3(model.CHECK_LEVELS, tones)
    assert fit.iip3_dbm == pytest.approx(10.0, abs=0.02)
    assert fit.im3_slope == pytest.approx(3.0, abs=0.01)
    # the model 0.4 dB under the transistors reads -0.4
    assert model.iip3_difference(9.6, fit.iip3_dbm) == pytest.approx(-0.4, abs=0.02)


def test_transistor_iip3_refuses_levels_out_of_order(tmp_path, write_raw):
    tones = [model.two_tone_from_raw(two_tone_record(write_raw, tmp_path / f"tone{abs(level)}.raw", level))
             for level in model.CHECK_LEVELS]
    with pytest.raises(ValueError):
        model.transistor_iip3(model.CHECK_LEVELS[::-1], tones)


def test_missing_transistor_record_fails(tmp_path, write_raw):
    with pytest.raises(RawFileError):
        model.two_tone_from_raw(tmp_path / "absent.raw")
    short = two_tone_record(write_raw, tmp_path / "short.raw", -41, stop=60e-9)
    with pytest.raises(SimulationError, match="short of"):
        model.two_tone_from_raw(short)
    with pytest.raises(SimulationError, match="1 transistor two-tone records for 2 levels"):
        model.transistor_iip3(model.CHECK_LEVELS, [TwoTone(0.1, 0.1, 1e-4, 1e-4)])
