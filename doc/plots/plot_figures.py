"""Datasheet plots in doc/plots from the bench runs, or with --from-run from a whole sign-off run."""

import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from chain_post import F_IF, T_START, T_STOP  # noqa: E402
from noise_post import SOURCE_OHM  # noqa: E402
from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.noise import noise_density_v2, noise_figure_db  # noqa: E402
from rfmeas.trim import pick_code  # noqa: E402
from rfmeas.twotone import TwoTone, iip3_extrapolated, input_p1db_dbm  # noqa: E402
from trim import CODES, GATE_N, GATE_P, HALF_EMF_DIFF, RESET_CODE, ac_gains_from_raw  # noqa: E402

OUT = Path(__file__).resolve().parent
RUNS = ROOT / "build/signoff"
LIMITS = ROOT / "signoff/ampvane.limits.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs"]
COLORS = dict(zip(CORNERS, plt.get_cmap("tab10").colors))
BAND = (5.15e9, 5.35e9)
SIZE = (6.4, 3.6)
DPI = 80
CURVE_KEYS = ("code", "sweep_dbm", "sweep_gain_db", "transistor_gain_db", "compression_dbm",
              "compression_gain_db", "two_tone_dbm", "two_tone_v")

# AC vectors the match deck must write to match.raw
MATCH_VECTORS = ("v(rf_p)", "v(rf_n)", GATE_P, GATE_N)


# run folders
WHOLE_RUN = RUNS / "ampvane"
FROM_RUN = "--from-run" in sys.argv[1:]


def bench_dir(bench):
    return WHOLE_RUN / "spec" / bench if FROM_RUN else RUNS / f"ampvane.sim.{bench}/spec/{bench}"


def chain_raw():
    return bench_dir("chain") / "tt/chain.raw"


def trim_raw(corner):
    return bench_dir("trim") / f"{corner}/ac/trim_ac.raw"


def match_raw(corner):
    return bench_dir("match") / f"{corner}/match.raw"


def noise_raw(corner):
    return bench_dir("noise") / f"{corner}/noise.raw"


def model_curves(corner):
    return bench_dir("model") / f"{corner}/model_curves.json"


def check_inputs():
    needed = [chain_raw()]
    for source in (trim_raw, match_raw, noise_raw, model_curves):
        needed += [source(corner) for corner in CORNERS]
    missing = [path for path in needed if not path.is_file()]
    if not missing:
        return
    lines = [f"  {path.relative_to(ROOT)}" for path in missing]
    if any(path.name == "match.raw" for path in missing):
        lines.append("the match deck must write " + " ".join(MATCH_VECTORS) + " to match.raw after its AC run")
    sys.exit("plot_figures: these run files are missing (`make plots` runs the benches):\n" + "\n".join(lines))


def spec_limit(name):
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["name"] == name:
            return row.get("max", row.get("min"))
    sys.exit(f"plot_figures: no spec row {name} in {LIMITS.relative_to(ROOT)}")


def read_curves(corner):
    path = model_curves(corner)
    curves = json.loads(path.read_text())
    absent = [key for key in CURVE_KEYS if key not in curves]
    if absent:
        sys.exit(f"plot_figures: {path.relative_to(ROOT)} lacks {', '.join(absent)}")
    return curves


def match_ac(corner):
    plot = find_plot(read_raw(match_raw(corner)), "AC")
    return np.real(plot.scale), plot


def finish(fig, axis, name, legend=True):
    axis.grid(alpha=0.3)
    if legend:
        axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)


def titled(axis, text):
    axis.set_title(text, fontsize=9)


# chain IF

def plot_chain():
    plot = find_plot(read_raw(chain_raw()), "transient")
    t = plot.scale
    v_if = np.real(plot.vector("v(if_p)") - plot.vector("v(if_n)"))
    inside = (t >= T_START) & (t <= T_STOP)

    # Hann-windowed spectrum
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
    titled(top, f"Chain bench at tt, code {RESET_CODE}, schematic blocks with extracted mixer core:\n"
                "RF 5.2 GHz at -40 dBm, LO 4.5 GHz at 0 dBm")
    top.grid(alpha=0.3)
    bottom.plot(freq / 1e9, 20 * np.log10(np.maximum(spectrum, 1e-9)), lw=0.8)
    bottom.axvline(F_IF / 1e9, color="grey", ls=":", lw=0.8)
    bottom.set_xlim(0, 12)
    bottom.set_ylim(-140, -20)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("IF spectrum (dBV peak)")
    finish(fig, bottom, "chain_if_tt.png", legend=False)


# small-signal plots

def plot_gain_frequency():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, plot = match_ac(corner)
        gate = plot.vector(GATE_P) - plot.vector(GATE_N)
        inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
        gain = 20 * np.log10(np.abs(gate[inside]) / HALF_EMF_DIFF)
        axis.plot(freq[inside] / 1e9, gain, color=COLORS[corner], label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to the transconductor gates (dB)")
    titled(axis, f"Match bench AC, code {RESET_CODE}, schematic blocks with extracted mixer core:\n"
                 "gain from half the source EMF to the gates (the mixer adds its gates-to-IF gain on top)")
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    finish(fig, axis, "gain_frequency.png")


def plot_trim():
    fig, axis = plt.subplots(figsize=SIZE)
    lowest = np.inf
    for corner in CORNERS:
        gains = ac_gains_from_raw(trim_raw(corner))
        picked = pick_code(gains)
        lowest = min(lowest, *gains.values())
        axis.plot(list(CODES), [gains[code] for code in CODES], marker="o", ms=3,
                  color=COLORS[corner], label=f"{corner}, picks {picked}")
        axis.plot(picked, gains[picked], marker="o", ms=8, mfc="none", color=COLORS[corner])
    axis.set_xlabel("tank code")
    axis.set_ylabel("gain to the transconductor gates (dB)")
    titled(axis, "Trim bench AC at 5.2 GHz, schematic blocks with extracted mixer core:\n"
                 "gain from half the source EMF to the gates, picked code circled")
    axis.set_xticks(list(CODES))
    axis.set_ylim(bottom=lowest - 2.5)
    axis.legend(fontsize=8, ncol=3, loc="lower left")
    finish(fig, axis, "trim_codes.png", legend=False)


def plot_s11():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, plot = match_ac(corner)
        port = plot.vector("v(rf_p)") - plot.vector("v(rf_n)")
        # The port voltage is the incident wave plus the reflected one, as in the deck's own s11.
        s11 = (port - HALF_EMF_DIFF) / HALF_EMF_DIFF
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(s11)), color=COLORS[corner], label=corner)
    limit = spec_limit("s11")
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.12, lw=0)
    axis.hlines(limit, BAND[0] / 1e9, BAND[1] / 1e9, color="black", ls="--", lw=0.8, label="spec limit")
    axis.set_ylim(top=limit + 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    titled(axis, f"Match bench AC, code {RESET_CODE}, schematic blocks with extracted mixer core:\n"
                 "differential S11 in 100 Ohm, band shaded")
    finish(fig, axis, "s11.png")


def plot_noise_figure():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        spectrum = find_plot(read_raw(noise_raw(corner)), "Noise Spectral")
        inoise = noise_density_v2(spectrum, "inoise_spectrum")
        axis.plot(np.real(spectrum.scale) / 1e9, noise_figure_db(inoise, SOURCE_OHM),
                  color=COLORS[corner], label=corner)
    limit = spec_limit("lna_nf")
    axis.axhline(limit, color="black", ls="--", lw=0.8, label="spec limit at 5.2 GHz")
    axis.set_ylim(0, limit + 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    titled(axis, f"Noise bench, code {RESET_CODE}, schematic blocks with extracted mixer core:\n"
                 "LNA noise figure at the tank against a 290 K, 100 Ohm source")
    axis.legend(fontsize=8, ncol=3, loc="lower right")
    finish(fig, axis, "noise_figure.png", legend=False)


# large-signal plots

def plot_compression():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = read_curves(corner)
        color = COLORS[corner]
        p1db = input_p1db_dbm(curves["compression_dbm"], curves["compression_gain_db"])
        axis.plot(curves["compression_dbm"], curves["compression_gain_db"], color=color,
                  label=f"{corner}, code {curves['code']}, P1dB {p1db:.1f} dBm")
        axis.plot(curves["sweep_dbm"], curves["sweep_gain_db"], "o", ms=4, color=color)
        axis.plot(-40, curves["transistor_gain_db"], "x", ms=6, color=color)
    # Beyond the strongest transistor level the model runs on its held polynomials.
    axis.axvspan(max(curves["sweep_dbm"]), max(curves["compression_dbm"]), color="grey", alpha=0.12, lw=0)
    kinds = [Line2D([], [], color="grey", label="model"),
             Line2D([], [], color="grey", marker="o", ls="none", ms=4, label="transistor sweep"),
             Line2D([], [], color="grey", marker="x", ls="none", ms=6, label="transistor chain"),
             Patch(color="grey", alpha=0.12, label="beyond the transistor sweep")]
    corners = axis.legend(fontsize=7, loc="lower left")
    axis.add_artist(corners)
    axis.legend(handles=kinds, fontsize=7, loc="lower left", bbox_to_anchor=(0.42, 0.0))
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("conversion gain to the IF (dB)")
    titled(axis, "Model bench, single tone at 5.2 GHz, picked code: block model against\n"
                 "transistors (schematic blocks with extracted mixer core)")
    finish(fig, axis, "compression.png", legend=False)


def plot_two_tone():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = read_curves(corner)
        color = COLORS[corner]
        levels = np.asarray(curves["two_tone_dbm"], dtype=float)
        tones = [TwoTone(*each) for each in curves["two_tone_v"]]
        fit = iip3_extrapolated(levels, tones)

        # worse side
        fund_index, im3_index = (0, 2) if fit.side == "lower" else (1, 3)
        fund = 20 * np.log10([each[fund_index] for each in curves["two_tone_v"]])
        im3 = 20 * np.log10([each[im3_index] for each in curves["two_tone_v"]])
        axis.plot(levels, fund, "o", ms=4, color=color,
                  label=f"{corner}, code {curves['code']}, IIP3 {fit.iip3_dbm:.1f} dBm")
        axis.plot(levels, im3, "s", ms=4, mfc="none", color=color)
        if corner != "tt":
            continue

        span = np.array([levels.min() - 3, fit.iip3_dbm + 2])
        for values in (fund, im3):
            slope, offset = np.polyfit(levels, values, 1)
            axis.plot(span, slope * span + offset, color=color, lw=0.8, ls="--")
        crossing = np.polyval(np.polyfit(levels, fund, 1), fit.iip3_dbm)
        axis.plot(fit.iip3_dbm, crossing, "*", ms=9, color=color)
        axis.annotate(f"IIP3 {fit.iip3_dbm:.1f} dBm", (fit.iip3_dbm, crossing), fontsize=7,
                      xytext=(-70, 4), textcoords="offset points")
    kinds = [Line2D([], [], color="grey", marker="o", ls="none", ms=4, label="IF tone"),
             Line2D([], [], color="grey", marker="s", ls="none", ms=4, mfc="none", label="IM3"),
             Line2D([], [], color="grey", ls="--", lw=0.8, label="tt fitted lines")]
    corners = axis.legend(fontsize=7, loc="lower right")
    axis.add_artist(corners)
    axis.legend(handles=kinds, fontsize=7, loc="upper left")
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("IF output (dBV peak, differential)")
    titled(axis, "Model bench, block model, tones at 5.20 and 5.22 GHz, picked code:\n"
                 "IF tone and IM3 on the side that sets the IIP3")
    finish(fig, axis, "two_tone.png", legend=False)


if __name__ == "__main__":
    check_inputs()
    plot_chain()
    plot_gain_frequency()
    plot_trim()
    plot_s11()
    plot_noise_figure()
    plot_compression()
    plot_two_tone()
