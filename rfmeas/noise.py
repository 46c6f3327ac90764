"""Noise figure from ngspice noise analyses."""

from __future__ import annotations

import numpy as np

BOLTZMANN = 1.380649e-23


def noise_density_v2(plot, name: str) -> np.ndarray:
    """Noise density vector in V^2/Hz.

    ngspice writes onoise_spectrum and inoise_spectrum in V/sqrt(Hz) (type
    'voltage-density') unless sqrnoise is set, when they are V^2/Hz ('voltage^2-density').
    Convert here by the type in the raw header so no caller squares twice.
    """
    kind = plot.vector_type(name).lower()
    values = np.real(plot.vector(name))
    if kind == "voltage-density":
        return values ** 2
    if kind == "voltage^2-density":
        return values.copy()
    raise ValueError(
        f"{plot.source}: noise vector '{name}' has type '{kind}'; a voltage density is needed"
    )


def noise_figure_db(inoise_v2_per_hz, rs_ohm, t0=290.0):
    """NF of a circuit whose source resistor is noiseless; inoise is referred to the EMF."""
    density = np.asarray(inoise_v2_per_hz, dtype=float)
    if rs_ohm <= 0 or t0 <= 0:
        raise ValueError(f"source resistance {rs_ohm} and temperature {t0} must be positive")
    if np.any(density < 0):
        raise ValueError("noise density is negative; pass V^2/Hz, not a signed voltage")
    factor = 1.0 + density / (4.0 * BOLTZMANN * t0 * rs_ohm)
    return 10.0 * np.log10(factor)


def noise_figure_db_from_output(onoise_v2_per_hz, gain_from_emf, rs_ohm, t0=290.0):
    """NF from output noise; gain_from_emf is the linear voltage gain from the source EMF."""
    magnitude = np.abs(np.asarray(gain_from_emf))
    if np.any(magnitude == 0):
        raise ValueError("gain from the source EMF is zero")
    density = np.asarray(onoise_v2_per_hz, dtype=float) / magnitude ** 2
    return noise_figure_db(density, rs_ohm, t0)
