"""Generates chain_if_tt.png and trim_codes.png in doc/plots/ from the runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from chain_post import F_IF, T_START, T_STOP  # noqa: E402
from rfmeas import find_plot, read_raw  # noqa: E402
from trim import CODES, ac_gains_from_raw  # noqa: E402

OUT = Path(__file__).resolve().parent
CHAIN_RAW = ROOT / "build/signoff/ampvane.sim.chain/spec/chain/tt/chain.raw"
TRIM_DIR = ROOT / "build/signoff/ampvane.sim.trim/spec/trim"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs"]


def plot_chain():
    plot = find_plot(read_raw(CHAIN_RAW), "transient")
    t = plot.scale
    v_if = np.real(plot.vector("v(if_p)") - plot.vector("v(if_n)"))
    inside = (t >= T_START) & (t <= T_STOP)

    # uniform resampling of the window for the spectrum, Hann-windowed
    n = 4096
    grid = np.linspace(T_START, T_STOP, n, endpoint=False)
    uniform = np.interp(grid, t, v_if)
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft(uniform * window)) * 2 / window.sum()
    freq = np.fft.rfftfreq(n, grid[1] - grid[0])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    top.plot(t[inside] * 1e9, v_if[inside] * 1e3, lw=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("v(if_p) - v(if_n) (mV)")
    top.set_title("Chain at tt, code 8: RF 5.2 GHz at -40 dBm, LO 4.5 GHz at 0 dBm")
    top.grid(alpha=0.3)
    bottom.plot(freq / 1e9, 20 * np.log10(np.maximum(spectrum, 1e-9)), lw=0.8)
    bottom.axvline(F_IF / 1e9, color="grey", ls=":", lw=0.8)
    bottom.set_xlim(0, 12)
    bottom.set_ylim(-140, -20)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("IF spectrum (dBV peak)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "chain_if_tt.png", dpi=80)


def plot_trim():
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        gains = ac_gains_from_raw(TRIM_DIR / corner / "ac" / "trim_ac.raw")
        axis.plot(list(CODES), [gains[code] for code in CODES], marker="o", ms=3, label=corner)
    axis.set_xlabel("tank code")
    axis.set_ylabel("gain to transconductor gates (dB)")
    axis.set_title("Trim search at 5.2 GHz, AC, each corner")
    axis.set_xticks(list(CODES))
    axis.grid(alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(OUT / "trim_codes.png", dpi=80)


if __name__ == "__main__":
    plot_chain()
    plot_trim()
