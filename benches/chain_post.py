"""Post of the chain bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.tone import gain_db, tone_phasor, window_mean  # noqa: E402
from startup_post import BenchError, deck_params, spice_number  # noqa: E402

F_RF = 5.2e9
F_LO = 4.5e9
F_IF = 700e6
# RF source, -40 dBm
EMF_DIFF_PEAK = 2 * 4.472e-3

# A chain record runs 60 ns from the LO start and is read over its last 10 ns (whole IF periods),
# because the IF common-mode loop dips the IF by about 85 mV when the LO starts and comes within
# 2 mV of its final level after about 45 ns.
RECORD = 60e-9
WINDOW = 10e-9
T_START = RECORD - WINDOW
T_STOP = RECORD
# settling check
SETTLE_SHIFT = 10e-9
SETTLE_LIMIT_MV = 2.0
FREQUENCY_TOLERANCE = 1.0

GATE_P = "v(xdut.xmix.gm_p)"
GATE_N = "v(xdut.xmix.gm_n)"
# The quad current is minus ibody, because the kit's ibody is positive from the second terminal
# to the first and the load resistors run from vdd to the IF node.
LOAD_P = "i(@n.xdut.xload.xrl_p.nr1[ibody])"
LOAD_N = "i(@n.xdut.xload.xrl_n.nr1[ibody])"
# PSP's ids of a PMOS is positive from source to drain, into the IF node.
SOURCE_P = "i(@n.xdut.xload.xms_p.nsg13_lv_pmos[ids])"
SOURCE_N = "i(@n.xdut.xload.xms_n.nsg13_lv_pmos[ids])"


def real_vector(plot, name):
    return np.real(plot.vector(name))


def whole_window(freq, stop, length=WINDOW):
    """Start of the shortest window of whole periods of freq that ends at stop and spans length."""
    periods = math.ceil(length * freq - 1e-6)
    return stop - periods / freq


def intermediate_frequency(f_rf, f_lo, f_if):
    if abs(abs(f_rf - f_lo) - f_if) > FREQUENCY_TOLERANCE:
        raise ValueError(f"an RF of {f_rf:g} Hz and an LO of {f_lo:g} Hz give no IF at {f_if:g} Hz")
    return f_if


def common_mode_drift(t, if_p, if_n, start, stop, shift=SETTLE_SHIFT):
    """Mean IF common mode from start to stop less that over the same window shift earlier, in V."""
    if start - shift < t[0]:
        raise ValueError(f"the record from {t[0]:.4g} s holds no settling window from {start - shift:.4g} s")
    common = 0.5 * (np.asarray(if_p, dtype=float) + np.asarray(if_n, dtype=float))
    return window_mean(t, common, start, stop) - window_mean(t, common, start - shift, stop - shift)


def check_settled(t, if_p, if_n, start, stop):
    """Drift of the IF common mode in mV, which must lie within SETTLE_LIMIT_MV."""
    drift_mv = 1e3 * common_mode_drift(t, if_p, if_n, start, stop)
    if not abs(drift_mv) <= SETTLE_LIMIT_MV:
        raise ValueError(f"the IF common mode moved {drift_mv:.2f} mV in {SETTLE_SHIFT * 1e9:g} ns before the "
                         f"window from {start:.4g} to {stop:.4g} s (limit {SETTLE_LIMIT_MV:g} mV); it has not settled")
    return drift_mv


def chain_figures(raw_path, f_rf=F_RF, f_lo=F_LO, f_if=F_IF):
    """Gains in dB, supply and quad current per tail in mA, over the record's last window."""
    intermediate_frequency(f_rf, f_lo, f_if)
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    if_p, if_n = real_vector(plot, "v(if_p)"), real_vector(plot, "v(if_n)")
    v_if = if_p - if_n
    v_gate = real_vector(plot, GATE_P) - real_vector(plot, GATE_N)

    # tone phasors
    stop = float(t[-1])
    start = whole_window(f_if, stop)
    if_phasor = tone_phasor(t, v_if, f_if, start, stop)
    gate_phasor = tone_phasor(t, v_gate, f_rf, whole_window(f_rf, stop, stop - start), stop)
    gain = gain_db(if_phasor, 0.5 * EMF_DIFF_PEAK)
    mixer_gain = gain_db(if_phasor, gate_phasor)
    drift_mv = check_settled(t, if_p, if_n, start, stop)

    # supply current
    idd = -window_mean(t, real_vector(plot, "i(vsup)"), start, stop)

    # quad current per tail
    load = -(real_vector(plot, LOAD_P) + real_vector(plot, LOAD_N))
    load += real_vector(plot, SOURCE_P) + real_vector(plot, SOURCE_N)
    iq = 0.5 * window_mean(t, load, start, stop)

    return {"gain_db": gain, "mixer_gain_db": mixer_gain, "idd_ma": idd * 1e3, "iq_ma": iq * 1e3,
            "cm_drift_mv": drift_mv}


def deck_frequencies(*deck_paths):
    """RF and LO frequencies of a chain deck as run, where a later .param line wins, also over an
    earlier file's."""
    values = {}
    for path in deck_paths:
        values.update(deck_params(path))
    missing = [name for name in ("f_rf", "f_lo") if name not in values]
    if missing:
        raise ValueError(f"{' and '.join(str(path) for path in deck_paths)} set no {' or '.join(missing)}")
    f_rf, f_lo = spice_number(values["f_rf"]), spice_number(values["f_lo"])
    return f_rf, f_lo, abs(f_rf - f_lo)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    # deck as run, else defaults
    deck = folder / "run.sp"
    decks = [deck] if deck.is_file() else [ROOT / "benches/ports.sp", ROOT / "benches/chain.sp"]
    try:
        frequencies = deck_frequencies(*decks)
        figures = chain_figures(folder / "chain.raw", *frequencies)
    except (ValueError, BenchError) as error:
        sys.exit(f"chain post failed: {error}")
    for name in ("gain_db", "mixer_gain_db", "idd_ma", "iq_ma", "cm_drift_mv"):
        print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    main()
