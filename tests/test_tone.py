import numpy as np
import pytest

from rfmeas.tone import conversion_gain_db, gain_db, tone_phasor, window_mean

F_IF = 700e6
F_RF = 5.2e9
F_LO = 4.5e9
EMF_DIFF_PEAK = 0.02
IF_PEAK = 0.1
EXPECTED_DB = 20.0


def _record(if_peak, phase=0.7, stop=40e-9, seed=1):
    # Uneven steps of 0.5 to 4 ps, like a transient run with breakpoints
    steps = np.random.default_rng(seed).uniform(0.5e-12, 4e-12, int(stop / 1.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    value = (
        if_peak * np.cos(2 * np.pi * F_IF * time + phase)
        + 0.03 * np.cos(2 * np.pi * F_LO * time)
        + 0.01 * np.sin(2 * np.pi * F_RF * time)
        + 0.2
    )
    return time, value


def test_phasor_magnitude_and_phase():
    time, value = _record(IF_PEAK)
    start = 10e-9
    phasor = tone_phasor(time, value, F_IF, start, start + 14 / F_IF)
    assert abs(phasor) == pytest.approx(IF_PEAK, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=2e-3)


def test_conversion_gain_reads_back():
    time, value = _record(IF_PEAK)
    start = 10e-9
    gain = conversion_gain_db(time, value, F_IF, EMF_DIFF_PEAK, start, start + 14 / F_IF)
    assert gain == pytest.approx(EXPECTED_DB, abs=0.1)


def test_half_amplitude_is_caught():
    time, value = _record(IF_PEAK / 2)
    start = 10e-9
    gain = conversion_gain_db(time, value, F_IF, EMF_DIFF_PEAK, start, start + 14 / F_IF)
    assert gain == pytest.approx(EXPECTED_DB - 6.02, abs=0.1)


def test_gain_is_not_loss():
    time, value = _record(IF_PEAK)
    start = 10e-9
    output = tone_phasor(time, value, F_IF, start, start + 14 / F_IF)
    source = EMF_DIFF_PEAK / 2
    assert gain_db(output, source) == pytest.approx(EXPECTED_DB, abs=0.1)
    assert gain_db(source, output) == pytest.approx(-EXPECTED_DB, abs=0.1)


def test_window_of_partial_periods_raises():
    time, value = _record(IF_PEAK)
    start = 10e-9
    with pytest.raises(ValueError, match="whole number"):
        tone_phasor(time, value, F_IF, start, start + 14.5 / F_IF)
    with pytest.raises(ValueError, match="whole number"):
        tone_phasor(time, value, F_IF, start, start + 14.01 / F_IF)


def test_window_outside_record_raises():
    time, value = _record(IF_PEAK, stop=20e-9)
    with pytest.raises(ValueError, match="outside the record"):
        tone_phasor(time, value, F_IF, 10e-9, 10e-9 + 14 / F_IF)


def test_window_mean_of_offset_tone():
    time, value = _record(IF_PEAK)
    start = 10e-9
    assert window_mean(time, value, start, start + 14 / F_IF) == pytest.approx(0.2, abs=2e-3)
    assert window_mean(time, -value, start, start + 14 / F_IF) == pytest.approx(-0.2, abs=2e-3)


def test_window_mean_outside_record_raises():
    time, value = _record(IF_PEAK, stop=20e-9)
    with pytest.raises(ValueError, match="fewer than two points"):
        window_mean(time, value, 25e-9, 30e-9)
