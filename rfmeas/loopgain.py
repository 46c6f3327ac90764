"""Loop gain from Tian's two injections at one break, and its stability margins."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# a loop whose lowest-frequency phase lies this close to +-180 degrees feeds back positively
POSITIVE_FEEDBACK_BAND_DEG = 45.0


@dataclass
class LoopMargins:
    phase_margin_deg: float
    unity_gain_hz: float
    low_frequency_gain_db: float
    gain_margin_db: float | None


def _vectors(*vectors):
    arrays = [np.asarray(vector) for vector in vectors]
    lengths = {array.size for array in arrays}
    if min(lengths) == 0:
        raise ValueError("empty vector")
    if len(lengths) != 1:
        raise ValueError(f"vectors of unequal length ({', '.join(str(array.size) for array in arrays)})")
    for array in arrays:
        if array.ndim != 1:
            raise ValueError(f"expected one-dimensional vectors, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError("vector holds non-finite values")
    return arrays


def voltage_return_ratio(v_forward, v_return):
    """Tv of the run with the series source on, the shunt source off."""
    v_forward, v_return = _vectors(v_forward, v_return)
    if np.any(v_forward == 0):
        raise ValueError("the forward voltage is zero at some frequency")
    return -v_return / v_forward


def current_return_ratio(i_return):
    """Ti of the run with 1 A of shunt injection, the series source off.

    i_return is the current from the break node through the series source into the return side,
    so the rest of the injected ampere flows into the forward side.
    """
    (i_return,) = _vectors(i_return)
    i_forward = 1 - i_return
    if np.any(i_forward == 0):
        raise ValueError("no injected current reaches the forward side at some frequency")
    return i_return / i_forward


def tian_loop_gain(tv, ti):
    tv, ti = _vectors(tv, ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def loop_gain(v_forward, v_return, i_return):
    return tian_loop_gain(voltage_return_ratio(v_forward, v_return), current_return_ratio(i_return))


def _share(y_low, y_high, level):
    """Share of the way from one point to the next at which y reaches level."""
    if y_high == y_low:
        return 0.0
    return (level - y_low) / (y_high - y_low)


def phase_margin(freq, loop):
    """Margins of a negative-feedback loop gain swept upward from above its unity gain."""
    freq, loop = _vectors(freq, loop)
    freq = np.real(freq).astype(float)
    loop = loop.astype(complex)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_freq = np.log(freq)
    log_magnitude = np.log(np.maximum(magnitude, np.finfo(float).tiny))

    # judgeable loop
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz, not above 1")
    if abs(phase[0]) > 180 - POSITIVE_FEEDBACK_BAND_DEG:
        raise ValueError(f"the phase of T is {phase[0]:.1f} degrees at {freq[0]:.4g} Hz, "
                         "which is positive feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError(f"|T| stays above 1 up to {freq[-1]:.4g} Hz")

    # unity gain, log interpolation
    high = below[0]
    low = high - 1
    share = _share(log_magnitude[low], log_magnitude[high], 0.0)
    unity_gain_hz = float(np.exp(log_freq[low] + share * (log_freq[high] - log_freq[low])))
    phase_at_unity = phase[low] + share * (phase[high] - phase[low])

    # gain margin where the phase first reaches -180
    gain_margin_db = None
    reached = np.nonzero(phase <= -180)[0]
    if reached.size:
        high = reached[0]
        low = high - 1
        share = _share(phase[low], phase[high], -180.0)
        log_at = log_magnitude[low] + share * (log_magnitude[high] - log_magnitude[low])
        gain_margin_db = float(-20 * log_at / np.log(10))

    return LoopMargins(
        phase_margin_deg=float(180 + phase_at_unity),
        unity_gain_hz=unity_gain_hz,
        low_frequency_gain_db=float(20 * np.log10(magnitude[0])),
        gain_margin_db=gain_margin_db,
    )
