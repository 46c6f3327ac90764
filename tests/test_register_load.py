import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import register_load  # noqa: E402
from register_load import SimulationError  # noqa: E402
from rfmeas import RawFileError  # noqa: E402
from startup_post import spice_number  # noqa: E402

VDD = 1.2
T_RF = 200e-9
T_STOP = 260e-9


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def gate_levels(t, before, after, width=4):
    """Gate waveforms that hold word `before` until 137 ns and word `after` from then on."""
    return [np.where(t < 137e-9, VDD * ((before >> bit) & 1), VDD * ((after >> bit) & 1))
            for bit in range(width)]


def stream(code, trim):
    """Bits in the order the host sends them."""
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)] + [(trim >> bit) & 1 for bit in (2, 1, 0)]


def fields(bits):
    code = int("".join(map(str, bits[:4])), 2)
    trim = int("".join(map(str, bits[4:])), 2)
    return code, trim


# chosen word

def test_bench_word_shows_order_and_field_faults():
    sent = (register_load.CODE, register_load.TRIM)
    bits = stream(*sent)
    reversed_word = fields(bits[::-1])
    trim_first = fields(bits[4:] + bits[:4])
    register_swap = (int("".join(map(str, bits[3:])), 2), int("".join(map(str, bits[:3])), 2))
    for wrong in (reversed_word, trim_first, register_swap, (8, 4)):
        assert wrong[0] != sent[0] and wrong[1] != sent[1], wrong


# received code

@pytest.mark.parametrize("code", [0, 1, 5, 7, 8, 10, 15])
def test_code_from_gate_levels(code):
    t = np.linspace(0, T_STOP, 2001)
    assert register_load.received_code(t, gate_levels(t, 8, code), VDD, T_RF) == code


def test_gate_near_threshold_reads_by_side():
    t = np.linspace(0, T_STOP, 2001)
    gates = [np.full_like(t, level) for level in (0.61, 0.59, 1.1, 0.1)]
    assert register_load.received_code(t, gates, VDD, T_RF) == 0b0101


def test_trim_from_gate_levels():
    t = np.linspace(0, T_STOP, 2001)
    assert register_load.received_code(t, gate_levels(t, 4, 6, 3), VDD, T_RF, "trim") == 6


def test_gates_are_read_bit_0_first():
    assert register_load.GATES == [f"v(xdut.xbank.gate{bit})" for bit in range(4)]
    assert register_load.TRIM_GATES == [f"v(trim{bit})" for bit in range(3)]
    t = np.linspace(0, T_STOP, 2001)
    gates = gate_levels(t, 8, 3)
    assert register_load.received_code(t, gates[::-1], VDD, T_RF) == 12


def test_gate_crossing_after_rf_start_fails():
    t = np.linspace(0, T_STOP, 2001)
    gates = gate_levels(t, 8, 5)
    gates[2] = np.where(t < 220e-9, VDD, 0.0)
    with pytest.raises(SimulationError, match="gate2 crosses"):
        register_load.received_code(t, gates, VDD, T_RF)


def test_record_ending_before_rf_start_fails():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(SimulationError, match="fewer than two points"):
        register_load.received_code(t, gate_levels(t, 8, 5), VDD, T_RF)


@pytest.mark.parametrize("sent, received, errors",
                         [(5, 5, 0), (5, 4, 1), (8, 7, 4), (0, 15, 4), (12, 9, 2), (3, 6, 2)])
def test_bit_errors(sent, received, errors):
    assert register_load.bit_errors(sent, received) == errors


@pytest.mark.parametrize("sent, received, errors", [(6, 6, 0), (6, 4, 1), (6, 3, 2), (6, 1, 3)])
def test_trim_bit_errors(sent, received, errors):
    assert register_load.bit_errors(sent, received, 3) == errors


# figures from a record

def synthetic_record(write_raw, path, gain_db, code, drop=None, trim=6):
    t = np.arange(0, T_STOP + 1e-15, 5e-12)
    amplitude = 0.5 * register_load.EMF_DIFF_PEAK * 10 ** (gain_db / 20)
    late = t >= T_RF
    phase = 2 * np.pi * register_load.F_IF * (t - T_RF) + 0.3
    v_if = np.where(late, amplitude * np.cos(phase), 0.0)
    # a louder tone before the RF starts must not reach the measure
    v_if = v_if + np.where(late, 0.0, 5 * amplitude * np.cos(2 * np.pi * register_load.F_IF * t))
    vectors = {"time": t, "v(if_p)": 0.6 + v_if / 2, "v(if_n)": 0.6 - v_if / 2}
    vectors.update(zip(register_load.GATES, gate_levels(t, 8, code)))
    vectors.update(zip(register_load.TRIM_GATES, gate_levels(t, 4, trim, 3)))
    if drop:
        del vectors[drop]
    return write_raw(path, [("Transient Analysis", vectors)])


def test_figures_from_synthetic_record(write_raw, tmp_path):
    raw = synthetic_record(write_raw, tmp_path / "register_load.raw", 21.5, 6, trim=3)
    code, trim, gain = register_load.register_figures(raw, T_RF, VDD)
    assert (code, trim) == (6, 3)
    assert gain == pytest.approx(21.5, abs=1e-3)


def test_doubled_amplitude_reads_6_db_more(write_raw, tmp_path):
    plain = synthetic_record(write_raw, tmp_path / "plain.raw", 21.5, 3)
    doubled = synthetic_record(write_raw, tmp_path / "doubled.raw", 21.5 + 20 * np.log10(2), 3)
    _, _, gain_plain = register_load.register_figures(plain, T_RF, VDD)
    _, _, gain_doubled = register_load.register_figures(doubled, T_RF, VDD)
    assert gain_doubled - gain_plain == pytest.approx(6.0206, abs=1e-3)


def test_missing_trim_gate_vector_fails(write_raw, tmp_path):
    raw = synthetic_record(write_raw, tmp_path / "register_load.raw", 21.5, 6,
                           drop=register_load.TRIM_GATES[1])
    with pytest.raises(RawFileError, match="trim1"):
        register_load.register_figures(raw, T_RF, VDD)


def test_missing_gate_vector_fails(write_raw, tmp_path):
    raw = synthetic_record(write_raw, tmp_path / "register_load.raw", 21.5, 6,
                           drop=register_load.GATES[3])
    with pytest.raises(RawFileError, match="gate3"):
        register_load.register_figures(raw, T_RF, VDD)


def test_record_shorter_than_window_fails(write_raw, tmp_path):
    raw = synthetic_record(write_raw, tmp_path / "register_load.raw", 21.5, 6)
    with pytest.raises(ValueError, match="outside the record"):
        register_load.register_figures(raw, T_RF + 5e-9, VDD)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        register_load.register_figures(tmp_path / "register_load.raw", T_RF, VDD)


# co-simulation log

@pytest.mark.parametrize("line", [
    "tank_code_register.vvp: Unable to open input file.",
    "Instance: areg   Message: Warning: mismatched XSPICE/co-simulator output counts: 3/4.",
])
def test_cosim_trouble_fails(tmp_path, line):
    log = tmp_path / "register_load.log"
    log.write_text(f"Circuit: register\n{line}\nNo. of Data Rows : 8460\n")
    with pytest.raises(SimulationError, match="co-simulation failed"):
        register_load.check_cosim(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "register_load.log"
    log.write_text("Reducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 8460\n")
    register_load.check_cosim(log)


# deck and host framing

def pwl_points(deck, name, levels):
    """(time, value) corners of a PWL source, with {vdd} and {cK*vdd} evaluated."""
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", deck,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"{name} is not a PWL source"
    words = match.group(1).replace("\n+", " ").split()
    known = dict(levels, vdd=VDD)
    values = [np.prod([known[factor] if factor in known else float(factor)
                       for factor in word.strip("{}").split("*")]) for word in words[1::2]]
    return np.array([spice_number(word) for word in words[0::2]]), np.array(values)


def rising_edges(times, values):
    return [0.5 * (times[i] + times[i + 1]) for i in range(len(times) - 1)
            if values[i] < VDD / 2 <= values[i + 1]]


@pytest.mark.parametrize("code, trim", [(1, 6), (3, 6), (8, 4), (14, 1), (5, 0)])
def test_host_shifts_code3_first_and_trim0_last(signoff_env, code, trim):
    deck = register_load.register_deck(code, trim)
    levels = {}
    for line in re.findall(r"^\.param ((?:[ct]\d=\S+ ?)+)$", deck, re.MULTILINE):
        levels.update((name, int(value)) for name, value in (pair.split("=") for pair in line.split()))
    sclk = pwl_points(deck, "Vsclk", levels)
    sdata = pwl_points(deck, "Vsdata", levels)
    le = pwl_points(deck, "Vle", levels)

    # sdata held for 2 ns either side of each rising sclk edge
    edges = rising_edges(*sclk)
    assert len(edges) == 7
    shifted = []
    for edge in edges:
        window = np.interp([edge - 2e-9, edge, edge + 2e-9], *sdata)
        assert np.ptp(window) == 0
        shifted.append(int(window[1] > VDD / 2))
    assert shifted == stream(code, trim)

    # le no sooner than half an sclk period after the last bit, and the RF after le
    latch = rising_edges(*le)
    assert len(latch) == 1
    assert latch[0] - edges[-1] >= 10e-9 - 1e-12
    assert latch[0] < register_load.rf_start(deck)


def test_pins_left_to_the_register(signoff_env):
    deck = register_load.register_deck(3, 6)
    assert not re.search(r"^V[ct][0-3]\s", deck, re.MULTILINE | re.IGNORECASE)
    for bit in range(4):
        assert re.search(rf"^Rcode{bit} code{bit}_o code{bit} ", deck, re.MULTILINE)
    for bit in range(3):
        assert re.search(rf"^Rtrim{bit} trim{bit}_o trim{bit} ", deck, re.MULTILINE)
    assert register_load.rf_start(deck) == pytest.approx(T_RF)
    assert re.search(rf"^tran 4p {(T_RF + register_load.RECORD) * 1e9:g}n ", deck, re.MULTILINE)


def test_missing_trim_source_fails(signoff_env, monkeypatch):
    build = register_load.deck_circuit

    def without_trim1(*arguments, **options):
        deck = build(*arguments, **options)
        assert len(re.findall(r"^Vt1 trim1 0 ", deck, re.MULTILINE)) == 1
        return re.sub(r"^Vt1 trim1 0 .*\n", "", deck, flags=re.MULTILINE)

    monkeypatch.setattr(register_load, "deck_circuit", without_trim1)
    with pytest.raises(SimulationError, match="three trim sources"):
        register_load.register_deck(3, 6)


@pytest.mark.parametrize("text, value",
                         [("80n", 80e-9), ("4p", 4e-12), ("1.5e-9", 1.5e-9), ("20ns", 20e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_unreadable_number_fails():
    with pytest.raises(SimulationError, match="cannot read"):
        register_load.rf_start(".param t_rf=n80\n")
