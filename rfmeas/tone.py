"""Single-tone phasors and gains from transient waveforms."""

from __future__ import annotations

import numpy as np

PERIOD_TOLERANCE = 1e-3


def tone_phasor(t, v, freq, t_start, t_stop, points_per_period=64) -> complex:
    """Complex peak phasor X of the tone at freq, so that v ~ Re(X exp(j 2 pi freq t)).

    The phase is referred to t = 0, not to t_start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise ValueError("tone_phasor needs a real transient waveform")
    v = v.astype(float)

    # Record and window checks
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} vs {v.shape}")
    if len(t) < 2:
        raise ValueError("transient record has fewer than two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not in ascending order")
    if freq <= 0:
        raise ValueError(f"tone frequency must be positive, got {freq}")
    if not t_stop > t_start:
        raise ValueError(f"window stop {t_stop} is not after start {t_start}")

    period = 1.0 / freq
    slack = 1e-9 * period
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s lies outside the record "
            f"{t[0]:.6g}..{t[-1]:.6g} s"
        )

    periods = (t_stop - t_start) * freq
    n_periods = round(periods)
    if n_periods < 1 or abs(periods - n_periods) > PERIOD_TOLERANCE:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s holds {periods:.6f} periods of "
            f"{freq:.6g} Hz; it must hold a whole number"
        )

    # Uniform resampling and single-bin DFT
    n = n_periods * int(points_per_period)
    grid = t_start + (t_stop - t_start) * np.arange(n) / n
    uniform = np.interp(grid, t, v)
    return complex(2.0 / n * np.sum(uniform * np.exp(-2j * np.pi * freq * grid)))


def window_mean(t, value, t_start, t_stop) -> float:
    """Time average of value from t_start to t_stop, by the trapezoid rule on the record's own points."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 2:
        raise ValueError(f"the record holds fewer than two points from {t_start:.4g} to {t_stop:.4g} s")
    return float(np.trapezoid(value[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def gain_db(out_phasor, in_phasor) -> float:
    out_magnitude = abs(out_phasor)
    in_magnitude = abs(in_phasor)
    if in_magnitude == 0:
        raise ValueError("input phasor is zero")
    if out_magnitude == 0:
        return float("-inf")
    return float(20.0 * np.log10(out_magnitude / in_magnitude))


def conversion_gain_db(t, v_if_diff, f_if, emf_diff_peak, t_start, t_stop) -> float:
    """IF output over half the source EMF, the voltage a matched input would see."""
    if_phasor = tone_phasor(t, v_if_diff, f_if, t_start, t_stop)
    return gain_db(if_phasor, 0.5 * emf_diff_peak)
