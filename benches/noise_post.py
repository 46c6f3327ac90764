"""Post of the noise bench, LNA noise figure against a 290 K, 100 Ohm source."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.noise import noise_density_v2, noise_figure_db  # noqa: E402

F_RF = 5.2e9
BAND = (5.15e9, 5.35e9)
SOURCE_OHM = 100.0
# The noise run's own gain must match the AC run's, or inoise is not referred to the EMF.
GAIN_TOLERANCE = 0.01


def tank_gain(folder):
    plot = find_plot(read_raw(folder / "noise_ac.raw"), "AC")
    tank = plot.vector("v(xdut.tank_p)") - plot.vector("v(xdut.tank_n)")
    return plot.scale, np.abs(tank)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    spectrum = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral")
    f = spectrum.scale
    inoise = noise_density_v2(spectrum, "inoise_spectrum")
    onoise = noise_density_v2(spectrum, "onoise_spectrum")
    if not (np.all(np.isfinite(inoise)) and np.all(np.isfinite(onoise))):
        raise ValueError("the noise spectrum holds nan or inf")
    if np.any(inoise <= 0):
        raise ValueError("input-referred noise is zero; the circuit noise is missing")

    # gain check
    f_ac, gain_ac = tank_gain(folder)
    if len(f_ac) != len(f) or not np.allclose(f_ac, f, rtol=1e-9):
        raise ValueError("the AC and noise runs are not on the same frequency grid")
    gain_noise = np.sqrt(onoise / inoise)
    error = np.max(np.abs(gain_noise / gain_ac - 1))
    if not error <= GAIN_TOLERANCE:
        raise ValueError(f"gain from the EMF differs by {error:.2%} between the noise and AC runs")

    if not f[0] <= F_RF <= f[-1]:
        raise ValueError(f"the spectrum from {f[0]:.4g} to {f[-1]:.4g} Hz misses {F_RF:.4g} Hz")
    nf = noise_figure_db(np.interp(F_RF, f, inoise), SOURCE_OHM)

    inside = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("the spectrum does not cover the band")
    nf_band = noise_figure_db(inoise[inside], SOURCE_OHM)
    if not (np.isfinite(nf) and np.all(np.isfinite(nf_band))):
        raise ValueError("the noise figure is nan")

    print(f"nf_db = {float(nf):.3f}")
    print(f"nf_min_db = {float(np.min(nf_band)):.3f}")


if __name__ == "__main__":
    main()
