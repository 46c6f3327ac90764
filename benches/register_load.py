"""Register bench: the trim search's tank code loaded through the code register, then the chain at it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from chain_post import EMF_DIFF_PEAK, F_IF, RECORD, check_settled, whole_window  # noqa: E402
from rfmeas import RawFileError, find_plot, read_raw  # noqa: E402
from rfmeas.tone import conversion_gain_db  # noqa: E402
from startup_post import BenchError, spice_number  # noqa: E402
from trim import (SimulationError, ac_gains, chain_gain, deck_circuit, pick_code,  # noqa: E402
                  run_ngspice, split_control)

DECK = ROOT / "benches/register_load.sp"
RTL = ROOT / "rtl/tank_code_register.sv"
VVP = "tank_code_register.vvp"
GATES = [f"v(xdut.xbank.gate{bit})" for bit in range(4)]
CODE_SOURCE = re.compile(r"^Vc[0-3]\s+code[0-3]\s+0\s.*\n", re.MULTILINE | re.IGNORECASE)
RF_START_LINE = re.compile(r"^\.param t_rf=(\S+)\s*$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran\s+(\S+)\s+(\S+)(.*)$", re.MULTILINE | re.IGNORECASE)
# a d_cosim that cannot load its simulation or match its ports only warns, and ngspice runs on
COSIM_TROUBLE = re.compile(r"^.*(?:unable to open input file|instance: \S+\s+message:).*$",
                           re.MULTILINE | re.IGNORECASE)


def rf_start(deck_text):
    found = RF_START_LINE.findall(deck_text)
    if len(found) != 1:
        raise SimulationError(f"expected one '.param t_rf=..' line, found {len(found)}")
    try:
        return spice_number(found[0])
    except BenchError:
        raise SimulationError(f"cannot read '{found[0]}' as a number") from None


def register_deck(code):
    """The register deck with the code to send, the kit and cells from signoff, and the code pins
    left to the register.

    The trim pins keep the reset step as levels, because the register carries no trim bits yet.
    """
    circuit = deck_circuit(DECK, code)
    circuit, removed = CODE_SOURCE.subn("", circuit)
    if removed != 4:
        raise SimulationError(f"expected the four code sources of rx_bench.sp, found {removed}")
    _, control = split_control(DECK)
    # the record runs a chain record past the RF start, so the IF loop settles before the window
    if len(TRAN_LINE.findall(control)) != 1:
        raise SimulationError(f"{DECK.name}: expected one tran line in its .control")
    stop = rf_start(circuit) + RECORD
    control = TRAN_LINE.sub(lambda match: f"tran {match.group(1)} {stop * 1e9:g}n{match.group(3)}", control)
    return circuit + control


def compile_register(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / VVP), str(RTL)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not (folder / VVP).is_file():
        raise SimulationError(f"iverilog failed on {RTL.name}: {result.stdout.strip()}")


def check_cosim(log_path):
    trouble = COSIM_TROUBLE.search(Path(log_path).read_text())
    if trouble:
        raise SimulationError(f"the register's co-simulation failed ({trouble.group(0).strip()}); "
                              f"see {log_path}")


def received_code(t, gates, vdd, t_from):
    """Code from the bank's switch gates, which must each stay on one side of vdd/2 after t_from."""
    after = np.asarray(t) >= t_from
    if after.sum() < 2:
        raise SimulationError(f"the record holds fewer than two points after {t_from:.4g} s")
    code = 0
    for bit, gate in enumerate(gates):
        high = np.asarray(gate)[after] > vdd / 2
        if not (high.all() or not high.any()):
            raise SimulationError(f"gate{bit} crosses vdd/2 after {t_from:.4g} s")
        code |= int(high[0]) << bit
    return code


def bit_errors(sent, received):
    return bin((sent ^ received) & 0xF).count("1")


def register_figures(raw_path, t_rf, vdd):
    """Received code, and the chain gain on the chain's window counted from t_rf."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    gates = [np.real(plot.vector(name)) for name in GATES]
    if_p, if_n = np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)"))
    code = received_code(t, gates, vdd, t_rf)
    start = whole_window(F_IF, RECORD)
    gain = conversion_gain_db(t - t_rf, if_p - if_n, F_IF, EMF_DIFF_PEAK, start, RECORD)
    check_settled(t - t_rf, if_p, if_n, start, RECORD)
    return code, gain


def register_run(folder, code):
    compile_register(folder)
    deck = register_deck(code)
    run_ngspice(deck, folder, "register_load")
    check_cosim(folder / "register_load.log")
    return register_figures(folder / "register_load.raw", rf_start(deck),
                            float(os.environ["SIGNOFF_VDD"]))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        gains = ac_gains(work / "ac")
        sent = pick_code(gains)
        print(f"code {sent} picked by the AC search at 27 C and 1.20 V, "
              f"{gains[sent]:.3f} dB to the transconductor gates")
        received, gain = register_run(work / f"register_code{sent}", sent)
        plain = chain_gain(work / f"chain_code{sent}", sent)
    except (SimulationError, RawFileError, ValueError, OSError) as error:
        print(f"register bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"code_sent = {sent}")
    print(f"code_received = {received}")
    print(f"code_errors = {bit_errors(sent, received)}")
    print(f"gain_db = {gain:.3f}")
    print(f"gain_plain_db = {plain:.3f}")
    print(f"gain_difference_db = {abs(gain - plain):.4f}")


if __name__ == "__main__":
    main()
