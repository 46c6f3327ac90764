import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas.noise import BOLTZMANN
from rfmeas.raw import find_plot, read_raw
from rfmeas.twoport import mu_factor, rollett_k

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain_post  # noqa: E402
import trim  # noqa: E402


def run_post(script, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)],
                            capture_output=True, text=True)
    return result


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line '{line}'"
        figures[name] = float(value)
    return figures


# Chain post

# IF 100 mV differential at 700 MHz over half the 8.944 mV EMF, and over 20 mV at the gates
CHAIN_GAIN_DB = 20 * np.log10(0.1 / 4.472e-3)
MIXER_GAIN_DB = 20 * np.log10(0.1 / 0.02)


@pytest.fixture
def chain_raw(run_ngspice):
    return run_ngspice("chain_stub.cir", kit=True) / "chain.raw"


def load_currents(raw_path):
    """Current of each IF side from the ideal sources that hold the IF nodes."""
    plot = find_plot(read_raw(raw_path), "transient")
    inside = plot.scale >= chain_post.T_START
    return [float(np.mean(np.real(plot.vector(f"i(v.xdut.xmix.vq_{side})"))[inside])) for side in "pn"]


def test_chain_figures(chain_raw):
    figures = chain_post.chain_figures(chain_raw)
    assert figures["gain_db"] == pytest.approx(CHAIN_GAIN_DB, abs=0.05)
    assert figures["mixer_gain_db"] == pytest.approx(MIXER_GAIN_DB, abs=0.05)

    # The two sides differ, so one side twice or a lost half shows
    side_p, side_n = load_currents(chain_raw)
    assert side_p > 1.1 * side_n > 0
    assert figures["iq_ma"] == pytest.approx(1e3 * (side_p + side_n) / 2, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1e3 * (side_p + side_n), rel=1e-3)
    assert figures["iq_ma"] > 1.0


def test_chain_post_prints_figures(chain_raw):
    result = run_post("chain_post.py", chain_raw.parent)
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "gain_db", "mixer_gain_db", "idd_ma", "iq_ma"]
    figures = printed(result)
    assert figures["gain_db"] == pytest.approx(CHAIN_GAIN_DB, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(2 * figures["iq_ma"], abs=2e-3)


def test_chain_post_without_its_vectors_fails(chain_raw, write_raw, tmp_path):
    plot = find_plot(read_raw(chain_raw), "transient")
    vectors = {name: np.real(plot.data[name]) for name in plot.variables if "ibody" not in name}
    folder = tmp_path / "short"
    folder.mkdir()
    write_raw(folder / "chain.raw", [("Transient Analysis", vectors)])
    result = run_post("chain_post.py", folder)
    assert result.returncode != 0
    assert "ibody" in result.stderr


def test_supply_current_sign(write_raw, tmp_path):
    # 4 mA from the supply, 1.7 and 1.3 mA into the quad through the load resistors
    time = np.linspace(0, 20e-9, 5001)
    drive = 0.01 * np.sin(2 * np.pi * 5.2e9 * time)
    output = 0.05 * np.sin(2 * np.pi * 700e6 * time)
    path = write_raw(tmp_path / "chain.raw", [("Transient Analysis", {
        "time": time,
        "v(if_p)": 0.6 + output, "v(if_n)": 0.6 - output,
        "v(xdut.xmix.gm_p)": 0.5 + drive, "v(xdut.xmix.gm_n)": 0.5 - drive,
        "i(vsup)": np.full_like(time, -4e-3),
        "i(@n.xdut.xload.xrl_p.nr1[ibody])": np.full_like(time, -1.7e-3),
        "i(@n.xdut.xload.xrl_n.nr1[ibody])": np.full_like(time, -1.3e-3),
    })])
    figures = chain_post.chain_figures(path)
    assert figures["idd_ma"] == pytest.approx(4.0, abs=1e-9)
    assert figures["iq_ma"] == pytest.approx(1.5, abs=1e-9)
    assert figures["mixer_gain_db"] == pytest.approx(20 * np.log10(5), abs=0.02)


# Stability post

FREQS = np.array([2e9, 5e9])
FET = np.array([[0.894 * np.exp(-1.0577j), 0.020 * np.exp(1.0891j)],
                [3.122 * np.exp(2.1572j), 0.781 * np.exp(-0.4817j)]])
COUPLING = np.array([[0.02, 0.0], [0.3 * np.exp(-1.0472j), 0.01]])


def half(scale):
    two_port = FET.copy()
    two_port[1, 0] *= scale
    return two_port


def deck_four_port(two_port):
    """4-port in the deck's port order rf_p, rf_n, tank_p, tank_n; the coupling links each side's input to the other's output."""
    s4 = np.zeros((4, 4), dtype=complex)
    for positive, negative in ((0, 1), (1, 0)):
        ports = (positive, positive + 2)
        others = (negative, negative + 2)
        for row in range(2):
            for column in range(2):
                s4[ports[row], ports[column]] = two_port[row, column]
                s4[ports[row], others[column]] = COUPLING[row, column]
    return s4


def write_stability_set(write_raw, folder, scales):
    for code, per_freq in scales.items():
        vectors = {"frequency": FREQS.astype(complex)}
        s4 = np.array([deck_four_port(half(scale)) for scale in per_freq])
        for i in range(4):
            for j in range(4):
                vectors[f"s_{i + 1}_{j + 1}"] = s4[:, i, j]
        write_raw(folder / f"sp_code{code}.raw", [("SP Analysis", vectors)])


def expected_least(scales, factor, combine):
    values = {(code, freq): factor((half(scale) + combine * COUPLING)[np.newaxis])[0]
              for code, per_freq in scales.items() for freq, scale in zip(FREQS, per_freq)}
    (code, freq), value = min(values.items(), key=lambda item: item[1])
    return value, code, freq


@pytest.mark.parametrize("scales", [
    {0: (0.5, 0.8), 8: (0.9, 1.2), 15: (0.7, 0.6)},
    {0: (0.7, 0.6), 8: (1.2, 0.9), 15: (0.5, 0.8)},
])
def test_stability_post_least_factors(write_raw, tmp_path, scales):
    write_stability_set(write_raw, tmp_path, scales)
    figures = printed(run_post("stability_post.py", tmp_path))

    k, code, freq = expected_least(scales, rollett_k, -1)
    assert figures["k_min"] == pytest.approx(k, abs=2e-4)
    assert (figures["k_min_code"], figures["k_min_freq_ghz"]) == (code, freq / 1e9)
    mu, code, freq = expected_least(scales, mu_factor, +1)
    assert figures["mu_cm_min"] == pytest.approx(mu, abs=2e-4)
    assert (figures["mu_cm_min_code"], figures["mu_cm_min_freq_ghz"]) == (code, freq / 1e9)
    assert abs(k - mu) > 0.05


def test_stability_post_reports_missing_vector(write_raw, tmp_path):
    scales = {0: (0.5, 0.8), 8: (0.9, 1.2), 15: (0.7, 0.6)}
    write_stability_set(write_raw, tmp_path, scales)
    plot = find_plot(read_raw(tmp_path / "sp_code8.raw"), "SP")
    vectors = {name: plot.data[name] for name in plot.variables if name != "s_3_1"}
    write_raw(tmp_path / "sp_code8.raw", [("SP Analysis", vectors)])
    result = run_post("stability_post.py", tmp_path)
    assert result.returncode != 0
    assert "stability_post" in result.stderr and "s_3_1" in result.stderr


# Noise post

NOISE_FREQS = np.array([5.15e9, 5.2e9, 5.25e9, 5.3e9, 5.35e9])


@pytest.mark.parametrize("figures_db, at_center, least", [
    ([3.0, 2.5, 2.8, 3.2, 3.5], 2.5, 2.5),
    ([3.5, 3.2, 2.8, 2.4, 3.0], 3.2, 2.4),
])
def test_noise_post_figures(write_raw, tmp_path, figures_db, at_center, least):
    inoise = np.sqrt((10 ** (np.array(figures_db) / 10) - 1) * 4 * BOLTZMANN * 290 * 100)
    gain = np.array([2.0, 2.5, 3.0, 2.5, 2.0])
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", {
        "frequency": NOISE_FREQS, "inoise_spectrum": inoise, "onoise_spectrum": inoise * gain})],
        types={"inoise_spectrum": "voltage-density", "onoise_spectrum": "voltage-density"})
    write_raw(tmp_path / "noise_ac.raw", [("AC Analysis", {
        "frequency": NOISE_FREQS + 0j, "v(xdut.tank_p)": gain / 2 + 0j, "v(xdut.tank_n)": -gain / 2 + 0j})])

    figures = printed(run_post("noise_post.py", tmp_path))
    assert figures == pytest.approx({"nf_db": at_center, "nf_min_db": least}, abs=2e-3)


def test_noise_post_refuses_gain_mismatch(write_raw, tmp_path):
    inoise = np.full(5, 1e-9)
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", {
        "frequency": NOISE_FREQS, "inoise_spectrum": inoise, "onoise_spectrum": 2 * inoise})],
        types={"inoise_spectrum": "voltage-density", "onoise_spectrum": "voltage-density"})
    write_raw(tmp_path / "noise_ac.raw", [("AC Analysis", {
        "frequency": NOISE_FREQS + 0j, "v(xdut.tank_p)": np.full(5, 4.0 + 0j), "v(xdut.tank_n)": np.zeros(5, complex)})])
    result = run_post("noise_post.py", tmp_path)
    assert result.returncode != 0 and "gain from the EMF differs by 50.00%" in result.stderr


# find_plot

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_find_plot_takes_the_last_match(write_raw, tmp_path, first, second):
    path = write_raw(tmp_path / "two_ac.raw", [
        ("AC Analysis", {"frequency": np.array([1e6]), "v(out)": np.array([first])}),
        ("Transient Analysis", {"time": np.array([0.0]), "v(out)": np.array([3.0])}),
        ("AC Analysis", {"frequency": np.array([1e6]), "v(out)": np.array([second])}),
    ])
    plots = read_raw(path)
    assert find_plot(plots, "ac") is plots[2]
    assert find_plot(plots, "AC Analysis").vector("v(out)")[0] == second


# Trim bench

def test_trim_gain_is_over_half_the_emf(write_raw, tmp_path):
    # Gate difference of 0.5 V times the wanted gain, antiphase about the phase of each code
    wanted = {code: 12.0 + 0.7 * code - 0.05 * code ** 2 for code in trim.CODES}
    plots = []
    for code, gain in wanted.items():
        gate = 0.5 * 10 ** (gain / 20) * np.exp(1j * 0.3 * code)
        plots.append(("AC Analysis", {"frequency": np.array([5.2e9 + 0j]),
                                      trim.GATE_P: np.array([gate / 2]),
                                      trim.GATE_N: np.array([-gate / 2])}))
    gains = trim.ac_gains_from_raw(write_raw(tmp_path / "trim_ac.raw", plots))
    assert gains == pytest.approx(wanted, abs=1e-9)
