"""Two-port stability factors, single-ended and mixed-mode."""

from __future__ import annotations

import numpy as np
import skrf


def _as_two_ports(s2) -> np.ndarray:
    s2 = np.asarray(s2, dtype=complex)
    if s2.ndim == 2:
        s2 = s2[np.newaxis]
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise ValueError(f"expected (N, 2, 2) S-parameters, got shape {s2.shape}")
    return s2


def rollett_k(s2) -> np.ndarray:
    """Rollett K; infinite where the two-port is unilateral."""
    s2 = _as_two_ports(s2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * abs(s12 * s21))


def mu_factor(s2) -> np.ndarray:
    """Edwards-Sinsky mu, load side; above 1 means unconditionally stable."""
    s2 = _as_two_ports(s2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mixed_mode_stability(freqs_hz, s4, z0=50.0, order=(0, 1, 2, 3)) -> dict:
    """K and mu of the differential-mode and common-mode two-ports of a 4-port.

    order gives the single-ended port indices of (input_p, output_p, input_n, output_n).
    """
    freqs_hz = np.asarray(freqs_hz, dtype=float).ravel()
    s4 = np.asarray(s4, dtype=complex)
    if s4.ndim != 3 or s4.shape[1:] != (4, 4) or s4.shape[0] != len(freqs_hz):
        raise ValueError(
            f"expected ({len(freqs_hz)}, 4, 4) S-parameters for {len(freqs_hz)} frequencies, "
            f"got shape {s4.shape}"
        )
    if sorted(order) != [0, 1, 2, 3]:
        raise ValueError(f"port order {order} is not a permutation of 0..3")

    # se2gmm pairs single-ended ports 0 with 1 and 2 with 3, the first of each pair
    # positive, and returns mixed ports in the order d0, d1, c0, c1.
    input_p, output_p, input_n, output_n = order
    pairing = [input_p, input_n, output_p, output_n]
    network = skrf.Network(
        f=freqs_hz, s=s4[:, pairing][:, :, pairing], z0=z0, f_unit="Hz"
    )
    network.se2gmm(p=2)
    s_dd = network.s[:, 0:2, 0:2]
    s_cc = network.s[:, 2:4, 2:4]

    return {
        "freqs": freqs_hz,
        "k_dd": rollett_k(s_dd),
        "mu_dd": mu_factor(s_dd),
        "k_cc": rollett_k(s_cc),
        "mu_cc": mu_factor(s_cc),
        "s_dd": s_dd,
        "s_cc": s_cc,
    }


def sparams_from_plot(plot, nports: int) -> np.ndarray:
    """(N, n, n) S-parameters from an ngspice 'SP Analysis' plot; s_i_j is S_ij, 1-based."""
    if nports < 1:
        raise ValueError(f"port count must be positive, got {nports}")
    s = np.empty((plot.n_points, nports, nports), dtype=complex)
    for i in range(nports):
        for j in range(nports):
            s[:, i, j] = plot.vector(f"s_{i + 1}_{j + 1}")
    return s
