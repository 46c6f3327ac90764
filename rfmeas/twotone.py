"""Two-tone intermodulation and compression of the downconverted IF."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np

from rfmeas.tone import tone_phasor

F_LOW = 700e6
F_HIGH = 720e6
SOURCE_OHM = 100.0
# the gain at the two lowest levels must agree this well for the lowest to serve as small-signal gain
LINEAR_TOLERANCE_DB = 0.1


@dataclass(frozen=True)
class TwoTone:
    """Peak amplitudes in V of the IF tones and of the third-order products beside them."""

    fund_low: float
    fund_high: float
    im3_low: float
    im3_high: float


@dataclass(frozen=True)
class Iip3Fit:
    """IIP3 where the fitted fundamental and IM3 lines cross, on the worse side."""

    iip3_dbm: float
    im3_slope: float
    fund_slope: float
    side: str


def im3_frequencies(f_low=F_LOW, f_high=F_HIGH) -> tuple[float, float]:
    return 2 * f_low - f_high, 2 * f_high - f_low


def available_power_dbm(emf_peak, source_ohm=SOURCE_OHM) -> float:
    """Power per tone available from a source of this peak EMF."""
    if source_ohm <= 0:
        raise ValueError(f"source resistance must be positive, got {source_ohm}")
    if not emf_peak > 0:
        raise ValueError(f"source EMF must be positive, got {emf_peak}")
    return 10 * math.log10(emf_peak ** 2 / (8 * source_ohm) / 1e-3)


def emf_peak_for_dbm(power_dbm, source_ohm=SOURCE_OHM) -> float:
    """Peak EMF that makes power_dbm available, the inverse of available_power_dbm."""
    if source_ohm <= 0:
        raise ValueError(f"source resistance must be positive, got {source_ohm}")
    if not math.isfinite(power_dbm):
        raise ValueError(f"input power must be finite, got {power_dbm}")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def two_tone_amplitudes(t, v, t_start, t_stop, f_low=F_LOW, f_high=F_HIGH) -> TwoTone:
    """Tone and IM3 amplitudes of a record, each by single-bin DFT over the same window."""
    if not 0 < f_low < f_high:
        raise ValueError(f"tones must satisfy 0 < f_low < f_high, got {f_low} and {f_high}")
    im3_low, im3_high = im3_frequencies(f_low, f_high)
    if im3_low <= 0:
        raise ValueError(f"tones {f_low:g} and {f_high:g} Hz put the lower IM3 at or below 0 Hz")
    if not np.all(np.isfinite(np.asarray(v, dtype=float))):
        raise ValueError("the record holds nan or inf")

    amplitudes = [abs(tone_phasor(t, v, freq, t_start, t_stop))
                  for freq in (f_low, f_high, im3_low, im3_high)]
    if min(amplitudes[:2]) == 0:
        raise ValueError("a fundamental is zero; the record carries no two-tone signal")
    return TwoTone(*amplitudes)


def _sides_db(amplitudes: TwoTone):
    if min(amplitudes.im3_low, amplitudes.im3_high) <= 0:
        raise ValueError("an IM3 product is zero, so the IIP3 is unbounded")
    if min(amplitudes.fund_low, amplitudes.fund_high) <= 0:
        raise ValueError("a fundamental is zero")
    return {
        "lower": (20 * math.log10(amplitudes.fund_low), 20 * math.log10(amplitudes.im3_low)),
        "upper": (20 * math.log10(amplitudes.fund_high), 20 * math.log10(amplitudes.im3_high)),
    }


def iip3_sides_dbm(amplitudes: TwoTone, pin_dbm: float) -> dict[str, float]:
    """IIP3 of each side from one level: the lower tone with 2 f_low - f_high, the upper with 2 f_high - f_low."""
    if not math.isfinite(pin_dbm):
        raise ValueError(f"input power must be finite, got {pin_dbm}")
    return {side: pin_dbm + (fund - im3) / 2 for side, (fund, im3) in _sides_db(amplitudes).items()}


def iip3_dbm(amplitudes: TwoTone, pin_dbm: float) -> float:
    """IIP3 in dBm from one level, the worse side; pin_dbm is the available power per tone."""
    return min(iip3_sides_dbm(amplitudes, pin_dbm).values())


def iip3_extrapolated(pin_dbm: Sequence[float], amplitudes: Sequence[TwoTone]) -> Iip3Fit:
    """IIP3 from lines fitted to two or more levels, with the IM3 slope of the side it comes from."""
    levels = np.asarray(pin_dbm, dtype=float)
    amplitudes = list(amplitudes)
    if levels.ndim != 1 or len(levels) != len(amplitudes):
        raise ValueError(f"{levels.size} input levels for {len(amplitudes)} records")
    if len(levels) < 2:
        raise ValueError("extrapolation needs at least two input levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("an input level is nan or inf")
    if len(np.unique(levels)) != len(levels):
        raise ValueError("an input level appears twice")

    per_level = [_sides_db(each) for each in amplitudes]
    fits = {}
    for side in ("lower", "upper"):
        fund_slope, fund_offset = np.polyfit(levels, [level[side][0] for level in per_level], 1)
        im3_slope, im3_offset = np.polyfit(levels, [level[side][1] for level in per_level], 1)
        if not im3_slope > fund_slope:
            raise ValueError(
                f"{side} IM3 rises no faster than its tone ({im3_slope:.2f} against {fund_slope:.2f} dB/dB)"
            )
        crossing = (fund_offset - im3_offset) / (im3_slope - fund_slope)
        fits[side] = Iip3Fit(float(crossing), float(im3_slope), float(fund_slope), side)
    return min(fits.values(), key=lambda fit: fit.iip3_dbm)


def input_p1db_dbm(pin_dbm: Sequence[float], gain_db: Sequence[float]) -> float:
    """Lowest input level at which the gain has fallen 1 dB below the gain at the lowest level."""
    levels = np.asarray(pin_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise ValueError(f"{levels.size} input levels for {gains.size} gains")
    if len(levels) < 3:
        raise ValueError("a compression sweep needs at least three levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("the sweep holds nan or inf")
    if len(np.unique(levels)) != len(levels):
        raise ValueError("an input level appears twice")

    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if abs(gains[1] - gains[0]) > LINEAR_TOLERANCE_DB:
        raise ValueError(
            f"gain moves {gains[1] - gains[0]:+.2f} dB between the two lowest levels; "
            "start the sweep lower"
        )

    target = gains[0] - 1.0
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain never falls 1 dB; the sweep ends at {levels[-1]:g} dBm")
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
