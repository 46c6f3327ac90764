"""Post of the chain bench: conversion gain, supply current and quad current per tail.

Reads chain.raw from $SIGNOFF_DIR (or the folder given as the first argument) and prints
chain figures as "name = number".
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.tone import conversion_gain_db  # noqa: E402

F_IF = 700e6
# source EMF per side 4.472 mV peak (-40 dBm available from 50 Ohm), antiphase
EMF_DIFF_PEAK = 2 * 4.472e-3
T_START = 10e-9
T_STOP = 20e-9
QUAD_TAIL_P = ("xmq1", "xmq2")
QUAD_TAIL_N = ("xmq3", "xmq4")


def quad_current(plot, devices):
    total = 0.0
    for device in devices:
        name = f"i(@n.xdut.xmix.xcore.{device}.nsg13_lv_nmos[ids])"
        total = total + plot.vector(name)
    return total


def window_mean(t, v):
    inside = (t >= T_START) & (t <= T_STOP)
    if inside.sum() < 2:
        raise ValueError("the record does not reach the measurement window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def chain_figures(raw_path):
    """Conversion gain in dB, supply current in mA and quad current per tail in mA."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    v_if = np.real(plot.vector("v(if_p)") - plot.vector("v(if_n)"))
    gain = conversion_gain_db(t, v_if, F_IF, EMF_DIFF_PEAK, T_START, T_STOP)
    # the supply source's current flows into its positive node, so the load current is its negative
    idd = -window_mean(t, np.real(plot.vector("i(vsup)")))
    iq_p = window_mean(t, np.real(quad_current(plot, QUAD_TAIL_P)))
    iq_n = window_mean(t, np.real(quad_current(plot, QUAD_TAIL_N)))
    return {"gain_db": gain, "idd_ma": idd * 1e3, "iq_ma": 0.5 * (iq_p + iq_n) * 1e3}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    figures = chain_figures(folder / "chain.raw")
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"idd_ma = {figures['idd_ma']:.3f}")
    print(f"iq_ma = {figures['iq_ma']:.3f}")


if __name__ == "__main__":
    main()
