"""Model bench: block sweeps on transistors, the block model fitted to them, and the model against the chain."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.blockfit import OddPolynomial, fit_after, fit_compression, fit_static  # noqa: E402
from rfmeas.tone import conversion_gain_db, tone_phasor, window_mean  # noqa: E402
from rfmeas.twotone import (TwoTone, available_power_dbm, emf_peak_for_dbm, iip3_extrapolated,  # noqa: E402
                            input_p1db_dbm, two_tone_amplitudes)
from chain_post import RECORD, check_settled, whole_window  # noqa: E402
from startup_post import BenchError, spice_number  # noqa: E402
from trim import (SimulationError, chain_gain, deck_circuit, production_search, resolve_includes,  # noqa: E402
                  run_ngspice, split_control)

F_RF = 5.2e9
F_IF = 700e6

# transistor sweep: single tone, chain-length records read like the chain bench
SWEEP_LEVELS = (-36, -32, -29, -26, -23, -21)
SWEEP_RECORD = RECORD
WINDOW = (whole_window(F_IF, SWEEP_RECORD), SWEEP_RECORD)
# The block model holds no common-mode loop, so its own single-tone records stay short.
MODEL_RECORD = 20e-9
MODEL_WINDOW = (10e-9, 20e-9)

# model runs: the same two-tone levels and records as the transistor two-tone
TWO_TONE_LEVELS = (-41, -38, -35)
TWO_TONE_RECORD = 105e-9
TWO_TONE_WINDOW = (55e-9, 105e-9)
MODEL_GAIN_LEVEL = -40
COMPRESSION_LEVELS = tuple(range(-40, -13))

# the benches' LO source behind 50 Ohm per side, into the model's 100 Ohm per side
PORTS = ROOT / "benches/ports.sp"
LO_SOURCE_LINE = re.compile(r"^Vlo_p\s+los_p\s+0\s+sin\(0\s+(\S+)\s", re.MULTILINE | re.IGNORECASE)
LO_TERMINATION = 100.0
LO_SOURCE = 50.0


def lo_emf_side(path=PORTS):
    found = LO_SOURCE_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path}: expected one Vlo_p sine source, found {len(found)}")
    try:
        return spice_number(found[0])
    except BenchError:
        raise SimulationError(f"{path}: cannot read the LO amplitude '{found[0]}'") from None


LO_EMF_SIDE = lo_emf_side()
LO_AMPLITUDE = 2 * LO_EMF_SIDE * LO_TERMINATION / (LO_TERMINATION + LO_SOURCE)
# IF poles of the mixer model, two at about the IF load's own pole
IF_POLE = 2.0e9
# each polynomial is held beyond this share of the largest amplitude its fit saw
HOLD_MARGIN = 1.5

LEVEL_LINE = re.compile(r"^\.param pin_dbm=\S+ second_tone=\S+ record=\S+$", re.MULTILINE)
BIAS_LINE = re.compile(r"^\.param gate_cm=\S+ tail=\S+ if_dc=\S+ lo_dc=\S+ bleed=\S+ supply=\S+$", re.MULTILINE)
JOBS = int(os.environ.get("MODEL_JOBS", "3"))


def diff(plot, positive, negative):
    return np.real(plot.vector(positive)) - np.real(plot.vector(negative))


def mean(plot, name):
    return window_mean(plot.scale, np.real(plot.vector(name)), *WINDOW)


def half_emf(pin_dbm):
    """Differential peak across a matched 100 Ohm port, half the source EMF."""
    return 0.5 * emf_peak_for_dbm(pin_dbm)


# transistor sweeps

def set_line(text, pattern, line):
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"expected one line matching {pattern.pattern}")
    return pattern.sub(line, text)


def sweep_record(folder, code, step, pin_dbm):
    deck_path = ROOT / "benches/twotone.sp"
    _, control = split_control(deck_path)
    deck = set_line(deck_circuit(deck_path, code, step), LEVEL_LINE,
                    f".param pin_dbm={pin_dbm:g} second_tone=0 record={SWEEP_RECORD * 1e9:g}n")
    run_ngspice(deck + control, folder, "sweep")
    plot = find_plot(read_raw(folder / "twotone.raw"), "transient")
    t = plot.scale
    check_settled(t, np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)")), *WINDOW)
    amplitude = {
        "port": half_emf(pin_dbm),
        "tank": abs(tone_phasor(t, diff(plot, "v(xdut.tank_p)", "v(xdut.tank_n)"), F_RF, *WINDOW)),
        "gate": abs(tone_phasor(t, diff(plot, "v(xdut.xmix.gm_p)", "v(xdut.xmix.gm_n)"), F_RF, *WINDOW)),
        "if": abs(tone_phasor(t, diff(plot, "v(if_p)", "v(if_n)"), F_IF, *WINDOW)),
    }
    bias = {
        "gate_cm": 0.5 * (mean(plot, "v(xdut.xmix.gm_p)") + mean(plot, "v(xdut.xmix.gm_n)")),
        "tail": 0.5 * (mean(plot, "v(xdut.xmix.tail_p)") + mean(plot, "v(xdut.xmix.tail_n)")),
        "if_dc": 0.5 * (mean(plot, "v(if_p)") + mean(plot, "v(if_n)")),
        "lo_dc": 0.5 * (mean(plot, "v(xdut.xmix.ql_p)") + mean(plot, "v(xdut.xmix.ql_n)")),
        "bleed": mean(plot, "v(xdut.vb_bleed)"),
        "supply": mean(plot, "v(vdd)"),
    }
    return amplitude, bias


def transconductor_sweep(folder, bias):
    deck_path = ROOT / "benches/transconductor_dc.sp"
    circuit, control = split_control(deck_path)
    values = " ".join(f"{name}={bias[name]:.6f}" for name in ("gate_cm", "tail", "if_dc", "lo_dc", "bleed", "supply"))
    circuit = set_line(resolve_includes(circuit), BIAS_LINE, f".param {values}")
    title, _, body = circuit.partition("\n")
    deck = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n{control}")
    run_ngspice(deck, folder, "transconductor_dc")
    plot = find_plot(read_raw(folder / "transconductor_dc.raw"), "dc")
    # the pair pulls its current out of the tail sources
    current = -(np.real(plot.vector("i(vt_p)")) - np.real(plot.vector("i(vt_n)")))
    return np.real(plot.scale), current


# model runs

def model_parameters(lna, buffer, transconductor, gate_max, r_conv, quad, if_max, v_cm, port_max, tank_max):
    def poly(fit):
        return f"a1={fit.a1:.8g} a3={fit.a3:.8g} a5={fit.a5:.8g}"
    return (f".model lna_fit ampvane_lna {poly(lna)} x_max={port_max:.6g}\n"
            f".model buffer_fit ampvane_buffer {poly(buffer)} x_max={tank_max:.6g}\n"
            f".model mixer_fit ampvane_mixer g1={transconductor.a1:.8g} g3={transconductor.a3:.8g} "
            f"g5={transconductor.a5:.8g} gate_max={gate_max:.6g} r_lo={LO_TERMINATION:g} "
            f"lo_amp={LO_AMPLITUDE:.6g} r_conv={r_conv:.8g} f_pole={IF_POLE:g} b3={quad.a3:.8g} "
            f"b5={quad.a5:.8g} if_max={if_max:.6g} v_cm={v_cm:.6g}\n")


def model_deck(parameters, pin_dbm, tones, record):
    emf_side = half_emf(pin_dbm)
    second = emf_side if tones == 2 else 0.0
    # The levels are written out rather than set as rf_emf, so ngspice reads them exactly as
    # before; the LO comes from the benches' ports.
    return resolve_includes(f"""* Ampvane block model, {tones} tone(s) at {pin_dbm:g} dBm each

* RF source, two tones in series, 50 Ohm per side and no pads
Vrf1_p rfs_p rfm_p sin(0 {emf_side:.9g} 5.2g)
Vrf2_p rfm_p 0 sin(0 {second:.9g} 5.22g)
Vrf1_n rfs_n rfm_n sin(0 {-emf_side:.9g} 5.2g)
Vrf2_n rfm_n 0 sin(0 {-second:.9g} 5.22g)
Rrf_p rfs_p rf_p 50
Rrf_n rfs_n rf_n 50

.include benches/ports.sp
.param rf_source=3

Nlna rf_p rf_n tank_p tank_n lna_fit
Nbuffer tank_p tank_n gate_p gate_n buffer_fit
Nmixer gate_p gate_n lo_p lo_n if_p if_n mixer_fit
{parameters}
* IF load
Rif if_p if_n 1k
Cif if_p if_n 200f

* the transistor runs' tolerance; the default one loses 1% of gain in the IF poles
.options reltol=1e-4 method=gear
.tran 4p {record * 1e9:g}n 0 4p

.control
set num_threads=1
save v(if_p) v(if_n)
run
write model.raw
.endc
.end
""")


def model_if(folder, parameters, pin_dbm, tones, record):
    run_ngspice(model_deck(parameters, pin_dbm, tones, record), folder, "model")
    plot = find_plot(read_raw(folder / "model.raw"), "transient")
    return plot.scale, diff(plot, "v(if_p)", "v(if_n)")


def model_gain(folder, parameters, pin_dbm):
    t, v_if = model_if(folder, parameters, pin_dbm, 1, MODEL_RECORD)
    return conversion_gain_db(t, v_if, F_IF, emf_peak_for_dbm(pin_dbm), *MODEL_WINDOW)


def model_two_tone(folder, parameters, pin_dbm):
    t, v_if = model_if(folder, parameters, pin_dbm, 2, TWO_TONE_RECORD)
    return two_tone_amplitudes(t, v_if, *TWO_TONE_WINDOW)


# shares of third-order distortion, referred to the available input power

def iip3_dbm_at_port(amplitude_at_port):
    return available_power_dbm(2 * amplitude_at_port)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            # the trim bench's own search, so the model sees the codes a tester would set
            search = production_search(work / "trim", pool)
            code, step = search.code, search.step
            print(f"code = {code}")
            print(f"trim = {step}")

            # transistor sweeps and the chain record
            chain = pool.submit(chain_gain, work / f"chain_code{code}_step{step}", code, step)
            sweeps = [pool.submit(sweep_record, work / f"sweep{abs(level)}", code, step, level)
                      for level in SWEEP_LEVELS]
            records = [each.result() for each in sweeps]
            transistor_gain = chain.result()
        amplitudes = {name: np.array([record[0][name] for record in records]) for name in ("port", "tank", "gate", "if")}
        bias = records[0][1]
        for level, (amplitude, _) in zip(SWEEP_LEVELS, records):
            print(f"sweep {level:g} dBm: tank {amplitude['tank'] * 1e3:.3f} mV, gates {amplitude['gate'] * 1e3:.3f} mV, "
                  f"IF {amplitude['if'] * 1e3:.3f} mV, gain "
                  f"{20 * math.log10(amplitude['if'] / amplitude['port']):.3f} dB")

        # fits
        lna = fit_compression(amplitudes["port"], amplitudes["tank"])
        buffer = fit_compression(amplitudes["tank"], amplitudes["gate"])
        gate_max = HOLD_MARGIN * float(np.max(amplitudes["gate"]))
        v_diff, current = transconductor_sweep(work / "transconductor", bias)
        transconductor = fit_static(v_diff, current, gate_max)
        if_gain, quad = fit_after(transconductor, amplitudes["gate"], amplitudes["if"])
        pole = abs(1 / (1 + 1j * F_IF / IF_POLE)) ** 2
        r_conv = 2 * if_gain / (transconductor.a1 * pole)
        parameters = model_parameters(
            lna, buffer, transconductor, gate_max, r_conv, quad,
            if_max=HOLD_MARGIN * if_gain * float(np.max(amplitudes["gate"])),
            v_cm=bias["if_dc"], port_max=HOLD_MARGIN * float(np.max(amplitudes["port"])),
            tank_max=HOLD_MARGIN * float(np.max(amplitudes["tank"])))
        (work / "model_parameters.sp").write_text(parameters)

        # model runs
        gain = model_gain(work / "model_gain", parameters, MODEL_GAIN_LEVEL)
        tones = [model_two_tone(work / f"model_two_tone{abs(level)}", parameters, level) for level in TWO_TONE_LEVELS]
        iip3 = iip3_extrapolated(TWO_TONE_LEVELS, tones)
        compression = [model_gain(work / f"model_compression{abs(level)}", parameters, level)
                       for level in COMPRESSION_LEVELS]
        p1db = input_p1db_dbm(COMPRESSION_LEVELS, compression)

        # curves for the datasheet's plots
        curves = {
            "code": code,
            "trim": step,
            "sweep_dbm": list(SWEEP_LEVELS),
            "sweep_gain_db": [20 * math.log10(y / x) for x, y in zip(amplitudes["port"], amplitudes["if"])],
            "transistor_gain_db": transistor_gain,
            "compression_dbm": list(COMPRESSION_LEVELS),
            "compression_gain_db": compression,
            "two_tone_dbm": list(TWO_TONE_LEVELS),
            "two_tone_v": [[tone.fund_low, tone.fund_high, tone.im3_low, tone.im3_high] for tone in tones],
        }
        (work / "model_curves.json").write_text(json.dumps(curves, indent=1))
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # fitted parameters and the shares of IM3, each referred to the port
    ahead_of_gates = lna.a1 * buffer.a1
    print(f"lna_a1 = {lna.a1:.5g}")
    print(f"lna_a3 = {lna.a3:.5g}")
    print(f"lna_a5 = {lna.a5:.5g}")
    print(f"buffer_a1 = {buffer.a1:.5g}")
    print(f"buffer_a3 = {buffer.a3:.5g}")
    print(f"buffer_a5 = {buffer.a5:.5g}")
    print(f"transconductor_g1_ms = {transconductor.a1 * 1e3:.5g}")
    print(f"transconductor_g3 = {transconductor.a3:.5g}")
    print(f"transconductor_g5 = {transconductor.a5:.5g}")
    print(f"mixer_r_conv = {r_conv:.5g}")
    print(f"quad_b3 = {quad.a3:.5g}")
    print(f"quad_b5 = {quad.a5:.5g}")
    print(f"gain_ahead_of_gates_db = {20 * math.log10(ahead_of_gates):.3f}")
    print(f"share_lna_iip3_dbm = {iip3_dbm_at_port(lna.iip3_amplitude()):.3f}")
    print(f"share_buffer_iip3_dbm = {iip3_dbm_at_port(buffer.iip3_amplitude() / lna.a1):.3f}")
    print(f"share_transconductor_iip3_dbm = {iip3_dbm_at_port(transconductor.iip3_amplitude() / ahead_of_gates):.3f}")
    print(f"share_quad_if_iip3_dbm = {iip3_dbm_at_port(quad.iip3_amplitude() / (ahead_of_gates * if_gain)):.3f}")
    print(f"im3_slope = {iip3.im3_slope:.3f}")
    print(f"model_gain_db = {gain:.3f}")
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"iip3_dbm = {iip3.iip3_dbm:.3f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"gain_error_db = {abs(gain - transistor_gain):.3f}")


if __name__ == "__main__":
    main()
