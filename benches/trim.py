"""Trim bench: tank-code search in AC, then the chain at the picked code and at code 8."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from chain_post import chain_figures  # noqa: E402
from rfmeas import read_raw  # noqa: E402
from rfmeas.trim import pick_code  # noqa: E402

RESET_CODE = 8
CODES = range(16)
F_RF = 5.2e9
# the match deck drives 0.5 V per side in antiphase: 1 V differential EMF, of which half
# is the voltage across a matched 100 Ohm port
HALF_EMF_DIFF = 0.5
GATE_P = "v(xdut.xmix.gm_p)"
GATE_N = "v(xdut.xmix.gm_n)"
PARAM_LINE = re.compile(r"^\.param c0=\S+ c1=\S+ c2=\S+ c3=\S+$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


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


def deck_circuit(deck_path, code):
    """The deck up to its .control, with the kit and cells from signoff and the code set."""
    circuit, _ = split_control(deck_path)
    if len(PARAM_LINE.findall(circuit)) != 1:
        raise SimulationError(f"{deck_path}: expected one '.param c0=.. c1=.. c2=.. c3=..' line")
    values = " ".join(f"c{bit}={value}" for bit, value in enumerate(bits(code)))
    circuit = PARAM_LINE.sub(f".param {values}", circuit)
    circuit = resolve_includes(circuit)
    title, _, body = circuit.partition("\n")
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")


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


def ac_gains(folder):
    """AC gain in dB from half the source EMF to the transconductor gates, for each code."""
    # one run with alterparam and reset, so a mismatch sample keeps its draw over the codes
    control = ["set num_threads=1", "set appendwrite"]
    for code in CODES:
        control += [f"* code {code}", code_params(code), "reset",
                    f"ac lin 1 {F_RF:g} {F_RF:g}", f"write trim_ac.raw {GATE_P} {GATE_N}"]
    deck = deck_circuit(ROOT / "benches/match.sp", 0)
    deck += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    run_ngspice(deck, folder, "trim_ac")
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


def chain_gain(folder, code):
    deck_path = ROOT / "benches/chain.sp"
    _, control = split_control(deck_path)
    run_ngspice(deck_circuit(deck_path, code) + control, folder, "chain")
    return chain_figures(folder / "chain.raw")["gain_db"]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        gains = ac_gains(work / "ac")
        code = pick_code(gains)
        for each in CODES:
            mark = " (picked)" if each == code else ""
            print(f"code {each:2d}: AC gain to the transconductor gates {gains[each]:.3f} dB{mark}")
        trimmed = chain_gain(work / f"chain_code{code}", code)
        untrimmed = trimmed if code == RESET_CODE else chain_gain(work / "chain_code8", RESET_CODE)
    except (SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    if code == RESET_CODE:
        print("the picked code is the reset code, so one chain run serves both figures")
    print(f"code = {code}")
    print(f"gain_db = {trimmed:.3f}")
    print(f"gain_untrimmed_db = {untrimmed:.3f}")


if __name__ == "__main__":
    main()
