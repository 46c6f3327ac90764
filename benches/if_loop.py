"""IF common-mode loop bench: Tian's probe where the error amplifier meets the sources' gate."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfmeas import RawFileError, read_raw  # noqa: E402
from rfmeas.loopgain import loop_gain, phase_margin  # noqa: E402
from trim import SimulationError, resolve_includes, run_ngspice  # noqa: E402

RX = ROOT / "circuits/rx.sp"
IF_LOAD = ROOT / "circuits/if_load.sp"
BENCH_FRAGMENT = ROOT / "benches/rx_bench.sp"
OPEN_NAME = "rx_open"
AMPLIFIER_NET = "cm_out"
AMPLIFIER_PORT = "cm_out"
GATE_PORT = "ifs_gate"

# break nets
FORWARD = "ifs_gate"
RETURN = "cm_out"
SWEEP = "ac dec 20 100k 20g"
F_START = 100e3
F_STOP = 20e9
RAW = "if_loop.raw"


class CircuitError(ValueError):
    pass


# netlist rewriting

def logical_lines(text):
    """Physical lines grouped into SPICE lines, each group a list of physical lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def fields(group):
    joined = " ".join([group[0]] + [line[1:] for line in group[1:]])
    return joined.split()


def nodes_and_type(words):
    """Nodes and subcircuit name of an X instance, its parameters left out."""
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        return [], ""
    return positional[:-1], positional[-1]


def subckt_ports(text, name):
    for group in logical_lines(text):
        words = fields(group)
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise CircuitError(f"no '.subckt {name}' line")


def open_rx(rx_text, load_ports):
    """rx as rx_open, the IF load's amplifier output moved off the sources' gate net, and both nets
    made ports."""
    for port in (AMPLIFIER_PORT, GATE_PORT):
        if port not in load_ports:
            raise CircuitError(f"if_load has no {port} port (ports: {' '.join(load_ports)})")
    amplifier_index = load_ports.index(AMPLIFIER_PORT)
    gate_index = load_ports.index(GATE_PORT)

    groups = logical_lines(rx_text)
    inside = False
    header = None
    ends = None
    loads = []
    nets = set()
    for index, group in enumerate(groups):
        words = fields(group)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == "rx":
            inside = True
            header = index
            continue
        if not inside:
            continue
        if keyword == ".ends":
            ends = index
            break
        if keyword[0] in "*$":
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        if keyword[0] == "x":
            nodes, kind = nodes_and_type(words)
            if kind.lower() == "if_load":
                loads.append((index, words, nodes))

    if header is None or ends is None:
        raise CircuitError("rx.sp holds no complete '.subckt rx' ... '.ends' block")
    if not loads:
        raise CircuitError("rx has no if_load instance")
    if len(loads) > 1:
        raise CircuitError(f"rx has {len(loads)} if_load instances, so the break is ambiguous")
    load_index, load_words, load_nodes = loads[0]
    if len(load_nodes) != len(load_ports):
        raise CircuitError(f"{load_words[0]} has {len(load_nodes)} nodes, if_load has {len(load_ports)} ports")
    gate_net = load_nodes[gate_index]
    if load_nodes[amplifier_index].lower() != gate_net.lower():
        raise CircuitError(f"{load_words[0]} puts {AMPLIFIER_PORT} on {load_nodes[amplifier_index]} and "
                           f"{GATE_PORT} on {gate_net}, so rx does not close the loop on one net")

    rx_ports = fields(groups[header])[2:]
    if gate_net.lower() in (port.lower() for port in rx_ports):
        raise CircuitError(f"{gate_net} is already a port of rx")
    if AMPLIFIER_NET in nets or AMPLIFIER_NET in (port.lower() for port in rx_ports):
        raise CircuitError(f"rx already uses the net {AMPLIFIER_NET}")

    # header, load and .ends
    load_words = list(load_words)
    position = [word_index for word_index, word in enumerate(load_words) if "=" not in word][1 + amplifier_index]
    load_words[position] = AMPLIFIER_NET
    groups[load_index] = [" ".join(load_words)]
    groups[header] = [" ".join([".subckt", OPEN_NAME, *rx_ports, gate_net, AMPLIFIER_NET])]
    groups[ends] = [f".ends {OPEN_NAME}"]
    return "\n".join(line for group in groups for line in group) + "\n"


def open_bench_fragment(fragment_text, rx_open_text):
    """The shared fragment with rx_open in place of rx, its instance given the two break nets."""
    text = resolve_includes(fragment_text)
    include = re.compile(rf"^\.include\s+{re.escape(str(RX))}[ \t]*$", re.MULTILINE | re.IGNORECASE)
    text, count = include.subn(lambda _: rx_open_text.rstrip("\n") + "\n", text)
    if count != 1:
        raise CircuitError(f"expected one include of {RX.name} in the bench fragment, found {count}")

    groups = logical_lines(text)
    instances = []
    for index, group in enumerate(groups):
        words = fields(group)
        if words and words[0][0].lower() == "x" and nodes_and_type(words)[1].lower() == "rx":
            instances.append(index)
    if len(instances) != 1:
        raise CircuitError(f"expected one rx instance in the bench fragment, found {len(instances)}")
    words = fields(groups[instances[0]])
    nodes, _ = nodes_and_type(words)
    parameters = [word for word in words[1:] if "=" in word]
    groups[instances[0]] = [" ".join([words[0], *nodes, FORWARD, RETURN, OPEN_NAME, *parameters])]
    return "\n".join(line for group in groups for line in group) + "\n"


def bench_deck():
    load_ports = subckt_ports(IF_LOAD.read_text(), "if_load")
    rx_open_text = open_rx(RX.read_text(), load_ports)
    fragment = open_bench_fragment(BENCH_FRAGMENT.read_text(), rx_open_text)
    return f"""* Ampvane IF common-mode loop, broken at the sources' gate
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

{fragment}
* both ports terminated
.param rf_source=0 lo_on=0

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

* Tian's probe, series source from the sources' gate to the amplifier output, shunt into the gate
Vz {FORWARD} {RETURN} dc 0 ac 1
Iz 0 {FORWARD} dc 0 ac 0

.control
set num_threads=1
set appendwrite

* series injection
{SWEEP}
write {RAW} v({FORWARD}) v({RETURN})

* shunt injection
alter @vz[acmag] = 0
alter @iz[acmag] = 1
{SWEEP}
write {RAW} i(vz)
.endc
.end
"""


# loop gain

def loop_gain_from_raw(raw_path):
    """Frequency and loop gain from the two AC plots, series injection first."""
    plots = [plot for plot in read_raw(raw_path) if plot.name.lower().startswith("ac")]
    if len(plots) != 2:
        raise SimulationError(f"{raw_path} holds {len(plots)} AC plots, not the two injections")
    series, shunt = plots
    freq = series.scale
    if len(shunt.scale) != len(freq) or not np.allclose(shunt.scale, freq, rtol=1e-9):
        raise SimulationError(f"{raw_path}: the two injections have different frequencies")
    if len(freq) < 2 or abs(freq[0] / F_START - 1) > 1e-3 or abs(freq[-1] / F_STOP - 1) > 1e-2:
        raise SimulationError(f"{raw_path}: the sweep runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                              f"not {F_START:g} to {F_STOP:g} Hz")
    try:
        gain = loop_gain(series.vector(f"v({FORWARD})"), series.vector(f"v({RETURN})"),
                         shunt.vector("i(vz)"))
    except RawFileError as error:
        raise SimulationError(str(error)) from None
    return freq, gain


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        run_ngspice(bench_deck(), work, "if_loop")
        freq, gain = loop_gain_from_raw(work / RAW)
        margins = phase_margin(freq, gain)
    except (SimulationError, ValueError) as error:
        print(f"IF loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"phase_margin_deg = {margins.phase_margin_deg:.3f}")
    print(f"unity_gain_mhz = {margins.unity_gain_hz / 1e6:.4g}")
    # The gain is read at 100 kHz, only a few times below the dominant pole, so it is slightly under the DC gain.
    print(f"dc_loop_gain_db = {margins.low_frequency_gain_db:.3f}")
    if margins.gain_margin_db is not None:
        print(f"gain_margin_db = {margins.gain_margin_db:.3f}")


if __name__ == "__main__":
    main()
