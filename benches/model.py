"""Model bench, the block model fitted to transistor sweeps."""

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
from rfmeas.blockfit import conversion_resistance, fit_cascade  # noqa: E402
from rfmeas.tone import conversion_gain_db, tone_phasor, window_mean  # noqa: E402
from rfmeas.twotone import (available_power_dbm, emf_peak_for_dbm, iip3_extrapolated, input_p1db_dbm,  # noqa: E402
                            two_tone_amplitudes)
from chain_post import RECORD, check_settled, whole_window  # noqa: E402
from startup_post import BenchError, spice_number  # noqa: E402
from trim import (SimulationError, chain_gain, deck_circuit, production_search, resolve_includes,  # noqa: E402
                  run_ngspice, split_control)

F_RF = 5.2e9
F_IF = 700e6

# transistor sweep
SWEEP_LEVELS = (-36, -32, -29, -26, -23, -21)
SWEEP_RECORD = RECORD
WINDOW = (whole_window(F_IF, SWEEP_RECORD), SWEEP_RECORD)
# The block model holds no common-mode loop, so its own single-tone records stay short.
MODEL_RECORD = 20e-9
MODEL_WINDOW = (10e-9, 20e-9)

# model two-tone
TWO_TONE_LEVELS = (-41, -38, -35)
TWO_TONE_RECORD = 105e-9
TWO_TONE_WINDOW = (55e-9, 105e-9)
MODEL_GAIN_LEVEL = -40
COMPRESSION_LEVELS = tuple(range(-40, -13))

# The transistor two-tone runs only at the corners where the model's IIP3 is held to it, because
# each record costs about five chain records.
CHECK_CORNERS = ("ss_hot_bcs",)
CHECK_LEVELS = (-41, -35)
# settling transient, -55 dBc
CHECK_SETTLING = 50e-9
SLOPE_RANGE = (2.7, 3.3)

# LO source of the benches
PORTS = ROOT / "benches/ports.sp"
# the nominal LO line, whose amplitude is written out; the offset line's amplitude is an expression
LO_SOURCE_LINE = re.compile(r"^Vlo_p\s+los_p\s+0\s+sin\(0\s+([0-9.]+[a-z]*)\s", re.MULTILINE | re.IGNORECASE)
LO_TERMINATION = 100.0
LO_SOURCE = 50.0


def lo_emf_side(path=PORTS):
    found = LO_SOURCE_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path}: expected one Vlo_p sine source, found {len(found)}")
    try:
        return spice_number(found[0])
    except (BenchError, ValueError):
        raise SimulationError(f"{path}: cannot read the LO amplitude '{found[0]}'") from None


LO_EMF_SIDE = lo_emf_side()
LO_AMPLITUDE = 2 * LO_EMF_SIDE * LO_TERMINATION / (LO_TERMINATION + LO_SOURCE)
# Both IF poles of the mixer model are fixed at about the IF load's own pole. The records hold the
# IF at 700 MHz alone, which cannot tell the pole from r_conv, so r_conv absorbs their loss there.
IF_POLE = 2.0e9
# Each polynomial is held beyond this multiple of the largest amplitude its fit saw.
HOLD_MARGIN = 1.5

LEVEL_LINE = re.compile(r"^\.param pin_dbm=\S+ second_tone=\S+ record=\S+$", re.MULTILINE)
RUN_LINE = re.compile(r"^run$", re.MULTILINE)
JOBS = int(os.environ.get("MODEL_JOBS", "3"))

# Transconductor devices are found by their nets, because extraction renames them.
CORE = "mixer_core"
TRANSCONDUCTOR_NETS = {"p": ("tail_p", "g_p", "vss", "vss"), "n": ("tail_n", "g_n", "vss", "vss")}
TRANSCONDUCTOR_MODEL = "sg13_lv_nmos"
CORE_PATH = "xdut.xmix.xcore"


def diff(plot, positive, negative):
    return np.real(plot.vector(positive)) - np.real(plot.vector(negative))


def half_emf(pin_dbm):
    """Differential peak across a matched 100 Ohm port, half the source EMF."""
    return 0.5 * emf_peak_for_dbm(pin_dbm)


# transistor records

def set_line(text, pattern, line):
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"expected one line matching {pattern.pattern}")
    return pattern.sub(line, text)


def transconductor_devices(netlist_text):
    """Instance names of the transconductor on each side of the core in a netlist."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {side: [] for side in TRANSCONDUCTOR_NETS}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == CORE
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5] == TRANSCONDUCTOR_MODEL:
            for side, nets in TRANSCONDUCTOR_NETS.items():
                if tuple(words[1:5]) == nets:
                    found[side].append(words[0].lower())
    missing = [side for side, names in found.items() if not names]
    if missing:
        raise SimulationError(f"no transconductor device of {CORE} on side {', '.join(missing)} in the netlist")
    return found


def channel_probe(name):
    # PSP's ids counts the multiplier and flows into the drain.
    return f"@n.{CORE_PATH}.{name}.n{TRANSCONDUCTOR_MODEL}[ids]"


def record_deck(code, step, pin_dbm, tones, record, saves=()):
    deck_path = ROOT / "benches/twotone.sp"
    _, control = split_control(deck_path)
    if saves:
        control = set_line(control, RUN_LINE, "save " + " ".join(saves) + "\nrun")
    deck = set_line(deck_circuit(deck_path, code, step), LEVEL_LINE,
                    f".param pin_dbm={pin_dbm:g} second_tone={tones - 1} record={record * 1e9:g}n")
    return deck + control


def block_amplitudes(t, vector, devices):
    """Fundamental peak amplitudes at the block boundaries over the settled window of a sweep record."""
    start, stop = WINDOW

    def tone(wave, freq):
        return abs(tone_phasor(t, wave, freq, start, stop))

    current = {side: sum(vector(f"i({channel_probe(name)})") for name in names) for side, names in devices.items()}
    return {
        "tank": tone(vector("v(xdut.tank_p)") - vector("v(xdut.tank_n)"), F_RF),
        "gate": tone(vector("v(xdut.xmix.gm_p)") - vector("v(xdut.xmix.gm_n)"), F_RF),
        "current": tone(current["p"] - current["n"], F_RF),
        "if": tone(vector("v(if_p)") - vector("v(if_n)"), F_IF),
    }


def sweep_record(folder, code, step, pin_dbm, devices):
    saves = [channel_probe(name) for names in devices.values() for name in names]
    run_ngspice(record_deck(code, step, pin_dbm, 1, SWEEP_RECORD, saves), folder, "sweep")
    plot = find_plot(read_raw(folder / "twotone.raw"), "transient")
    t = plot.scale
    if_p, if_n = np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)"))
    check_settled(t, if_p, if_n, *WINDOW)
    amplitude = block_amplitudes(t, lambda name: np.real(plot.vector(name)), devices)
    amplitude["port"] = half_emf(pin_dbm)
    return amplitude, 0.5 * window_mean(t, if_p + if_n, *WINDOW)


def two_tone_from_raw(raw_path):
    """Tone and IM3 amplitudes over the last 50 ns of a 105 ns transistor record."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    stop = float(t[-1])
    if stop < TWO_TONE_RECORD * (1 - 1e-6):
        raise SimulationError(f"{raw_path}: the record ends at {stop:.4g} s, short of {TWO_TONE_RECORD:.4g} s")
    start = stop - (TWO_TONE_WINDOW[1] - TWO_TONE_WINDOW[0])
    if start < CHECK_SETTLING:
        raise SimulationError(f"{raw_path}: the window from {start:.4g} s starts inside the settling")
    return two_tone_amplitudes(t, diff(plot, "v(if_p)", "v(if_n)"), start, stop)


def two_tone_record(folder, code, step, pin_dbm):
    run_ngspice(record_deck(code, step, pin_dbm, 2, TWO_TONE_RECORD), folder, "two_tone")
    return two_tone_from_raw(folder / "twotone.raw")


def transistor_iip3(levels, tones):
    """IIP3 of the transistor two-tone, which must lie on the 3:1 line."""
    if len(tones) != len(levels):
        raise SimulationError(f"{len(tones)} transistor two-tone records for {len(levels)} levels")
    fit = iip3_extrapolated(levels, tones)
    if not SLOPE_RANGE[0] <= fit.im3_slope <= SLOPE_RANGE[1]:
        raise SimulationError(f"the transistor IM3 slope {fit.im3_slope:.2f} lies off the 3:1 line")
    return fit


def iip3_difference(model_iip3_dbm, transistor_iip3_dbm):
    return model_iip3_dbm - transistor_iip3_dbm


# model runs

def model_parameters(cascade, r_conv, gate_max, if_max, v_cm, port_max, tank_max):
    def poly(fit):
        return f"a1={fit.a1:.8g} a3={fit.a3:.8g} a5={fit.a5:.8g}"
    transconductor = cascade.transconductor
    return (f".model lna_fit ampvane_lna {poly(cascade.lna)} x_max={port_max:.6g}\n"
            f".model buffer_fit ampvane_buffer {poly(cascade.buffer)} x_max={tank_max:.6g}\n"
            f".model mixer_fit ampvane_mixer g1={transconductor.a1:.8g} g3={transconductor.a3:.8g} "
            f"g5={transconductor.a5:.8g} gate_max={gate_max:.6g} r_lo={LO_TERMINATION:g} "
            f"lo_amp={LO_AMPLITUDE:.6g} r_conv={r_conv:.8g} f_pole={IF_POLE:g} b3={cascade.quad.a3:.8g} "
            f"b5={cascade.quad.a5:.8g} if_max={if_max:.6g} v_cm={v_cm:.6g}\n")


def model_deck(parameters, pin_dbm, tones, record):
    emf_side = half_emf(pin_dbm)
    second = emf_side if tones == 2 else 0.0
    # The levels are written out rather than set as rf_emf, so ngspice reads them exactly as
    # before. The LO comes from the benches' ports.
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


def iip3_dbm_at_port(amplitude_at_port):
    return available_power_dbm(2 * amplitude_at_port)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        check = os.environ["SIGNOFF_CORNER"] in CHECK_CORNERS
        devices = transconductor_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        with ThreadPoolExecutor(JOBS) as pool:
            # trim search
            search = production_search(work / "trim", pool)
            code, step = search.code, search.step
            print(f"code = {code}")
            print(f"trim = {step}")

            # longest runs first
            checks = [pool.submit(two_tone_record, work / f"two_tone{abs(level)}", code, step, level)
                      for level in (CHECK_LEVELS if check else ())]
            chain = pool.submit(chain_gain, work / f"chain_code{code}_step{step}", code, step)
            sweeps = [pool.submit(sweep_record, work / f"sweep{abs(level)}", code, step, level, devices)
                      for level in SWEEP_LEVELS]
            records = [each.result() for each in sweeps]
            transistor_gain = chain.result()
            transistor_tones = [each.result() for each in checks]
        amplitudes = {name: np.array([record[0][name] for record in records])
                      for name in ("port", "tank", "gate", "current", "if")}
        v_cm = records[0][1]
        for level, (amplitude, _) in zip(SWEEP_LEVELS, records):
            print(f"sweep {level:g} dBm: tank {amplitude['tank'] * 1e3:.3f} mV, gates {amplitude['gate'] * 1e3:.3f} mV, "
                  f"transconductor {amplitude['current'] * 1e3:.4f} mA, IF {amplitude['if'] * 1e3:.3f} mV, gain "
                  f"{20 * math.log10(amplitude['if'] / amplitude['port']):.3f} dB")

        # fits
        cascade = fit_cascade(amplitudes["port"], amplitudes["tank"], amplitudes["gate"], amplitudes["current"],
                              amplitudes["if"])
        r_conv = conversion_resistance(cascade.if_gain, cascade.transconductor.a1, F_IF, IF_POLE)
        largest = {name: float(np.max(values)) for name, values in amplitudes.items()}
        parameters = model_parameters(
            cascade, r_conv, gate_max=HOLD_MARGIN * largest["gate"],
            if_max=HOLD_MARGIN * cascade.if_gain * largest["gate"], v_cm=v_cm,
            port_max=HOLD_MARGIN * largest["port"], tank_max=HOLD_MARGIN * largest["tank"])
        (work / "model_parameters.sp").write_text(parameters)

        # model runs
        gain = model_gain(work / "model_gain", parameters, MODEL_GAIN_LEVEL)
        tones = [model_two_tone(work / f"model_two_tone{abs(level)}", parameters, level) for level in TWO_TONE_LEVELS]
        iip3 = iip3_extrapolated(TWO_TONE_LEVELS, tones)
        compression = [model_gain(work / f"model_compression{abs(level)}", parameters, level)
                       for level in COMPRESSION_LEVELS]
        p1db = input_p1db_dbm(COMPRESSION_LEVELS, compression)
        transistor = transistor_iip3(CHECK_LEVELS, transistor_tones) if check else None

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
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # fitted parameters
    for name, fit in (("lna", cascade.lna), ("buffer", cascade.buffer)):
        print(f"{name}_a1 = {fit.a1:.5g}")
        print(f"{name}_a3 = {fit.a3:.5g}")
        print(f"{name}_a5 = {fit.a5:.5g}")
    print(f"transconductor_g1_ms = {cascade.transconductor.a1 * 1e3:.5g}")
    print(f"transconductor_g3 = {cascade.transconductor.a3:.5g}")
    print(f"transconductor_g5 = {cascade.transconductor.a5:.5g}")
    print(f"mixer_r_conv = {r_conv:.5g}")
    print(f"mixer_if_pole_fixed_ghz = {IF_POLE / 1e9:g}")
    print(f"quad_b3 = {cascade.quad.a3:.5g}")
    print(f"quad_b5 = {cascade.quad.a5:.5g}")
    print(f"gain_ahead_of_gates_db = {20 * math.log10(cascade.gain_ahead_of_gates()):.3f}")

    # IM3 shares
    for name, amplitude in cascade.iip3_shares().items():
        print(f"share_{name}_iip3_dbm = {iip3_dbm_at_port(amplitude):.3f}")

    print(f"im3_slope = {iip3.im3_slope:.3f}")
    print(f"model_gain_db = {gain:.3f}")
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"iip3_dbm = {iip3.iip3_dbm:.3f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"gain_error_db = {abs(gain - transistor_gain):.3f}")
    if transistor is not None:
        difference = iip3_difference(iip3.iip3_dbm, transistor.iip3_dbm)
        print(f"transistor_iip3_dbm = {transistor.iip3_dbm:.3f}")
        print(f"transistor_im3_slope = {transistor.im3_slope:.3f}")
        print(f"model_iip3_difference_db = {difference:.3f}")
        print(f"model_iip3_error_db = {abs(difference):.3f}")


if __name__ == "__main__":
    main()
