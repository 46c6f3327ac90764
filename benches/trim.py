"""Trim bench, code and step chosen at 27 C and 1.20 V."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from chain_post import F_IF, F_LO, F_RF, chain_figures  # noqa: E402
from rfmeas import RawFileError, find_plot, read_raw  # noqa: E402
from rfmeas.trim import (RESET_STEP, STEPS, TARGET_DB, choose_trim, next_trim_steps,  # noqa: E402
                         pick_code)

RESET_CODE = 8
CODES = range(16)
# tester conditions
PRODUCTION_TEMP = 27.0
PRODUCTION_VDD = 1.2
TEMP_TOLERANCE = 0.01
VDD_TOLERANCE = 1e-4
# band edges at 750 MHz IF
BAND = {
    "gain_db": (F_RF, F_LO),
    "gain_low_edge_db": (5.15e9, 4.4e9),
    "gain_high_edge_db": (5.35e9, 4.6e9),
}
# half the match deck's EMF
HALF_EMF_DIFF = 0.5
GATE_P = "v(xdut.xmix.gm_p)"
GATE_N = "v(xdut.xmix.gm_n)"
# temperature and supply probes
TEMP_PROBE = "v(trim_temp)"
SUPPLY_PROBE = "v(sup)"
PROBE_LINE = "Btrim_temp trim_temp 0 v=temper"
PARAM_LINE = re.compile(r"^\.param c0=\S+ c1=\S+ c2=\S+ c3=\S+$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
TRAN_LINE = re.compile(r"^tran\s.*$", re.MULTILINE | re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)
# parallel chain runs
JOBS = 3


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float


PRODUCTION = Conditions(PRODUCTION_TEMP, PRODUCTION_VDD)


@dataclass
class Search:
    code: int
    step: int
    code_gains: dict
    step_gains: dict


def corner_conditions():
    return Conditions(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))


def bits(code, width=4):
    return [(code >> bit) & 1 for bit in range(width)]


def code_params(code):
    return "\n".join(f"alterparam c{bit}={value}" for bit, value in enumerate(bits(code)))


def split_control(deck_path):
    text = Path(deck_path).read_text()
    cut = text.lower().index("\n.control") + 1
    return text[:cut], text[cut:]


def resolve_includes(text):
    """Includes made absolute, with the bench fragment inlined, because ngspice looks for a
    fragment's own relative includes beside it and not in the project root."""
    def replace(match):
        path = ROOT / match.group(1)
        if path.parent == ROOT / "benches":
            return resolve_includes(path.read_text())
        return f".include {path}"
    return INCLUDE_LINE.sub(replace, text)


def deck_circuit(deck_path, code, step=None, conditions=None, params=None):
    """The deck up to its .control, with the kit and cells from signoff and the code set.

    A step sets the trim levels, params are set after the deck's own, and conditions set the
    temperature and supply last, over the header's.
    """
    circuit, _ = split_control(deck_path)
    if len(PARAM_LINE.findall(circuit)) != 1:
        raise SimulationError(f"{deck_path}: expected one '.param c0=.. c1=.. c2=.. c3=..' line")
    values = " ".join(f"c{bit}={value}" for bit, value in enumerate(bits(code)))
    circuit = PARAM_LINE.sub(f".param {values}", circuit)
    circuit = resolve_includes(circuit)
    title, _, body = circuit.partition("\n")

    tail = [PROBE_LINE]
    if step is not None:
        if step not in STEPS:
            raise SimulationError(f"trim step {step} lies outside {STEPS[0]} to {STEPS[-1]}")
        tail.append(".param " + " ".join(f"t{bit}={value}" for bit, value in enumerate(bits(step, 3))))
    if params:
        tail.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    if conditions is not None:
        tail += [f".temp {conditions.temp:g}", f".param vdd={conditions.vdd:g}"]
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n" + "\n".join(tail) + "\n")


def run_ngspice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    bad = ERROR_LINE.search(result.stdout)
    if result.returncode != 0 or bad:
        what = bad.group(0).strip() if bad else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed in {deck} ({what}); see {log}")


def check_conditions(plots, wanted, probes=(TEMP_PROBE, SUPPLY_PROBE)):
    """The probes of every plot must read the wanted temperature and supply at every point."""
    if not plots:
        raise SimulationError("no plot to read the temperature and supply from")
    for plot in plots:
        try:
            temp, supply = (np.real(plot.vector(name)) for name in probes)
        except RawFileError as error:
            raise SimulationError(f"the run cannot show its temperature and supply: {error}") from None
        if len(temp) == 0 or len(supply) == 0:
            raise SimulationError(f"plot {plot.name} holds no probe points")
        held = np.max(np.abs(temp - wanted.temp)) <= TEMP_TOLERANCE and np.max(np.abs(supply - wanted.vdd)) <= VDD_TOLERANCE
        if not held:
            raise SimulationError(
                f"{plot.name} ran at {np.min(temp):g} to {np.max(temp):g} C and {np.min(supply):.4f} to "
                f"{np.max(supply):.4f} V, not {wanted.temp:g} C and {wanted.vdd:.2f} V; a header the deck "
                "cannot override fails the bench")


# tank code

def ac_gains(folder, conditions=PRODUCTION):
    """AC gain in dB from half the source EMF to the transconductor gates, for each code, at the reset step."""
    # The probes are copied under names of their own, because ngspice writes an operating point's
    # scale beside the vectors named, and that scale may be either probe.
    probes = ["op", f"let op_temp = {TEMP_PROBE}", f"let op_supply = {SUPPLY_PROBE}", "write trim_op.raw op_temp op_supply"]
    # One run with alterparam and reset keeps a mismatch sample's draw over the codes.
    control = ["set num_threads=1", "set appendwrite", *probes]
    for code in CODES:
        control += [f"* code {code}", code_params(code), "reset",
                    f"ac lin 1 {F_RF:g} {F_RF:g}", f"write trim_ac.raw {GATE_P} {GATE_N}"]
    control += probes
    deck = deck_circuit(ROOT / "benches/match.sp", 0, RESET_STEP, conditions)
    deck += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    run_ngspice(deck, folder, "trim_ac")
    operating_points = [plot for plot in read_raw(folder / "trim_op.raw") if plot.name.lower().startswith("operating")]
    if len(operating_points) != 2:
        raise SimulationError(f"trim_op.raw holds {len(operating_points)} operating points, not 2")
    check_conditions(operating_points, conditions, ("op_temp", "op_supply"))
    return ac_gains_from_raw(folder / "trim_ac.raw")


def ac_gains_from_raw(raw_path):
    """Gains in dB by code from the AC plots of trim_ac.raw, which hold the codes in order."""
    plots = [plot for plot in read_raw(raw_path) if plot.name.lower().startswith("ac")]
    if len(plots) != len(CODES):
        raise SimulationError(f"trim_ac.raw holds {len(plots)} AC plots, not {len(CODES)}")
    gains = {}
    for code, plot in zip(CODES, plots):
        freq = plot.scale
        if len(freq) != 1 or abs(freq[0] - F_RF) > 1.0:
            raise SimulationError(f"AC plot of code {code} is not the single point at {F_RF:g} Hz")
        gate = plot.vector(GATE_P)[0] - plot.vector(GATE_N)[0]
        gains[code] = float(20 * np.log10(abs(gate) / HALF_EMF_DIFF))
    return gains


# chain

def chain_deck(code, step=None, band=(F_RF, F_LO), conditions=None):
    deck_path = ROOT / "benches/chain.sp"
    _, control = split_control(deck_path)
    if len(TRAN_LINE.findall(control)) != 1:
        raise SimulationError(f"{deck_path}: expected one tran line in its .control")
    control = TRAN_LINE.sub(lambda match: f"save {TEMP_PROBE} {SUPPLY_PROBE}\n{match.group(0)}", control)
    f_rf, f_lo = band
    circuit = deck_circuit(deck_path, code, step, conditions, {"f_rf": f"{f_rf:.6g}", "f_lo": f"{f_lo:.6g}"})
    return circuit + control


def chain_gain(folder, code, step=None, band=(F_RF, F_LO), conditions=None):
    """Chain gain in dB from a chain run, at the corner's own temperature and supply unless conditions set them."""
    run_ngspice(chain_deck(code, step, band, conditions), folder, "chain")
    raw = folder / "chain.raw"
    check_conditions([find_plot(read_raw(raw), "transient")], conditions or corner_conditions())
    f_rf, f_lo = band
    return chain_figures(raw, f_rf, f_lo, abs(f_rf - f_lo))["gain_db"]


def production_search(work, pool, after_first_batch=None):
    """Tank code by AC gain, then the trim step by chain gain, both at 27 C and 1.20 V.

    after_first_batch is called with the code once the first chain runs are queued, so a caller can
    queue runs of its own for the workers that a later, smaller batch leaves free.
    """
    code_gains = ac_gains(work / "ac")
    code = pick_code(code_gains)
    found = {}
    while True:
        steps = next_trim_steps(found)
        if not steps:
            break
        runs = {step: pool.submit(chain_gain, work / f"search_step{step}", code, step, conditions=PRODUCTION)
                for step in steps}
        if after_first_batch is not None and not found:
            after_first_batch(code)
        found.update((step, run.result()) for step, run in runs.items())
    return Search(code, choose_trim(found), code_gains, found)


def untrimmed_is_searched(code):
    """At the tester's conditions the search's run at the reset step and code 8 is the untrimmed chain."""
    return corner_conditions() == PRODUCTION and code == RESET_CODE


def corner_readings(work, pool, search, untrimmed=None):
    """Band readings at the chosen codes and the gain at the reset codes, at the corner's own conditions.

    A corner at the tester's conditions takes its readings at 5.2 GHz from the search runs, and
    untrimmed may be a run at the reset codes already queued.
    """
    readings = {}
    if corner_conditions() == PRODUCTION:
        readings["gain_db"] = search.step_gains[search.step]
    if untrimmed_is_searched(search.code):
        readings["gain_untrimmed_db"] = search.step_gains[RESET_STEP]

    runs = {name: pool.submit(chain_gain, work / f"chain_{name.removesuffix('_db')}", search.code, search.step, band)
            for name, band in BAND.items() if name not in readings}
    if untrimmed is not None:
        runs["gain_untrimmed_db"] = untrimmed
    elif "gain_untrimmed_db" not in readings:
        runs["gain_untrimmed_db"] = pool.submit(chain_gain, work / "chain_untrimmed", RESET_CODE, RESET_STEP)
    readings.update((name, run.result()) for name, run in runs.items())
    return readings


def trimmed_record(work, search):
    """Folder of the chain record at the chosen codes, 5.2 GHz and the corner's own conditions."""
    if corner_conditions() == PRODUCTION:
        return work / f"search_step{search.step}"
    return work / "chain_gain"


def print_search(search):
    for code in CODES:
        mark = " (chosen)" if code == search.code else ""
        print(f"code {code:2d}: AC gain to the transconductor gates {search.code_gains[code]:.3f} dB at "
              f"{PRODUCTION_TEMP:g} C and {PRODUCTION_VDD:.2f} V{mark}")
    for step in sorted(search.step_gains):
        mark = " (chosen)" if step == search.step else ""
        print(f"trim step {step}: chain gain {search.step_gains[step]:.3f} dB at code {search.code}, "
              f"{PRODUCTION_TEMP:g} C and {PRODUCTION_VDD:.2f} V, target {TARGET_DB:g} dB{mark}")
    if search.step in (STEPS[0], STEPS[-1]):
        print(f"design failure: the chosen trim step {search.step} is at the end of its range")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            # untrimmed chain
            queued = []

            def queue_untrimmed(code):
                if not untrimmed_is_searched(code):
                    queued.append(pool.submit(chain_gain, work / "chain_untrimmed", RESET_CODE, RESET_STEP))

            search = production_search(work, pool, queue_untrimmed)
            print_search(search)
            readings = corner_readings(work, pool, search, queued[0] if queued else None)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    if not all(math.isfinite(value) for value in readings.values()):
        print(f"trim bench failed: a reading is not a number ({readings})", file=sys.stderr)
        sys.exit(1)
    print(f"code = {search.code}")
    print(f"trim = {search.step}")
    for name in ("gain_db", "gain_untrimmed_db", "gain_low_edge_db", "gain_high_edge_db"):
        print(f"{name} = {readings[name]:.3f}")

    # trimmed chain currents
    try:
        currents = chain_figures(trimmed_record(work, search) / "chain.raw", F_RF, F_LO, abs(F_RF - F_LO))
    except (RawFileError, ValueError, KeyError, OSError) as error:
        print(f"trim bench failed: no currents from the trimmed chain ({error})", file=sys.stderr)
        sys.exit(1)
    print(f"idd_ma = {currents['idd_ma']:.3f}")
    print(f"iq_ma = {currents['iq_ma']:.3f}")


if __name__ == "__main__":
    main()
