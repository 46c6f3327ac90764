import re
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas.loopgain import (current_return_ratio, loop_gain, phase_margin, tian_loop_gain,
                             voltage_return_ratio)
from rfmeas.raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import if_loop  # noqa: E402
from trim import SimulationError  # noqa: E402


def poles(freq, gain, *pole_hz):
    loop = np.full(len(freq), gain, dtype=complex)
    for pole in pole_hz:
        loop /= 1 + 1j * freq / pole
    return loop


def unity_by_bisection(magnitude, low, high):
    """Frequency where a falling magnitude(f) passes 1, bisected in log f."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


# Synthetic loops

def test_two_pole_margin_matches_the_closed_form():
    gain, first, second = 1000.0, 10e3, 20e6
    freq = np.logspace(3, 10, 351)
    margins = phase_margin(freq, poles(freq, gain, first, second))

    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    unity = np.sqrt((-b + np.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))

    assert margin == pytest.approx(65.59, abs=0.01)
    assert margins.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert margins.unity_gain_hz == pytest.approx(unity, rel=2e-3)
    assert margins.low_frequency_gain_db == pytest.approx(20 * np.log10(abs(poles(freq[:1], gain, first, second)[0])))
    assert margins.gain_margin_db is None


def test_three_equal_poles_give_the_gain_margin():
    # phase -180 where f = sqrt(3) fp, |T| = gain/8 there
    gain, pole = 4.0, 1e6
    freq = np.logspace(3, 9, 601)
    margins = phase_margin(freq, poles(freq, gain, pole, pole, pole))

    unity = pole * np.sqrt(gain ** (2 / 3) - 1)
    assert margins.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(unity / pole)), abs=0.05)
    assert margins.gain_margin_db == pytest.approx(20 * np.log10(8 / gain), abs=0.02)


def test_phase_unwraps_from_the_lowest_frequency():
    # four poles take the phase past -180 before unity gain, so the margin goes negative
    gain, pole = 100.0, 1e6
    freq = np.logspace(3, 9, 601)
    margins = phase_margin(freq, poles(freq, gain, pole, pole, pole, pole))

    unity = pole * np.sqrt(gain ** 0.5 - 1)
    assert margins.phase_margin_deg == pytest.approx(180 - 4 * np.degrees(np.arctan(unity / pole)), abs=0.05)
    assert margins.phase_margin_deg < -50
    assert margins.gain_margin_db < 0


def test_first_fall_through_one_is_taken():
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    loop = np.array([10, 0.1, 10, 0.01]) * np.exp(-1j * np.radians([10, 60, 90, 120]))
    margins = phase_margin(freq, loop)
    assert margins.unity_gain_hz == pytest.approx(np.sqrt(1e3 * 1e4), rel=1e-9)
    assert margins.phase_margin_deg == pytest.approx(180 - 35, abs=1e-9)

    reversed_order = np.array([10, 0.01, 10, 0.1]) * np.exp(-1j * np.radians([10, 60, 90, 120]))
    assert phase_margin(freq, reversed_order).unity_gain_hz == pytest.approx(1e3 * 10 ** (1 / 3), rel=1e-9)


def test_tian_formula_on_ideal_breaks():
    # a stiff driver into an open input leaves Ti unbounded and Tv = T, and the reverse break swaps them
    loop = np.array([50.0, 3 - 4j, 0.2j])
    unbounded = np.full(3, 1e12)
    np.testing.assert_allclose(tian_loop_gain(loop, unbounded), loop, rtol=1e-9)
    np.testing.assert_allclose(tian_loop_gain(unbounded, loop), loop, rtol=1e-9)


@pytest.mark.parametrize("loop, message", [
    (np.array([0.9, 0.5, 0.1]), "not above 1"),
    (np.array([20, 10, 5.0]), "stays above 1"),
    (np.array([-20, -10, -0.5]), "positive feedback"),
    (np.array([-20j * np.exp(-0.9j), 1, 0.5]), "positive feedback"),
])
def test_unjudgeable_loops_raise(loop, message):
    with pytest.raises(ValueError, match=message):
        phase_margin(np.array([1e5, 1e6, 1e7]), loop)


@pytest.mark.parametrize("freq, loop", [
    ([], []),
    ([1e5, 1e6], [10, 0.1, 0.01]),
    ([1e5, 1e6, 1e7], [10, np.nan, 0.01]),
    ([1e5, np.inf, 1e7], [10, 1, 0.01]),
    ([1e6, 1e5, 1e7], [10, 1, 0.01]),
])
def test_bad_vectors_raise(freq, loop):
    with pytest.raises(ValueError):
        phase_margin(np.array(freq, dtype=float), np.array(loop, dtype=complex))


def test_bad_probe_vectors_raise():
    with pytest.raises(ValueError, match="unequal"):
        loop_gain(np.ones(3), np.ones(2), np.ones(3))
    with pytest.raises(ValueError, match="non-finite"):
        loop_gain(np.ones(3), np.ones(3), np.array([0.5, np.nan, 0.5]))
    with pytest.raises(ValueError, match="empty"):
        loop_gain([], [], [])


# Controlled-source loop in ngspice

def case_parameters():
    line = re.search(r"^\.param (.*)$", (CASES / "tian_loop.cir").read_text(), re.MULTILINE).group(1)
    suffix = {"m": 1e-3, "k": 1e3, "p": 1e-12, "f": 1e-15}
    values = {}
    for name, value in (item.split("=") for item in line.split()):
        values[name] = float(value[:-1]) * suffix[value[-1]] if value[-1] in suffix else float(value)
    return values


def analytic_loop(freq, p):
    """Return ratio of the amplifier: its gain times the divider of ro into the two loads in parallel."""
    s = 2j * np.pi * np.asarray(freq)
    amplifier = p["gm"] * p["r1"] * p["k"] / ((1 + s * p["r1"] * p["c1"]) * (1 + s * p["r2"] * p["c2"]))
    load = 1 / (1 / p["rf"] + s * (p["cf"] + p["cr"]))
    return amplifier * load / (p["ro"] + load)


@pytest.fixture
def loop_case(run_ngspice):
    folder = run_ngspice("tian_loop.cir")
    return folder / "tian_loop.raw"


def test_tian_probe_rebuilds_the_loop(loop_case):
    parameters = case_parameters()
    freq, loop = if_loop.loop_gain_from_raw(loop_case)
    np.testing.assert_allclose(loop, analytic_loop(freq, parameters), rtol=1e-6)

    unity = unity_by_bisection(lambda f: abs(analytic_loop(f, parameters)), 1e5, 20e9)
    margin = 180 + np.degrees(np.angle(analytic_loop(unity, parameters)))
    margins = phase_margin(freq, loop)
    assert margin == pytest.approx(58.46, abs=0.01)
    assert margins.phase_margin_deg == pytest.approx(margin, abs=0.1)
    assert margins.unity_gain_hz == pytest.approx(unity, rel=5e-3)


def test_break_is_loaded_and_each_term_counts(loop_case):
    series, shunt = read_raw(loop_case)
    freq = series.scale
    tv = voltage_return_ratio(series.vector("v(ifs_gate)"), series.vector("v(cm_out)"))
    ti = current_return_ratio(shunt.vector("i(vz)"))
    true_margin = phase_margin(freq, tian_loop_gain(tv, ti)).phase_margin_deg

    # neither half alone is the loop gain, and Ti levels off at cr/cf
    assert abs(phase_margin(freq, tv).phase_margin_deg - true_margin) > 10
    with pytest.raises(ValueError, match="stays above 1"):
        phase_margin(freq, ti)

    with pytest.raises(ValueError, match="positive feedback"):
        phase_margin(freq, tian_loop_gain(-tv, ti))
    assert abs(phase_margin(freq, tian_loop_gain(tv, -ti)).phase_margin_deg - true_margin) > 30
    assert abs(phase_margin(freq, (tv * ti - 1) / (tv + ti)).phase_margin_deg - true_margin) > 10


# Raw files of the bench

def probe_plots(freq, forward=True, current=True):
    series = {"frequency": freq, "v(cm_out)": -10 / (1 + 1j * freq / 1e6)}
    if forward:
        series["v(ifs_gate)"] = np.ones(len(freq), dtype=complex)
    shunt = {"frequency": freq}
    if current:
        shunt["i(vz)"] = np.full(len(freq), 0.5 + 0j)
    return [("AC Analysis", series), ("AC Analysis", shunt)]


SWEEP = np.logspace(5, np.log10(20e9), 107)


def test_missing_vector_fails(tmp_path, write_raw):
    raw = write_raw(tmp_path / "a.raw", probe_plots(SWEEP, forward=False))
    with pytest.raises(SimulationError, match=r"v\(ifs_gate\)"):
        if_loop.loop_gain_from_raw(raw)
    raw = write_raw(tmp_path / "b.raw", probe_plots(SWEEP, current=False))
    with pytest.raises(SimulationError, match=r"i\(vz\)"):
        if_loop.loop_gain_from_raw(raw)


def test_one_plot_or_a_short_sweep_fails(tmp_path, write_raw):
    raw = write_raw(tmp_path / "one.raw", probe_plots(SWEEP)[:1])
    with pytest.raises(SimulationError, match="1 AC plots"):
        if_loop.loop_gain_from_raw(raw)
    raw = write_raw(tmp_path / "short.raw", probe_plots(SWEEP[:60]))
    with pytest.raises(SimulationError, match="sweep runs"):
        if_loop.loop_gain_from_raw(raw)


def test_truncated_and_garbled_raw_fail(loop_case, tmp_path):
    blob = loop_case.read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        if_loop.loop_gain_from_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nPlotname: AC Analysis\nthis is not a header\n")
    with pytest.raises(RawFileError):
        if_loop.loop_gain_from_raw(tmp_path / "garbled.raw")
    with pytest.raises(RawFileError):
        if_loop.loop_gain_from_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["garbled", "error"])
def test_bench_exits_non_zero(monkeypatch, tmp_path, capsys, damage):
    def fake_run(deck_text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if damage == "error":
            raise SimulationError("ngspice failed (error)")
        (folder / if_loop.RAW).write_text("not a raw file\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(if_loop, "run_ngspice", fake_run)
    with pytest.raises(SystemExit) as stop:
        if_loop.main()
    assert stop.value.code != 0
    assert "phase_margin_deg" not in capsys.readouterr().out


# Open rx

LOAD_PORTS = ["if_p", "if_n", "cm_out", "ifs_gate", "ifs_ref", "amp_tail", "vdd", "vss"]


def small_rx(load_line):
    return f"""* test rx
.subckt rx a b vdd vss
Xother a b vdd vss other
{load_line}
R1 a vss 1k
.ends rx
"""


def test_real_rx_opens_at_the_sources_gate():
    load_ports = if_loop.subckt_ports((ROOT / "circuits/if_load.sp").read_text(), "if_load")
    assert load_ports == LOAD_PORTS
    rx_text = (ROOT / "circuits/rx.sp").read_text()
    opened = if_loop.open_rx(rx_text, load_ports)

    rx_ports = if_loop.subckt_ports(rx_text, "rx")
    assert if_loop.subckt_ports(opened, "rx_open") == rx_ports + ["vb_ifs", "cm_out"]
    load = [line.split() for line in opened.splitlines() if line.lower().endswith(" if_load")]
    assert len(load) == 1
    assert load[0][1 + load_ports.index("cm_out")] == "cm_out"
    assert load[0][1 + load_ports.index("ifs_gate")] == "vb_ifs"

    # every other line as written
    def changed(line):
        return line.lower().startswith((".subckt", ".ends")) or line.lower().endswith(" if_load")

    assert [line for line in opened.splitlines() if not changed(line)] == \
        [line for line in rx_text.splitlines() if not changed(line)]


def test_port_position_comes_from_the_port_list():
    ports = ["cm_out", "if_p", "if_n", "ifs_gate", "ifs_ref", "amp_tail", "vdd", "vss"]
    opened = if_loop.open_rx(small_rx("Xload g a b g r t vdd vss if_load"), ports)
    assert "Xload cm_out a b g r t vdd vss if_load" in opened
    assert ".subckt rx_open a b vdd vss g cm_out" in opened
    assert ".ends rx_open" in opened


def test_continued_instance_is_read_whole():
    opened = if_loop.open_rx(small_rx("Xload a b g g r\n+ t vdd vss if_load"), LOAD_PORTS)
    assert "Xload a b cm_out g r t vdd vss if_load" in opened


@pytest.mark.parametrize("rx_text, ports, message", [
    (small_rx("Xload a b g g r t vdd vss not_the_load"), LOAD_PORTS, "no if_load instance"),
    (small_rx("Xload a b g g r t vdd vss if_load"),
     ["if_p", "if_n", "amp_out", "ifs_gate", "ifs_ref", "amp_tail", "vdd", "vss"], "no cm_out port"),
    (small_rx("Xload a b g g r t vdd vss if_load"),
     ["if_p", "if_n", "cm_out", "gate", "ifs_ref", "amp_tail", "vdd", "vss"], "no ifs_gate port"),
    (small_rx("Xload a b out g r t vdd vss if_load"), LOAD_PORTS, "not close the loop on one net"),
    (small_rx("Xload a b g g r t vdd if_load"), LOAD_PORTS, "7 nodes"),
    (small_rx("Xload a b g g r t vdd vss if_load\nRx g cm_out 1k"), LOAD_PORTS, "already uses the net cm_out"),
    ("* no rx here\n.subckt other a b\n.ends other\n", LOAD_PORTS, "no complete"),
])
def test_rx_that_cannot_be_opened_fails(rx_text, ports, message):
    with pytest.raises(if_loop.CircuitError, match=message):
        if_loop.open_rx(rx_text, ports)


def test_missing_load_subckt_fails():
    with pytest.raises(if_loop.CircuitError, match="no '.subckt if_load'"):
        if_loop.subckt_ports(".subckt other a b\n.ends\n", "if_load")


def test_deck_probes_the_break(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = if_loop.bench_deck()
    lines = deck.splitlines()
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert not any(line.lower().startswith(".include") and line.endswith("rx.sp") for line in lines)
    instance = [line.split() for line in lines if line.lower().startswith("xdut")]
    assert len(instance) == 1 and instance[0][-3:] == ["ifs_gate", "cm_out", "rx_open"]
    assert "Vz ifs_gate cm_out dc 0 ac 1" in lines
    assert "Iz 0 ifs_gate dc 0 ac 0" in lines
    assert ".param c0=0 c1=0 c2=0 c3=1" in lines
    assert lines.index("alter @iz[acmag] = 1") < lines.index("write if_loop.raw i(vz)")
    assert sum(line == "ac dec 20 100k 20g" for line in lines) == 2
