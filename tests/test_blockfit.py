import math

import numpy as np
import pytest

from rfmeas.blockfit import OddPolynomial, fit_after, fit_compression, fit_static


def test_fundamental_of_cubic_from_a_sampled_period():
    poly = OddPolynomial(2.0, -0.8, 0.1)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    for amplitude in (0.1, 0.5, 0.9):
        output = poly.static(amplitude * np.cos(phase))
        fundamental = 2 * np.mean(output * np.cos(phase))
        assert poly.fundamental(amplitude) == pytest.approx(fundamental, rel=1e-9)


def test_compression_fit_recovers_terms():
    truth = OddPolynomial(12.0, -150.0, 900.0)
    amplitudes = np.array([0.005, 0.01, 0.02, 0.03, 0.04, 0.05])
    fit = fit_compression(amplitudes, truth.fundamental(amplitudes))
    assert fit.a1 == pytest.approx(12.0, rel=1e-6)
    assert fit.a3 == pytest.approx(-150.0, rel=1e-4)
    assert fit.a5 == pytest.approx(900.0, rel=1e-3)


def test_compression_fit_gives_the_sign_of_a3():
    amplitudes = np.array([0.01, 0.02, 0.03, 0.04])
    compressing = fit_compression(amplitudes, OddPolynomial(3.0, -40.0).fundamental(amplitudes), orders=(1, 3))
    expanding = fit_compression(amplitudes, OddPolynomial(3.0, 40.0).fundamental(amplitudes), orders=(1, 3))
    assert compressing.a3 == pytest.approx(-40.0)
    assert expanding.a3 == pytest.approx(40.0)


def test_iip3_amplitude_of_a_cubic():
    # IM3 of two tones of amplitude A is 3/4 a3 A^3, equal to a1 A at the intercept
    poly = OddPolynomial(10.0, -30.0)
    amplitude = poly.iip3_amplitude()
    assert 0.75 * 30.0 * amplitude ** 3 == pytest.approx(10.0 * amplitude)
    assert OddPolynomial(1.0).iip3_amplitude() == math.inf


def test_static_fit_keeps_the_odd_part_only():
    truth = OddPolynomial(0.035, -0.4, 0.9)
    x = np.linspace(-0.4, 0.4, 81)
    current = truth.static(x) + 0.002 + 0.01 * x ** 2
    fit = fit_static(x, current, 0.3)
    assert fit.a1 == pytest.approx(0.035, rel=1e-6)
    assert fit.a3 == pytest.approx(-0.4, rel=1e-5)
    assert fit.a5 == pytest.approx(0.9, rel=1e-4)


def test_static_fit_refuses_a_one_sided_sweep():
    x = np.linspace(0.0, 0.4, 41)
    with pytest.raises(ValueError, match="symmetric"):
        fit_static(x, 0.03 * x, 0.3)


def test_stage_after_a_front_end():
    front = OddPolynomial(0.035, -0.5, 0.0)
    quad = OddPolynomial(1.0, -2.0, 1.5)
    gain = 9.0
    gates = np.array([0.005, 0.01, 0.02, 0.03, 0.045, 0.06])
    linear = gain * front.fundamental(gates) / front.a1
    outputs = quad.fundamental(linear)
    fitted_gain, fitted_quad = fit_after(front, gates, outputs)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_quad.a3 == pytest.approx(-2.0, rel=1e-4)
    assert fitted_quad.a5 == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.01, 0.02, 0.03], [0.1, 0.2, 0.3], "cannot fit"),
    ([0.01, 0.02, 0.03, 0.04], [0.1, 0.2, float("nan"), 0.4], "finite"),
    ([0.01, 0.02, 0.03, 0.04], [0.1, 0.2, 0.3], "shape"),
    ([0.01, -0.02, 0.03, 0.04], [0.1, 0.2, 0.3, 0.4], "positive"),
])
def test_bad_sweeps_fail(inputs, outputs, message):
    with pytest.raises(ValueError, match=message):
        fit_compression(inputs, outputs)
