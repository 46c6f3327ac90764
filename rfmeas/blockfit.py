"""Odd-polynomial block models fitted to single-tone compression and to static transfer sweeps."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np

# fundamental of a_n x^n driven by A cos(wt) is WEIGHT[n] a_n A^n
WEIGHT = {1: 1.0, 3: 0.75, 5: 0.625}


@dataclass(frozen=True)
class OddPolynomial:
    """y = a1 x + a3 x^3 + a5 x^5."""
    a1: float
    a3: float = 0.0
    a5: float = 0.0

    def static(self, x):
        x = np.asarray(x, dtype=float)
        return self.a1 * x + self.a3 * x ** 3 + self.a5 * x ** 5

    def fundamental(self, amplitude):
        """Output amplitude at the input's frequency for an input of this peak amplitude."""
        amplitude = np.asarray(amplitude, dtype=float)
        return (self.a1 * amplitude + WEIGHT[3] * self.a3 * amplitude ** 3
                + WEIGHT[5] * self.a5 * amplitude ** 5)

    def iip3_amplitude(self) -> float:
        """Input peak amplitude of each of two tones where the IM3 line meets the tone line."""
        if self.a3 == 0:
            return math.inf
        return math.sqrt(4.0 / 3.0 * abs(self.a1 / self.a3))


def _check(inputs, outputs, terms):
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"inputs and outputs differ in shape: {x.shape} vs {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a block amplitude is not a finite number")
    if len(x) < terms + 1:
        raise ValueError(f"{len(x)} points cannot fit {terms} terms with a residual left")
    return x, y


def _solve(columns, y):
    matrix = np.column_stack(columns)
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise ValueError("a fit column is all zero")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, y, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is singular: the amplitudes do not tell the terms apart")
    return solution / scale


def fit_compression(inputs: Sequence[float], outputs: Sequence[float], orders=(1, 3, 5)) -> OddPolynomial:
    """Odd polynomial whose fundamental passes through single-tone (input, output) peak amplitudes."""
    x, y = _check(inputs, outputs, len(orders))
    if np.any(x <= 0) or np.any(y <= 0):
        raise ValueError("single-tone amplitudes must be positive")
    # fitted as gain against amplitude, so each level weighs the same in dB
    coefficients = _solve([WEIGHT[order] * x ** (order - 1) for order in orders], y / x)
    terms = dict(zip(orders, coefficients))
    return OddPolynomial(*(float(terms.get(order, 0.0)) for order in (1, 3, 5)))


def fit_static(x: Sequence[float], y: Sequence[float], x_max: float, orders=(1, 3, 5)) -> OddPolynomial:
    """Odd polynomial fitted to the odd part of a static transfer y(x), for |x| up to x_max.

    The sweep must be symmetric about zero, so that y(x) - y(-x) can be formed point by point.
    """
    x, y = _check(x, y, len(orders))
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not np.allclose(x, -x[::-1], atol=1e-9 * max(1.0, float(np.max(np.abs(x))))):
        raise ValueError("the static sweep is not symmetric about zero")
    odd = 0.5 * (y - y[::-1])
    keep = (x > 0) & (x <= x_max * (1 + 1e-9))
    x_fit, odd_fit = _check(x[keep], odd[keep], len(orders))
    coefficients = _solve([x_fit ** order for order in orders], odd_fit)
    terms = dict(zip(orders, coefficients))
    return OddPolynomial(*(float(terms.get(order, 0.0)) for order in (1, 3, 5)))


def fit_after(front: OddPolynomial, inputs: Sequence[float], outputs: Sequence[float]) -> tuple[float, OddPolynomial]:
    """Gain and output nonlinearity of a stage that follows a known front end.

    The front end's fundamental, normalised by its own a1, gives u. The output is modelled as
    y = x + b3 x^3 + b5 x^5 on x = gain u, and (gain, b3, b5) come from one linear fit of y/u.
    """
    amplitudes, y = _check(inputs, outputs, 3)
    if np.any(amplitudes <= 0) or np.any(y <= 0):
        raise ValueError("single-tone amplitudes must be positive")
    u = front.fundamental(amplitudes) / front.a1
    if np.any(u <= 0):
        raise ValueError("the front end's fundamental turns negative inside the sweep")
    gain, c3, c5 = _solve([np.ones_like(u), WEIGHT[3] * u ** 2, WEIGHT[5] * u ** 4], y / u)
    if gain <= 0:
        raise ValueError(f"the fitted gain {gain:.4g} is not positive")
    return float(gain), OddPolynomial(1.0, float(c3 / gain ** 3), float(c5 / gain ** 5))
