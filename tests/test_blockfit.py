import math

import numpy as np
import pytest

from rfmeas.blockfit import (Cascade, OddPolynomial, conversion_resistance, depth_db, fit_after, fit_cascade,
                             fit_compression, fit_resolved, pole_factor)

# Known cascade, each block's intercept a round number at its own input:
# LNA 1 V, buffer 0.5 V at the tank, transconductor 0.1 V at the gates, quad 1 V on its own input.
LNA = OddPolynomial(10.0, -40 / 3)
BUFFER = OddPolynomial(0.5, -8 / 3)
TRANSCONDUCTOR = OddPolynomial(0.04, -16 / 3)
IF_GAIN = 4.0
QUAD = OddPolynomial(1.0, -4 / 3)
CASCADE = Cascade(LNA, BUFFER, TRANSCONDUCTOR, IF_GAIN, QUAD)
PORT = np.array([0.005, 0.008, 0.011, 0.016, 0.022, 0.028])


def cascade_amplitudes(cascade, port):
    tank = cascade.lna.fundamental(port)
    gate = cascade.buffer.fundamental(tank)
    current = cascade.transconductor.fundamental(gate)
    if_amplitude = cascade.quad.fundamental(cascade.if_gain * current / cascade.transconductor.a1)
    return port, tank, gate, current, if_amplitude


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


# fifth-order rule

def test_shallow_sweep_keeps_no_fifth_order_term():
    # 1% of a1 from a3 at the top and a fifth-order ripple of 1e-4: 0.09 dB deep
    amplitudes = np.array([0.005, 0.01, 0.02, 0.03, 0.04, 0.05])
    outputs = OddPolynomial(12.0, -64.0).fundamental(amplitudes) * (1 + 1e-4 * np.cos(80 * amplitudes))
    assert depth_db(amplitudes, outputs) < 0.5
    assert fit_compression(amplitudes, outputs).a5 != 0
    fit = fit_resolved(amplitudes, outputs)
    assert fit.a5 == 0
    assert fit.a3 == pytest.approx(-64.0, rel=0.05)


def test_deep_sweep_keeps_a_fifth_order_term_below_the_third():
    truth = OddPolynomial(12.0, -2400.0, 200000.0)
    amplitudes = np.array([0.005, 0.01, 0.02, 0.03, 0.04, 0.05])
    assert depth_db(amplitudes, truth.fundamental(amplitudes)) > 0.5
    fit = fit_resolved(amplitudes, truth.fundamental(amplitudes))
    assert fit.a5 == pytest.approx(200000.0, rel=1e-6)


def test_fifth_order_term_that_outweighs_the_third_is_dropped():
    # |a5| A^2 = 2000 against |a3| = 800 at 0.05 V
    truth = OddPolynomial(12.0, -800.0, -800000.0)
    amplitudes = np.array([0.005, 0.01, 0.02, 0.03, 0.04, 0.05])
    assert depth_db(amplitudes, truth.fundamental(amplitudes)) > 0.5
    fit = fit_resolved(amplitudes, truth.fundamental(amplitudes))
    assert fit.a5 == 0
    assert fit.a3 < -800.0


def test_stage_after_a_front_end():
    front = OddPolynomial(0.035, -0.5, 0.0)
    quad = OddPolynomial(1.0, -2.0, 1.5)
    gain = 9.0
    gates = np.array([0.005, 0.01, 0.02, 0.03, 0.045, 0.06])
    outputs = quad.fundamental(gain * front.fundamental(gates) / front.a1)
    fitted_gain, fitted_quad = fit_after(front, gates, outputs)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_quad.a3 == pytest.approx(-2.0, rel=1e-4)
    assert fitted_quad.a5 == pytest.approx(1.5, rel=1e-3)


# conversion and shares of the known cascade

def test_conversion_resistance_by_hand():
    # with the IF at the pole the two poles pass a half: 2 x 4 / (0.04 x 0.5) = 400 Ohm
    assert pole_factor(1e9, 1e9) == pytest.approx(0.5)
    assert conversion_resistance(IF_GAIN, TRANSCONDUCTOR.a1, 1e9, 1e9) == pytest.approx(400.0)
    # 700 MHz against 2 GHz poles passes 1 / 1.1225
    assert conversion_resistance(IF_GAIN, TRANSCONDUCTOR.a1, 700e6, 2e9) == pytest.approx(224.5, abs=0.05)


def test_shares_of_the_known_cascade_by_hand():
    # LNA 1 V; buffer 0.5 V / 10; transconductor 0.1 V / (10 x 0.5); quad 1 V / (10 x 0.5 x 4)
    shares = CASCADE.iip3_shares()
    assert shares["lna"] == pytest.approx(1.0)
    assert shares["buffer"] == pytest.approx(0.05)
    assert shares["transconductor"] == pytest.approx(0.02)
    assert shares["quad_if"] == pytest.approx(0.05)


def test_cascade_fit_recovers_the_known_cascade():
    cascade = fit_cascade(*cascade_amplitudes(CASCADE, PORT))
    assert cascade.lna.a1 == pytest.approx(10.0, rel=1e-6)
    assert cascade.buffer.a1 == pytest.approx(0.5, rel=1e-6)
    assert cascade.transconductor.a1 == pytest.approx(0.04, rel=1e-6)
    assert cascade.if_gain == pytest.approx(4.0, rel=1e-6)
    for name, amplitude in {"lna": 1.0, "buffer": 0.05, "transconductor": 0.02, "quad_if": 0.05}.items():
        assert cascade.iip3_shares()[name] == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.01, 0.02], [0.1, 0.2], "cannot fit"),
    ([0.01, 0.02, 0.03, 0.04], [0.1, 0.2, float("nan"), 0.4], "finite"),
    ([0.01, 0.02, 0.03, 0.04], [0.1, 0.2, 0.3], "shape"),
    ([0.01, -0.02, 0.03, 0.04], [0.1, 0.2, 0.3, 0.4], "positive"),
])
def test_bad_sweeps_fail(inputs, outputs, message):
    with pytest.raises(ValueError, match=message):
        fit_resolved(inputs, outputs)


def test_conversion_needs_a_positive_gain():
    with pytest.raises(ValueError, match="positive"):
        conversion_resistance(4.0, -0.04, 700e6, 2e9)
