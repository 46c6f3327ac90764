import numpy as np
import pytest
import skrf

from rfmeas.raw import find_plot, read_raw
from rfmeas.twoport import mixed_mode_stability, mu_factor, rollett_k, sparams_from_plot


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


# GaAs FET at 4 GHz from Pozar, Microwave Engineering: K = 0.607, |delta| = 0.696
FET = np.array([[polar(0.894, -60.6), polar(0.020, 62.4)],
                [polar(3.122, 123.6), polar(0.781, -27.6)]])

STABLE_AMP = np.array([[polar(0.45, -150), polar(0.04, 30)],
                       [polar(2.5, 80), polar(0.35, -40)]])


def nearest_unstable_load(s2):
    """Smallest |gamma_L| that makes |gamma_in| reach 1, found by brute force."""
    radius = np.linspace(0, 2, 4001)[:, np.newaxis]
    angle = np.linspace(-np.pi, np.pi, 1441)[np.newaxis, :]
    load = radius * np.exp(1j * angle)
    gamma_in = s2[0, 0] + s2[0, 1] * s2[1, 0] * load / (1 - s2[1, 1] * load)
    unstable = np.any(np.abs(gamma_in) >= 1, axis=1)
    return radius[np.argmax(unstable), 0]


def test_matched_attenuator():
    loss = 10 ** (-6 / 20)
    pad = np.array([[0, loss], [loss, 0]])
    assert rollett_k(pad)[0] == pytest.approx((1 + loss ** 4) / (2 * loss ** 2), rel=1e-12)
    assert rollett_k(pad)[0] == pytest.approx(2.1161, abs=1e-3)
    assert mu_factor(pad)[0] == pytest.approx(1 / loss ** 2, rel=1e-12)
    assert mu_factor(pad)[0] == pytest.approx(3.981, abs=1e-3)


def test_conditionally_stable_fet():
    assert rollett_k(FET)[0] == pytest.approx(0.607, abs=1e-3)
    assert mu_factor(FET)[0] < 1
    assert mu_factor(FET)[0] == pytest.approx(nearest_unstable_load(FET), abs=2e-3)
    network = skrf.Network(f=[4e9], s=FET[np.newaxis], z0=50, f_unit="Hz")
    assert rollett_k(FET)[0] == pytest.approx(network.stability[0], rel=1e-12)


def test_mu_of_stable_amplifier_matches_geometry():
    assert rollett_k(STABLE_AMP)[0] > 1
    assert mu_factor(STABLE_AMP)[0] > 1
    assert mu_factor(STABLE_AMP)[0] == pytest.approx(nearest_unstable_load(STABLE_AMP), abs=2e-3)


def test_unilateral_mu_is_inverse_output_reflection():
    unilateral = np.array([[polar(0.6, -70), 0], [polar(4.0, 100), polar(0.8, -30)]])
    assert np.isinf(rollett_k(unilateral)[0])
    assert mu_factor(unilateral)[0] == pytest.approx(1 / 0.8, rel=1e-12)


# Differential pairs

def uncoupled_pair(half, coupling=None):
    """4-port in the order in_p, out_p, in_n, out_n; coupling links each input to the other output."""
    s4 = np.zeros((1, 4, 4), dtype=complex)
    s4[0, 0:2, 0:2] = half
    s4[0, 2:4, 2:4] = half
    if coupling is not None:
        s4[0, 0:2, 2:4] = coupling
        s4[0, 2:4, 0:2] = coupling
    return s4


def test_pair_of_identical_amplifiers():
    result = mixed_mode_stability([4e9], uncoupled_pair(FET))
    assert result["k_dd"][0] == pytest.approx(0.607, abs=1e-3)
    assert result["k_cc"][0] == pytest.approx(0.607, abs=1e-3)
    assert result["mu_dd"][0] == pytest.approx(mu_factor(FET)[0], rel=1e-9)
    np.testing.assert_allclose(result["s_dd"][0], FET, atol=1e-12)


def test_coupled_pair_splits_modes():
    coupling = np.array([[0.1, 0.0], [polar(1.0, -60), 0.05]])
    result = mixed_mode_stability([4e9], uncoupled_pair(STABLE_AMP, coupling))
    np.testing.assert_allclose(result["s_dd"][0], STABLE_AMP - coupling, atol=1e-12)
    np.testing.assert_allclose(result["s_cc"][0], STABLE_AMP + coupling, atol=1e-12)
    assert result["k_dd"][0] == pytest.approx(rollett_k(STABLE_AMP - coupling)[0], rel=1e-9)
    assert result["k_cc"][0] == pytest.approx(rollett_k(STABLE_AMP + coupling)[0], rel=1e-9)
    assert abs(result["k_dd"][0] - result["k_cc"][0]) > 0.2


def test_port_order_matters():
    s4 = uncoupled_pair(FET)
    reference = mu_factor(FET)[0]

    # renumbered in_p, in_n, out_p, out_n
    renumbered = s4[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    right = mixed_mode_stability([4e9], renumbered, order=(0, 2, 1, 3))
    wrong = mixed_mode_stability([4e9], renumbered)
    assert right["mu_dd"][0] == pytest.approx(reference, rel=1e-9)

    # Read as in_p, out_p, in_n, out_n, each differential port is one side's input
    # against its own output, so S_dd is diagonal: K is infinite and mu is -1/|x|
    x = (FET[0, 0] - FET[0, 1] - FET[1, 0] + FET[1, 1]) / 2
    np.testing.assert_allclose(wrong["s_dd"][0], np.diag([x, x]), atol=1e-12)
    assert np.isinf(wrong["k_dd"][0])
    assert wrong["mu_dd"][0] == pytest.approx(-1 / abs(x), rel=1e-9)
    assert wrong["mu_dd"][0] == pytest.approx(-0.4240, abs=1e-4)

    # inputs declared as outputs
    reversed_ports = mixed_mode_stability([4e9], s4, order=(1, 0, 3, 2))
    assert reversed_ports["k_dd"][0] == pytest.approx(0.607, abs=1e-3)
    assert abs(reversed_ports["mu_dd"][0] - reference) > 0.05


# S-parameters from ngspice

def test_sparams_of_resistive_two_port(run_ngspice):
    folder = run_ngspice("sp_divider.cir")
    plot = find_plot(read_raw(folder / "sp_divider.raw"), "SP")
    assert plot.name == "SP Analysis"
    s = sparams_from_plot(plot, 2)
    assert s.shape == (3, 2, 2)
    np.testing.assert_allclose(s[0], [[0.25, 0.5], [0.5, 0.0]], atol=1e-12)


def test_ngspice_pair_keeps_single_ended_k(run_ngspice):
    folder = run_ngspice("sp_pair.cir")
    plot = find_plot(read_raw(folder / "sp_pair.raw"), "SP")
    s4 = sparams_from_plot(plot, 4)
    half = s4[:, 0:2, 0:2]
    assert np.all(np.abs(half[:, 1, 0]) > 1.5)

    result = mixed_mode_stability(plot.scale, s4)
    np.testing.assert_allclose(result["k_dd"], rollett_k(half), rtol=1e-9)
    np.testing.assert_allclose(result["k_cc"], rollett_k(half), rtol=1e-9)
    np.testing.assert_allclose(result["mu_dd"], mu_factor(half), rtol=1e-9)
    assert np.all(np.isinf(mixed_mode_stability(plot.scale, s4, order=(0, 2, 1, 3))["k_dd"]))
