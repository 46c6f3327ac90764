"""Post of the chain bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.tone import conversion_gain_db, gain_db, tone_phasor, window_mean  # noqa: E402

F_RF = 5.2e9
F_IF = 700e6
# 4.472 mV peak per side in antiphase, -40 dBm available from the 100 Ohm source
EMF_DIFF_PEAK = 2 * 4.472e-3
T_START = 10e-9
T_STOP = 20e-9
GATE_P = "v(xdut.xmix.gm_p)"
GATE_N = "v(xdut.xmix.gm_n)"
# ibody of the kit's resistors is positive from the second terminal to the first. The load
# resistors run from vdd to the IF node, so the quad current is minus ibody.
LOAD_P = "i(@n.xdut.xload.xrl_p.nr1[ibody])"
LOAD_N = "i(@n.xdut.xload.xrl_n.nr1[ibody])"
# PSP's ids of a PMOS is positive from source to drain, into the IF node
SOURCE_P = "i(@n.xdut.xload.xms_p.nsg13_lv_pmos[ids])"
SOURCE_N = "i(@n.xdut.xload.xms_n.nsg13_lv_pmos[ids])"


def real_vector(plot, name):
    return np.real(plot.vector(name))


def chain_figures(raw_path):
    """Gains in dB, supply current and quad current per tail in mA."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    v_if = real_vector(plot, "v(if_p)") - real_vector(plot, "v(if_n)")
    v_gate = real_vector(plot, GATE_P) - real_vector(plot, GATE_N)

    gain = conversion_gain_db(t, v_if, F_IF, EMF_DIFF_PEAK, T_START, T_STOP)
    if_phasor = tone_phasor(t, v_if, F_IF, T_START, T_STOP)
    gate_phasor = tone_phasor(t, v_gate, F_RF, T_START, T_STOP)
    mixer_gain = gain_db(if_phasor, gate_phasor)

    # Supply current, minus the source's own
    idd = -window_mean(t, real_vector(plot, "i(vsup)"), T_START, T_STOP)

    # Each IF side's resistor and source carry its quad current, so half the sum is one tail
    load = -(real_vector(plot, LOAD_P) + real_vector(plot, LOAD_N))
    load += real_vector(plot, SOURCE_P) + real_vector(plot, SOURCE_N)
    iq = 0.5 * window_mean(t, load, T_START, T_STOP)

    return {"gain_db": gain, "mixer_gain_db": mixer_gain, "idd_ma": idd * 1e3, "iq_ma": iq * 1e3}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    figures = chain_figures(folder / "chain.raw")
    for name in ("gain_db", "mixer_gain_db", "idd_ma", "iq_ma"):
        print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    main()
