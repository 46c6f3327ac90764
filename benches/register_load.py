"""Register bench, the chain at a code and trim loaded serially."""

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
from trim import (SimulationError, chain_gain, deck_circuit, run_ngspice,  # noqa: E402
                  split_control)

DECK = ROOT / "benches/register_load.sp"
RTL = ROOT / "rtl/tank_code_register.sv"
VVP = "tank_code_register.vvp"
GATES = [f"v(xdut.xbank.gate{bit})" for bit in range(4)]
TRIM_GATES = [f"v(trim{bit})" for bit in range(3)]
CODE_SOURCE = re.compile(r"^Vc[0-3]\s+code[0-3]\s+0\s.*\n", re.MULTILINE | re.IGNORECASE)
TRIM_SOURCE = re.compile(r"^Vt[0-2]\s+trim[0-2]\s+0\s.*\n", re.MULTILINE | re.IGNORECASE)

# The host sends 0011 110. Sent in reverse it loads code 7 and trim 4, with the fields swapped
# code 14 and trim 1 (or code 12 and trim 3 from a host that sends trim first), and without le
# the reset's code 8 and trim 4, so each of these faults changes both fields.
CODE = 3
TRIM = 6

RF_START_LINE = re.compile(r"^\.param t_rf=(\S+)\s*$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran\s+(\S+)\s+(\S+)(.*)$", re.MULTILINE | re.IGNORECASE)
# A d_cosim that cannot load its simulation or match its ports only warns, and ngspice runs on.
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


def register_deck(code, trim):
    """The register deck with the code and trim to send, the kit and cells from signoff, and the
    code and trim pins left to the register."""
    circuit = deck_circuit(DECK, code, step=trim)
    circuit, removed = CODE_SOURCE.subn("", circuit)
    if removed != 4:
        raise SimulationError(f"expected the four code sources of rx_bench.sp, found {removed}")
    circuit, removed = TRIM_SOURCE.subn("", circuit)
    if removed != 3:
        raise SimulationError(f"expected the three trim sources of rx_bench.sp, found {removed}")
    _, control = split_control(DECK)
    # record length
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


def received_code(t, gates, vdd, t_from, name="gate"):
    """Word from switch gates, bit 0 first, each of which must stay on one side of vdd/2 after t_from."""
    after = np.asarray(t) >= t_from
    if after.sum() < 2:
        raise SimulationError(f"the record holds fewer than two points after {t_from:.4g} s")
    code = 0
    for bit, gate in enumerate(gates):
        high = np.asarray(gate)[after] > vdd / 2
        if not (high.all() or not high.any()):
            raise SimulationError(f"{name}{bit} crosses vdd/2 after {t_from:.4g} s")
        code |= int(high[0]) << bit
    return code


def bit_errors(sent, received, width=4):
    return bin((sent ^ received) & ((1 << width) - 1)).count("1")


def register_figures(raw_path, t_rf, vdd):
    """Received code and trim, and the chain gain on the chain's window counted from t_rf."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale
    gates = [np.real(plot.vector(name)) for name in GATES]
    trim_gates = [np.real(plot.vector(name)) for name in TRIM_GATES]
    if_p, if_n = np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)"))
    code = received_code(t, gates, vdd, t_rf)
    trim = received_code(t, trim_gates, vdd, t_rf, "trim")
    start = whole_window(F_IF, RECORD)
    gain = conversion_gain_db(t - t_rf, if_p - if_n, F_IF, EMF_DIFF_PEAK, start, RECORD)
    check_settled(t - t_rf, if_p, if_n, start, RECORD)
    return code, trim, gain


def register_run(folder, code, trim):
    compile_register(folder)
    deck = register_deck(code, trim)
    run_ngspice(deck, folder, "register_load")
    check_cosim(folder / "register_load.log")
    return register_figures(folder / "register_load.raw", rf_start(deck),
                            float(os.environ["SIGNOFF_VDD"]))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        code, trim, gain = register_run(work / "register", CODE, TRIM)
        plain = chain_gain(work / "chain", CODE, TRIM)
    except (SimulationError, RawFileError, ValueError, OSError) as error:
        print(f"register bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"code_sent = {CODE}")
    print(f"code_received = {code}")
    print(f"code_errors = {bit_errors(CODE, code)}")
    print(f"trim_sent = {TRIM}")
    print(f"trim_received = {trim}")
    print(f"trim_errors = {bit_errors(TRIM, trim, 3)}")
    print(f"gain_db = {gain:.3f}")
    print(f"gain_plain_db = {plain:.3f}")
    print(f"gain_difference_db = {abs(gain - plain):.4f}")


if __name__ == "__main__":
    main()
