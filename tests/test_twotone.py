import math

import numpy as np
import pytest

from rfmeas.twotone import (
    TwoTone,
    available_power_dbm,
    emf_peak_for_dbm,
    im3_frequencies,
    iip3_dbm,
    iip3_extrapolated,
    iip3_sides_dbm,
    input_p1db_dbm,
    two_tone_amplitudes,
)

T_START = 10e-9
T_STOP = 60e-9

# Memoryless cubic from source EMF to IF, gain 3 and IIP3 at 0.2 V EMF per tone
LINEAR = 3.0
IIP3_EMF = 0.2
CUBIC = -4 * LINEAR / (3 * IIP3_EMF ** 2)
IIP3_DBM = 10 * math.log10(IIP3_EMF ** 2 / 800 / 1e-3)


def _time(stop=T_STOP, seed=2):
    # Uneven steps of 0.5 to 4 ps, like a transient run with breakpoints
    steps = np.random.default_rng(seed).uniform(0.5e-12, 4e-12, int(stop / 1.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def _record(tones, stop=T_STOP):
    """Sum of (frequency, amplitude, phase) tones with a DC level."""
    time = _time(stop)
    value = 0.6 + sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
                      for freq, amplitude, phase in tones)
    return time, value


def _cubic_record(emf, stop=T_STOP):
    time = _time(stop)
    drive = emf * (np.cos(2 * np.pi * 700e6 * time + 0.3) + np.cos(2 * np.pi * 720e6 * time - 1.1))
    return time, LINEAR * drive + CUBIC * drive ** 3


# Units and frequencies

def test_available_power_of_chain_source():
    # 4.472 mV peak per side in antiphase from 50 Ohm per side is -40 dBm
    assert available_power_dbm(2 * 4.472e-3) == pytest.approx(-40.0, abs=0.01)
    assert available_power_dbm(2 * 4.472e-3, source_ohm=50) == pytest.approx(-36.99, abs=0.01)
    assert emf_peak_for_dbm(-40.0) == pytest.approx(8.944e-3, rel=1e-4)
    assert available_power_dbm(emf_peak_for_dbm(-17.3)) == pytest.approx(-17.3, abs=1e-12)


def test_im3_lies_beside_each_tone():
    assert im3_frequencies() == (680e6, 740e6)
    assert im3_frequencies(5.20e9 - 4.5e9, 5.22e9 - 4.5e9) == pytest.approx((680e6, 740e6))


# Amplitudes of a record

IM5 = [(660e6, 0.004, 0.2), (760e6, 0.0005, 1.0)]


def test_amplitudes_read_back():
    time, value = _record([(700e6, 0.1, 0.4), (720e6, 0.08, -2.0),
                           (680e6, 0.002, 1.3), (740e6, 0.001, 0.1), *IM5])
    levels = two_tone_amplitudes(time, value, T_START, T_STOP)
    assert levels.fund_low == pytest.approx(0.1, rel=2e-3)
    assert levels.fund_high == pytest.approx(0.08, rel=2e-3)
    # 660 and 760 MHz hold other amplitudes, so a wrong bin shows here
    assert levels.im3_low == pytest.approx(0.002, rel=1e-2)
    assert levels.im3_high == pytest.approx(0.001, rel=1e-2)


def test_iip3_of_known_record():
    time, value = _record([(700e6, 0.1, 0.4), (720e6, 0.1, -2.0),
                           (680e6, 0.001, 1.3), (740e6, 0.001, 0.1), *IM5])
    levels = two_tone_amplitudes(time, value, T_START, T_STOP)
    # 40 dB from tone to IM3, so the IIP3 is 20 dB above the input
    assert iip3_dbm(levels, -30.0) == pytest.approx(-10.0, abs=0.1)


def test_cubic_reads_back_its_iip3():
    pin = -40.0
    time, value = _cubic_record(emf_peak_for_dbm(pin))
    levels = two_tone_amplitudes(time, value, T_START, T_STOP)
    sides = iip3_sides_dbm(levels, pin)
    assert sides["lower"] == pytest.approx(IIP3_DBM, abs=0.5)
    assert sides["upper"] == pytest.approx(IIP3_DBM, abs=0.5)
    assert iip3_dbm(levels, pin) == pytest.approx(IIP3_DBM, abs=0.5)


def test_factor_of_two_moves_iip3_by_3_db():
    base = TwoTone(0.1, 0.1, 0.001, 0.001)
    assert iip3_dbm(base, -30.0) == pytest.approx(-10.0, abs=1e-9)
    assert iip3_dbm(TwoTone(0.1, 0.1, 0.002, 0.002), -30.0) == pytest.approx(-13.01, abs=0.01)
    assert iip3_dbm(TwoTone(0.2, 0.2, 0.001, 0.001), -30.0) == pytest.approx(-6.99, abs=0.01)


def test_worse_side_in_both_orders():
    lower_worse = TwoTone(0.1, 0.1, 0.004, 0.001)
    upper_worse = TwoTone(0.1, 0.1, 0.001, 0.004)
    assert iip3_sides_dbm(lower_worse, -30.0) == pytest.approx({"lower": -16.02, "upper": -10.0}, abs=0.01)
    assert iip3_dbm(lower_worse, -30.0) == pytest.approx(-16.02, abs=0.01)
    assert iip3_dbm(upper_worse, -30.0) == pytest.approx(-16.02, abs=0.01)

    # Each IM3 goes with the tone beside it
    paired = TwoTone(0.1, 0.025, 0.001, 0.001)
    assert iip3_sides_dbm(paired, -30.0) == pytest.approx({"lower": -10.0, "upper": -16.02}, abs=0.01)


# Extrapolation

def test_extrapolation_of_cubic():
    levels = [-55.0, -50.0, -45.0]
    records = [two_tone_amplitudes(*_cubic_record(emf_peak_for_dbm(pin)), T_START, T_STOP)
               for pin in levels]
    fit = iip3_extrapolated(levels, records)
    assert fit.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.5)
    assert fit.im3_slope == pytest.approx(3.0, abs=0.05)
    assert fit.fund_slope == pytest.approx(1.0, abs=0.01)


def _ideal(pin, iip3_lower, iip3_upper, gain_db=20.0):
    """Amplitudes with slopes of exactly 1 and 3 for given IIP3 on each side."""
    fund = 10 ** ((pin + gain_db) / 20)
    return TwoTone(fund, fund, fund * 10 ** ((pin - iip3_lower) / 10),
                   fund * 10 ** ((pin - iip3_upper) / 10))


def test_extrapolation_picks_worse_side_in_both_orders():
    levels = [-40.0, -30.0]
    fit = iip3_extrapolated(levels, [_ideal(pin, -12.0, -8.0) for pin in levels])
    assert (fit.iip3_dbm, fit.side) == (pytest.approx(-12.0, abs=1e-9), "lower")
    fit = iip3_extrapolated(levels, [_ideal(pin, -8.0, -12.0) for pin in levels])
    assert (fit.iip3_dbm, fit.side) == (pytest.approx(-12.0, abs=1e-9), "upper")
    assert fit.im3_slope == pytest.approx(3.0, abs=1e-9)

    reversed_fit = iip3_extrapolated(levels[::-1], [_ideal(pin, -8.0, -12.0) for pin in levels[::-1]])
    assert reversed_fit.iip3_dbm == pytest.approx(-12.0, abs=1e-9)


def test_extrapolation_reports_a_wrong_slope():
    levels = [-40.0, -30.0]
    # IM3 rising 2 dB per dB, as a second-order product or a leak would
    records = [TwoTone(1.0, 1.0, 10 ** ((2 * pin + 40) / 20), 10 ** ((2 * pin + 40) / 20)) for pin in levels]
    fit = iip3_extrapolated(levels, records)
    assert fit.im3_slope == pytest.approx(2.0, abs=1e-9)


# Compression

def _compression_sweep(levels):
    emf = np.array([emf_peak_for_dbm(pin) for pin in levels])
    gain = np.abs(LINEAR + 0.75 * CUBIC * emf ** 2)
    return 20 * np.log10(gain)


P1DB_DBM = 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * LINEAR / abs(CUBIC) / 800 / 1e-3)


def test_p1db_of_cubic():
    levels = np.arange(-50.0, -10.0, 0.5)
    gains = _compression_sweep(levels)
    assert P1DB_DBM == pytest.approx(IIP3_DBM - 9.64, abs=0.01)
    assert input_p1db_dbm(levels, gains) == pytest.approx(P1DB_DBM, abs=0.05)
    assert input_p1db_dbm(levels[::-1], gains[::-1]) == pytest.approx(P1DB_DBM, abs=0.05)


def test_p1db_takes_first_crossing_in_both_orders():
    levels = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0]
    gains = [20.0, 20.0, 18.0, 19.5, 18.5, 17.0]
    assert input_p1db_dbm(levels, gains) == pytest.approx(-32.5, abs=1e-9)
    assert input_p1db_dbm(levels[::-1], gains[::-1]) == pytest.approx(-32.5, abs=1e-9)
    later = [20.0, 20.0, 19.5, 18.0, 18.5, 17.0]
    assert input_p1db_dbm(levels, later) == pytest.approx(-28.333, abs=1e-3)


# Bad input

def test_missing_or_garbled_record_raises():
    time, value = _record([(700e6, 0.1, 0.0), (720e6, 0.1, 0.0), (680e6, 0.001, 0.0), (740e6, 0.001, 0.0)])
    with pytest.raises(ValueError, match="outside the record"):
        two_tone_amplitudes(time[time < 40e-9], value[time < 40e-9], T_START, T_STOP)
    with pytest.raises(ValueError, match="whole number"):
        two_tone_amplitudes(time, value, T_START, T_STOP - 1e-9)
    with pytest.raises(ValueError, match="differ in shape"):
        two_tone_amplitudes(time, value[:-1], T_START, T_STOP)
    garbled = value.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        two_tone_amplitudes(time, garbled, T_START, T_STOP)
    with pytest.raises(ValueError, match="no two-tone signal"):
        two_tone_amplitudes(time, np.zeros_like(time), T_START, T_STOP)


@pytest.mark.parametrize("call, message", [
    (lambda: iip3_dbm(TwoTone(0.1, 0.1, 0.0, 0.001), -30.0), "IM3 product is zero"),
    (lambda: iip3_dbm(TwoTone(0.1, 0.1, 0.001, 0.001), math.nan), "finite"),
    (lambda: iip3_extrapolated([-30.0], [TwoTone(0.1, 0.1, 0.001, 0.001)]), "at least two"),
    (lambda: iip3_extrapolated([-30.0, -20.0], [TwoTone(0.1, 0.1, 0.001, 0.001)]), "2 input levels for 1"),
    (lambda: iip3_extrapolated([-30.0, -30.0], [TwoTone(0.1, 0.1, 0.001, 0.001)] * 2), "appears twice"),
    (lambda: iip3_extrapolated([-30.0, -20.0], [TwoTone(0.1, 0.1, 0.001, 0.001)] * 2), "no faster"),
    (lambda: input_p1db_dbm([-30.0, -20.0, -10.0], [20.0, 20.0, 19.5]), "never falls"),
    (lambda: input_p1db_dbm([-30.0, -20.0, -10.0], [20.0, 19.5, 18.0]), "start the sweep lower"),
    (lambda: input_p1db_dbm([-30.0, -20.0, -10.0], [20.0, math.nan, 18.0]), "nan"),
    (lambda: input_p1db_dbm([-30.0, -20.0], [20.0, 18.0]), "at least three"),
    (lambda: input_p1db_dbm([-30.0, -20.0, -20.0], [20.0, 20.0, 18.0]), "appears twice"),
    (lambda: available_power_dbm(0.0), "positive"),
])
def test_bad_input_raises(call, message):
    with pytest.raises(ValueError, match=message):
        call()
