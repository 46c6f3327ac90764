import numpy as np
import pytest

from rfmeas.noise import BOLTZMANN, noise_density_v2, noise_figure_db, noise_figure_db_from_output
from rfmeas.raw import find_plot, read_raw

SOURCE_OHM = 50.0
SHUNT_OHM = 200.0
EXPECTED_DB = 10 * np.log10(1 + SOURCE_OHM / SHUNT_OHM)
GAIN_FROM_EMF = SHUNT_OHM / (SOURCE_OHM + SHUNT_OHM)


@pytest.fixture
def spectrum(run_ngspice):
    folder = run_ngspice("noise_divider.cir", raw_name="noise.raw")
    plots = read_raw(folder / "noise.raw")
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    return find_plot(plots, "Noise Spectral")


def test_densities_are_volts_per_root_hertz(spectrum):
    assert spectrum.vector_type("inoise_spectrum") == "voltage-density"
    expected = 4 * BOLTZMANN * 290.0 * SOURCE_OHM ** 2 / SHUNT_OHM
    np.testing.assert_allclose(noise_density_v2(spectrum, "inoise_spectrum"), expected, rtol=1e-4)


def test_noise_figure_of_divider(spectrum):
    density = noise_density_v2(spectrum, "inoise_spectrum")
    figure = noise_figure_db(density, SOURCE_OHM)
    assert len(figure) == spectrum.n_points > 10
    np.testing.assert_allclose(figure, EXPECTED_DB, atol=0.05)

    for wrong_ohm in (2 * SOURCE_OHM, SOURCE_OHM / 2):
        assert np.all(np.abs(noise_figure_db(density, wrong_ohm) - EXPECTED_DB) > 0.3)


def test_noise_figure_from_output(spectrum):
    density = noise_density_v2(spectrum, "onoise_spectrum")
    figure = noise_figure_db_from_output(density, GAIN_FROM_EMF, SOURCE_OHM)
    np.testing.assert_allclose(figure, EXPECTED_DB, atol=0.05)
    assert np.all(np.abs(noise_figure_db_from_output(density, 1.0, SOURCE_OHM) - EXPECTED_DB) > 0.3)


def test_squared_densities_are_not_squared_again(run_ngspice):
    folder = run_ngspice("noise_divider_sqr.cir")
    plots = read_raw(folder / "noise_sqr.raw")
    spectrum = find_plot(plots, "Noise Spectral")
    assert spectrum.vector_type("inoise_spectrum") == "voltage^2-density"
    figure = noise_figure_db(noise_density_v2(spectrum, "inoise_spectrum"), SOURCE_OHM)
    np.testing.assert_allclose(figure, EXPECTED_DB, atol=0.05)


def test_unknown_density_type_raises(spectrum):
    spectrum.types["inoise_spectrum"] = "current-density"
    with pytest.raises(ValueError, match="current-density"):
        noise_density_v2(spectrum, "inoise_spectrum")
