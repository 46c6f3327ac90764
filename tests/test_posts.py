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
import startup_post  # noqa: E402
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
    inside = plot.scale >= chain_post.whole_window(chain_post.F_IF, plot.scale[-1])
    return [float(np.mean(np.real(plot.vector(f"i(v.xdut.xmix.vq_{side})"))[inside])) for side in "pn"]


def test_chain_figures(chain_raw):
    figures = chain_post.chain_figures(chain_raw)
    assert figures["gain_db"] == pytest.approx(CHAIN_GAIN_DB, abs=0.05)
    assert figures["mixer_gain_db"] == pytest.approx(MIXER_GAIN_DB, abs=0.05)

    # unequal sides, so a doubled side or a lost half shows
    side_p, side_n = load_currents(chain_raw)
    assert side_p > 1.1 * side_n > 0
    assert figures["iq_ma"] == pytest.approx(1e3 * (side_p + side_n) / 2, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1e3 * (side_p + side_n), rel=1e-3)
    assert figures["iq_ma"] > 1.0


def test_chain_post_prints_figures(chain_raw):
    result = run_post("chain_post.py", chain_raw.parent)
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "gain_db", "mixer_gain_db", "idd_ma", "iq_ma", "cm_drift_mv"]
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
    # 4 mA from the supply, 1.7 and 1.3 mA into the quad through the load resistors, 0.9 and
    # 0.5 mA through the sources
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
        "i(@n.xdut.xload.xms_p.nsg13_lv_pmos[ids])": np.full_like(time, 0.9e-3),
        "i(@n.xdut.xload.xms_n.nsg13_lv_pmos[ids])": np.full_like(time, 0.5e-3),
    })])
    figures = chain_post.chain_figures(path)
    assert figures["idd_ma"] == pytest.approx(4.0, abs=1e-9)
    assert figures["iq_ma"] == pytest.approx(2.2, abs=1e-9)
    assert figures["mixer_gain_db"] == pytest.approx(20 * np.log10(5), abs=0.02)


def settling_record(write_raw, path, stop, dip=0.085, tau=10e-9):
    """Chain record whose IF common mode recovers from a dip after the LO starts."""
    time = np.arange(0, stop + 1e-15, 4e-12)
    output = 0.05 * np.sin(2 * np.pi * 700e6 * time)
    common = 0.9 - dip * np.exp(-time / tau)
    drive = 0.01 * np.sin(2 * np.pi * 5.2e9 * time)
    flat = np.ones_like(time)
    return write_raw(path, [("Transient Analysis", {
        "time": time, "v(if_p)": common + output, "v(if_n)": common - output,
        "v(xdut.xmix.gm_p)": 0.5 + drive, "v(xdut.xmix.gm_n)": 0.5 - drive, "i(vsup)": -4e-3 * flat,
        chain_post.LOAD_P: -1e-3 * flat, chain_post.LOAD_N: -1e-3 * flat,
        chain_post.SOURCE_P: 1e-3 * flat, chain_post.SOURCE_N: 1e-3 * flat,
    })])


def test_chain_reads_the_settled_end_of_its_record(write_raw, tmp_path):
    assert (chain_post.RECORD, chain_post.T_START, chain_post.T_STOP) == pytest.approx((60e-9, 50e-9, 60e-9))
    figures = chain_post.chain_figures(settling_record(write_raw, tmp_path / "chain.raw", 60e-9))
    # the mean of the 85 mV dip's exponential over 40 to 50 ns less that over 50 to 60 ns
    def mean(start, stop):
        return 10 / (stop - start) * (np.exp(-start / 10) - np.exp(-stop / 10))
    drift = 85 * (mean(40, 50) - mean(50, 60))
    assert drift > 0.3
    assert figures["cm_drift_mv"] == pytest.approx(drift, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.1 / 4.472e-3), abs=0.01)


@pytest.mark.parametrize("stop, tau", [(20e-9, 10e-9), (30e-9, 10e-9), (60e-9, 40e-9)])
def test_unsettled_common_mode_fails(write_raw, tmp_path, stop, tau):
    raw = settling_record(write_raw, tmp_path / "chain.raw", stop, tau=tau)
    with pytest.raises(ValueError, match="not settled"):
        chain_post.chain_figures(raw)


def test_rising_common_mode_fails(write_raw, tmp_path):
    raw = settling_record(write_raw, tmp_path / "chain.raw", 60e-9, dip=-0.085, tau=40e-9)
    with pytest.raises(ValueError, match="not settled"):
        chain_post.chain_figures(raw)


def test_unsettled_chain_post_fails(write_raw, tmp_path):
    settling_record(write_raw, tmp_path / "chain.raw", 20e-9)
    result = run_post("chain_post.py", tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_record_without_a_settling_window_fails(write_raw, tmp_path):
    raw = settling_record(write_raw, tmp_path / "chain.raw", 15e-9, dip=0.0)
    with pytest.raises(ValueError, match="settling window"):
        chain_post.chain_figures(raw)


def test_chain_deck_takes_its_frequencies_from_the_ports():
    decks = (ROOT / "benches/ports.sp", ROOT / "benches/chain.sp")
    assert chain_post.deck_frequencies(*decks) == (5.2e9, 4.5e9, pytest.approx(0.7e9))


def test_chain_post_reads_the_frequencies_of_its_deck(write_raw, tmp_path):
    settling_record(write_raw, tmp_path / "chain.raw", 60e-9)
    (tmp_path / "run.sp").write_text(".param f_rf=5.2g f_lo=4.5g\n")
    assert printed(run_post("chain_post.py", tmp_path))["gain_db"] == pytest.approx(20 * np.log10(0.1 / 4.472e-3), abs=0.01)
    # a later line wins, and 5.15 GHz against 4.5 GHz reads 650 MHz, beside the record's 700 MHz tone
    (tmp_path / "run.sp").write_text(".param f_rf=5.2g f_lo=4.5g\n.param f_rf=5.15g\n")
    result = run_post("chain_post.py", tmp_path)
    assert abs(printed(result)["gain_db"] - 20 * np.log10(0.1 / 4.472e-3)) > 1.0
    (tmp_path / "run.sp").write_text(".param vdd=1.2\n")
    result = run_post("chain_post.py", tmp_path)
    assert result.returncode != 0
    assert "f_rf or f_lo" in result.stderr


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


# Start-up post

STARTUP_NETLIST = ROOT / "tests" / "cases" / "startup_netlist"
STARTUP_TAPS = {
    "xdut.xlna.xrq_p": ("lna", 1.0),
    "xdut.xlna.xrq_n": ("lna", -1.0),
    "xdut.xlna.xld_p": ("lna", -1.0),
    "xdut.xbuf.rl": ("buffer", 1.0),
    "xdut.xbuf.xmf": ("buffer", 1.0),
    "xdut.xload.xrl_p": ("load", -1.0),
    "xdut.xload.xrl_n": ("load", -1.0),
    "xdut.xload.xms_p": ("if_sources", 1.0),
    "xdut.xload.xms_n": ("if_sources", 1.0),
    "xdut.xload.xrref": ("if_loop", -1.0),
    "xdut.xload.xma3": ("if_loop", 1.0),
    "xdut.xload.xma4": ("if_loop", 1.0),
    "xdut.xload.xcc": ("if_loop", -1.0),
    "xdut.xbias.xmp0": ("bias", 1.0),
    "xdut.xcdec1": ("decoupling", 1.0),
}

STARTUP_OP = {"lna": 1.8e-3, "buffer": 0.6e-3, "bias": 0.1e-3, "load": 2.0e-3, "if_sources": 1.5e-3,
              "if_loop": 50e-6}
TRANSCONDUCTOR = 4.7e-3
IF_CM = 0.9
IREF_PIN = 0.437
RAMP_END = 1e-6
STEP_TIME = 3.2e-6
STARTUP_TIME = np.linspace(0, 5e-6, 5001)


def small_netlist(tmp_path, *edits):
    text = (STARTUP_NETLIST / "rx.sp").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "rx.sp").write_text(text)
    return tmp_path


def step_record(op, settled, final=None, peak=None):
    """Ramp to settled by the ramp's end, then from the iref step a triangle to peak 100 ns on and final after."""
    t = STARTUP_TIME
    record = np.where(t < RAMP_END, op * t / RAMP_END, settled)
    if final is not None:
        bump = np.clip(1 - np.abs(t - STEP_TIME - 100e-9) / 50e-9, 0, None) * (peak - final)
        record = np.where(t < STEP_TIME, record, final + bump)
    return record


def tap_values(taps, stage_values):
    """Each stage's current split 70/30 over its first tap and the rest, in the sign each tap reads."""
    values = {}
    for stage, current in stage_values.items():
        own = [tap for tap in taps if tap.stage == stage]
        for index, tap in enumerate(own):
            share = 1.0 if len(own) == 1 else 0.7 if index == 0 else 0.3 / (len(own) - 1)
            values[tap.vector] = current * share / tap.sign
    return values


def write_startup_run(write_raw, folder, taps, settled=None, cm_settled=IF_CM, steps=None):
    """Run folder of the start-up bench: op and transient raw files, deck and log; steps gives (final, peak) a stage."""
    settled = settled or {}
    steps = steps or {}
    stages = {tap.stage for tap in taps}
    op = {stage: STARTUP_OP.get(stage, 0.0) for stage in stages}

    # operating point
    # the quad current reaches the supply through the IF load, and the bleed beside it
    bleed = TRANSCONDUCTOR - sum(op[stage] for stage in startup_post.QUAD_STAGES)
    op_vectors = {"i(vsup)": np.array([-(sum(op.values()) + bleed)]),
                  "v(if_p)": np.array([IF_CM + 0.02]), "v(if_n)": np.array([IF_CM - 0.02]),
                  "v(iref)": np.array([IREF_PIN])}
    op_vectors.update({name: np.array([value]) for name, value in tap_values(taps, op).items()})
    write_raw(folder / "startup_op.raw", [("Operating Point", op_vectors)], types={"i(vsup)": "current"})

    # transient
    records = {stage: step_record(op[stage], settled.get(stage, op[stage]), *steps.get(stage, ()))
               for stage in stages}
    supply = sum(records.values()) + step_record(bleed, bleed)
    common_mode = step_record(IF_CM, cm_settled)
    vectors = {"time": STARTUP_TIME, "i(vsup)": -supply,
               "v(if_p)": common_mode + 0.03, "v(if_n)": common_mode - 0.03}
    vectors.update(tap_values(taps, records))
    write_raw(folder / "startup.raw", [("Transient Analysis", vectors)])

    # deck and log
    (folder / "run.sp").write_text("* start-up\n.param supply_start=0 supply_ramp=1u iref_step=0.1 iref_step_time=3.2u\n")
    (folder / "run.log").write_text("operating point at full supply\nNo. of Data Rows : 1\nsupply ramp from zero\n")
    return folder


def test_startup_stages_of_small_netlist():
    taps = startup_post.supply_taps(STARTUP_NETLIST)
    assert {tap.device: (tap.stage, tap.sign) for tap in taps} == STARTUP_TAPS


def test_startup_currents_of_small_netlist(run_ngspice, tmp_path):
    taps = startup_post.supply_taps(STARTUP_NETLIST)
    (tmp_path / "startup_saves.ngs").write_text(startup_post.save_script(taps))
    folder = run_ngspice("startup_taps.cir", kit=True)
    plot = find_plot(read_raw(folder / "startup_op.raw"), "Operating")
    currents = startup_post.stage_currents(plot, taps)

    # every current is set by an ideal sink of the small rx
    expected = {"lna": 1.8e-3, "buffer": 0.6e-3, "quad": 3.5e-3, "transconductor": 4.7e-3,
                "if_loop": 50e-6, "bias": 0.1e-3}
    assert {stage: float(currents[stage][0]) for stage in expected} == pytest.approx(expected, rel=1e-5)
    assert 0.2 < currents["if_sources"][0] / currents["quad"][0] < 0.8
    assert 0.8 < startup_post.if_common_mode(plot)[0] < 1.1


@pytest.mark.parametrize("edits, message", [
    ([("XCc ifs_gate vdd", "XMx if_p ifs_gate vdd vdd sg13_lv_pmos w=1u l=1u\nXCc ifs_gate vdd")],
     "xdut.xload.xmx is on vdd and belongs to no stage"),
    ([("XCdec1 vdd vss", "XRx vdd tank_n vss rppd w=1u l=1u\nXCdec1 vdd vss")],
     "xdut.xrx is on vdd and belongs to no stage"),
    ([("ifs_gate vdd vdd sg13_lv_pmos w=300u", "ifs_gate vss vss sg13_lv_nmos w=300u")],
     "no device of the if_sources stage"),
    ([("Xmix if_p", "Xmixer if_p")], "lacks the instance xmix"),
])
def test_startup_netlist_faults(tmp_path, edits, message):
    with pytest.raises(startup_post.BenchError, match=message):
        startup_post.supply_taps(small_netlist(tmp_path, *edits))


@pytest.mark.parametrize("sources, common_mode, lna_peak, quad_peak", [
    (0.90, 1.04, 0.30, 0.10),
    (0.96, 1.10, 0.10, 0.30),
])
def test_startup_figures(write_raw, tmp_path, sources, common_mode, lna_peak, quad_peak):
    # the load makes up what the sources lack, so the quad total is right and only the sources show
    taps = startup_post.supply_taps(STARTUP_NETLIST)
    missing = (1 - sources) * STARTUP_OP["if_sources"]
    lna_final = 1.01 * STARTUP_OP["lna"]
    load_settled = STARTUP_OP["load"] + missing
    load_final = load_settled + 0.3e-3
    steps = {"lna": (lna_final, lna_final + lna_peak * 0.01 * STARTUP_OP["lna"]),
             "load": (load_final, load_final + quad_peak * 0.3e-3)}
    settled = {"if_sources": sources * STARTUP_OP["if_sources"], "load": load_settled}
    folder = write_startup_run(write_raw, tmp_path, taps, settled, common_mode * IF_CM, steps)
    figures = startup_post.startup_figures(folder, taps)

    assert figures["if_sources_op_ma"] == pytest.approx(1.5, abs=1e-9)
    assert figures["if_sources_error_pct"] == pytest.approx((sources - 1) * 100, abs=1e-3)
    assert figures["quad_op_ma"] == pytest.approx(3.5, abs=1e-9)
    assert figures["quad_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["transconductor_op_ma"] == pytest.approx(4.7, abs=1e-9)
    assert figures["if_loop_op_ma"] == pytest.approx(0.05, abs=1e-9)
    assert figures["if_cm_op_v"] == pytest.approx(IF_CM, abs=1e-9)
    assert figures["iref_op_v"] == pytest.approx(IREF_PIN, abs=1e-9)
    assert figures["if_cm_error_pct"] == pytest.approx((common_mode - 1) * 100, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["quad_step_pct"] == pytest.approx(0.3 / 3.5 * 100, abs=1e-3)
    assert figures["lna_overshoot_pct"] == pytest.approx(lna_peak * 100, abs=1e-3)
    assert figures["quad_overshoot_pct"] == pytest.approx(quad_peak * 100, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(30, abs=1e-3)


def test_startup_post_prints_figures(write_raw, tmp_path):
    # the project's own circuits, with the IF sources settling 3% low
    taps = startup_post.supply_taps()
    steps = {"lna": (1.01 * STARTUP_OP["lna"], 1.011 * STARTUP_OP["lna"]), "load": (2.3e-3, 2.33e-3)}
    write_startup_run(write_raw, tmp_path, taps, {"if_sources": 0.97 * STARTUP_OP["if_sources"]}, steps=steps)
    result = run_post("startup_post.py", tmp_path)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[-2:] == ["error_pct", "overshoot_pct"]
    assert {"if_sources_error_pct", "if_loop_error_pct", "if_cm_error_pct"} <= set(names)
    figures = printed(result)
    assert figures["if_sources_error_pct"] == pytest.approx(-3, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(3, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(10, abs=1e-2)


def drop_vector(write_raw, path, name, flip=None):
    """Rewrite a raw file without one vector, or with the vectors in flip negated."""
    plot = read_raw(path)[0]
    vectors = {key: np.real(plot.data[key]) for key in plot.variables if key != name}
    for key in flip or ():
        vectors[key] = -vectors[key]
    write_raw(path, [(plot.name, vectors)], types={"i(vsup)": "current"} if "Operating" in plot.name else None)


@pytest.mark.parametrize("raw_name, dropped, flipped, message", [
    ("startup.raw", "i(@n.xdut.xload.xms_n.nsg13_lv_pmos[ids])", None, "xdut.xload.xms_n"),
    ("startup.raw", "v(if_n)", None, r"v\(if_n\) is missing"),
    ("startup_op.raw", "v(iref)", None, r"v\(iref\) is missing"),
    ("startup_op.raw", None, ["i(@n.xdut.xload.xms_p.nsg13_lv_pmos[ids])", "i(@n.xdut.xload.xms_n.nsg13_lv_pmos[ids])"],
     "the if_sources current at the operating point is -"),
])
def test_startup_post_refuses_bad_records(write_raw, tmp_path, raw_name, dropped, flipped, message):
    taps = startup_post.supply_taps(STARTUP_NETLIST)
    folder = write_startup_run(write_raw, tmp_path, taps, steps={"lna": (1.9e-3, 1.95e-3), "load": (2.3e-3, 2.33e-3)})
    startup_post.startup_figures(folder, taps)
    drop_vector(write_raw, folder / raw_name, dropped, flipped)
    with pytest.raises(startup_post.BenchError, match=message):
        startup_post.startup_figures(folder, taps)


@pytest.mark.parametrize("log, message", [
    ("operating point at full supply\ngmin stepping failed\nsupply ramp from zero\n", "did not converge"),
    ("supply ramp from zero\n", "did not run"),
])
def test_startup_post_refuses_failed_operating_point(write_raw, tmp_path, log, message):
    taps = startup_post.supply_taps(STARTUP_NETLIST)
    folder = write_startup_run(write_raw, tmp_path, taps, steps={"lna": (1.9e-3, 1.95e-3), "load": (2.3e-3, 2.33e-3)})
    (folder / "run.log").write_text(log)
    with pytest.raises(startup_post.BenchError, match=message):
        startup_post.startup_figures(folder, taps)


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
