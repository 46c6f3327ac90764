"""Odd-polynomial block models fitted to single-tone compression sweeps, and the cascade they make."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np

# fundamental of a_n x^n driven by A cos(wt) is WEIGHT[n] a_n A^n
WEIGHT = {1: 1.0, 3: 0.75, 5: 0.625}
# A fifth-order term is fitted only where the block's gain moves at least this much over its
# sweep, because a shallower sweep leaves it to the fit's residue and its sign wanders by corner.
FIFTH_ORDER_DEPTH_DB = 0.5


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
    if np.any(x <= 0) or np.any(y <= 0):
        raise ValueError("single-tone amplitudes must be positive")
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


def depth_db(inputs, outputs) -> float:
    """How far the gain at the largest input lies from the gain at the smallest, in dB."""
    x, y = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    gain = y / x
    return abs(20 * math.log10(gain[np.argmax(x)] / gain[np.argmin(x)]))


def fifth_order_kept(poly: OddPolynomial, amplitude: float) -> bool:
    """The fifth-order term stays below the third at this input amplitude."""
    return abs(poly.a5) * amplitude ** 2 <= abs(poly.a3)


def fit_compression(inputs: Sequence[float], outputs: Sequence[float], orders=(1, 3, 5)) -> OddPolynomial:
    """Odd polynomial whose fundamental passes through single-tone (input, output) peak amplitudes."""
    x, y = _check(inputs, outputs, len(orders))
    # fitted as gain against amplitude, so each level weighs the same in dB
    coefficients = _solve([WEIGHT[order] * x ** (order - 1) for order in orders], y / x)
    terms = dict(zip(orders, coefficients))
    return OddPolynomial(*(float(terms.get(order, 0.0)) for order in (1, 3, 5)))


def fit_resolved(inputs: Sequence[float], outputs: Sequence[float]) -> OddPolynomial:
    """Cubic fit, with a fifth-order term only where the sweep resolves it.

    The fifth-order term needs FIFTH_ORDER_DEPTH_DB of compression or expansion over the sweep,
    and must stay below the third-order term at the largest amplitude fitted.
    """
    x, y = _check(inputs, outputs, 2)
    if depth_db(x, y) >= FIFTH_ORDER_DEPTH_DB:
        full = fit_compression(x, y)
        if fifth_order_kept(full, float(np.max(x))):
            return full
    return fit_compression(x, y, orders=(1, 3))


def fit_after(front: OddPolynomial, inputs: Sequence[float], outputs: Sequence[float]) -> tuple[float, OddPolynomial]:
    """Gain and output nonlinearity of a stage that follows a known front end.

    The front end's fundamental, normalised by its own a1, gives u. The output is modelled as
    y = x + b3 x^3 + b5 x^5 on x = gain u, and (gain, b3, b5) come from one linear fit of y/u.
    The fifth-order term follows the rule of fit_resolved, on x.
    """
    amplitudes, y = _check(inputs, outputs, 2)
    u = front.fundamental(amplitudes) / front.a1
    if np.any(u <= 0):
        raise ValueError("the front end's fundamental turns negative inside the sweep")

    def solve(orders):
        if len(u) < len(orders) + 2:
            raise ValueError(f"{len(u)} points cannot fit {len(orders) + 1} terms with a residual left")
        gain, *terms = _solve([np.ones_like(u), *(WEIGHT[order] * u ** (order - 1) for order in orders)], y / u)
        if gain <= 0:
            raise ValueError(f"the fitted gain {gain:.4g} is not positive")
        scaled = {order: float(term / gain ** order) for order, term in zip(orders, terms)}
        return float(gain), OddPolynomial(1.0, scaled.get(3, 0.0), scaled.get(5, 0.0))

    if depth_db(u, y) >= FIFTH_ORDER_DEPTH_DB:
        gain, stage = solve((3, 5))
        if fifth_order_kept(stage, gain * float(np.max(u))):
            return gain, stage
    return solve((3,))


def pole_factor(f_if: float, f_pole: float) -> float:
    """Gain at f_if of two real poles at f_pole."""
    return 1.0 / (1.0 + (f_if / f_pole) ** 2)


def conversion_resistance(if_gain: float, g1: float, f_if: float, f_pole: float) -> float:
    """r_conv of the mixer model that gives if_gain of IF per volt at the gates.

    The LO's unit sine puts half of the RF current at the IF, hence the factor 2.
    """
    if not (if_gain > 0 and g1 > 0):
        raise ValueError(f"IF gain {if_gain:.4g} and g1 {g1:.4g} must both be positive")
    return 2 * if_gain / (g1 * pole_factor(f_if, f_pole))


@dataclass(frozen=True)
class Cascade:
    """Block polynomials from the port to the IF; if_gain is the IF amplitude per volt at the gates."""
    lna: OddPolynomial
    buffer: OddPolynomial
    transconductor: OddPolynomial
    if_gain: float
    quad: OddPolynomial

    def gain_ahead_of_gates(self) -> float:
        return self.lna.a1 * self.buffer.a1

    def iip3_shares(self) -> dict[str, float]:
        """Port amplitude per tone at which each block's own IM3 would meet the tones."""
        ahead = self.gain_ahead_of_gates()
        return {
            "lna": self.lna.iip3_amplitude(),
            "buffer": self.buffer.iip3_amplitude() / self.lna.a1,
            "transconductor": self.transconductor.iip3_amplitude() / ahead,
            "quad_if": self.quad.iip3_amplitude() / (ahead * self.if_gain),
        }


def fit_cascade(port, tank, gate, current, if_amplitude) -> Cascade:
    """Each block from the single-tone amplitudes at its own boundaries, the quad and IF term from the rest."""
    transconductor = fit_resolved(gate, current)
    if_gain, quad = fit_after(transconductor, gate, if_amplitude)
    return Cascade(fit_resolved(port, tank), fit_resolved(tank, gate), transconductor, if_gain, quad)
