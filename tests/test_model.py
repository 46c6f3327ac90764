import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from rfmeas.blockfit import OddPolynomial  # noqa: E402
from rfmeas.twotone import iip3_dbm, iip3_extrapolated  # noqa: E402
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
    # 20 dB in the LNA, unity buffer, and r_conv chosen for unity gain from the gates to the IF
    g1 = 0.01
    pole = abs(1 / (1 + 1j * model.F_IF / model.IF_POLE)) ** 2
    r_conv = 2 / (g1 * pole)
    return model.model_parameters(
        OddPolynomial(10.0, lna_a3), OddPolynomial(1.0), OddPolynomial(g1), gate_max=10.0,
        r_conv=r_conv, quad=OddPolynomial(1.0, quad_b3), if_max=100.0, v_cm=0.7,
        port_max=10.0, tank_max=100.0)


def test_lo_amplitude_of_the_bench_source_into_the_model():
    # 0.4472 V per side behind 50 Ohm into 100 Ohm per side, in antiphase
    assert model.LO_AMPLITUDE == pytest.approx(0.5963, abs=1e-4)


def test_lo_amplitude_must_be_read_from_the_ports(tmp_path):
    assert model.lo_emf_side() == 0.4472
    (tmp_path / "ports.sp").write_text("* no LO source\nRlo_p lo_p 0 50\n")
    with pytest.raises(SimulationError, match="one Vlo_p"):
        model.lo_emf_side(tmp_path / "ports.sp")
    (tmp_path / "ports.sp").write_text("Vlo_p los_p 0 sin(0 {lo} 4.5g)\n")
    with pytest.raises(SimulationError, match="LO amplitude"):
        model.lo_emf_side(tmp_path / "ports.sp")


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
