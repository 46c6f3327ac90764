"""Post of the stability bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.twoport import mixed_mode_stability, sparams_from_plot  # noqa: E402

CODES = (0, 8, 15)
# mixed-mode port order
PORT_ORDER = (0, 2, 1, 3)


def least(freqs, values, label):
    if np.isnan(values).any():
        raise ValueError(f"{label} is nan at {np.isnan(values).sum()} frequencies")
    # K is infinite where S12 S21 vanishes, which is stable and carries no minimum.
    finite = np.isfinite(values)
    if not finite.any():
        raise ValueError(f"{label} is infinite at every frequency")
    index = np.argmin(np.where(finite, values, np.inf))
    return float(values[index]), float(freqs[index])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    figures = {}
    worst = {"k": (np.inf, 0.0, None), "mu_cm": (np.inf, 0.0, None)}

    for code in CODES:
        plot = find_plot(read_raw(folder / f"sp_code{code}.raw"), "SP Analysis")
        freqs = plot.scale
        factors = mixed_mode_stability(freqs, sparams_from_plot(plot, 4), z0=50.0, order=PORT_ORDER)
        for name, key in (("k", "k_dd"), ("mu_cm", "mu_cc")):
            value, freq = least(freqs, factors[key], f"{key} at code {code}")
            figures[f"{name}_min_code{code}"] = value
            figures[f"{name}_min_freq_ghz_code{code}"] = freq / 1e9
            if value < worst[name][0]:
                worst[name] = (value, freq, code)

    for name, (value, freq, code) in worst.items():
        print(f"{name}_min = {value:.4f}")
        print(f"{name}_min_freq_ghz = {freq / 1e9:.4f}")
        print(f"{name}_min_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"stability_post: {error}")
