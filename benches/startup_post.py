"""Post of the start-up bench, and with --saves the list of supply taps for its deck."""

import os
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeas import RawFileError, find_plot, read_raw  # noqa: E402
from rfmeas.tone import window_mean  # noqa: E402

CIRCUITS = ROOT / "circuits"
TOP_CELL = "rx"
TOP_PATH = "xdut"
SUPPLY_PORT = "vdd"

# stages by device path
# A device on vdd that no pattern places, or that two stages claim, stops the bench, so a new
# device cannot move its current into another stage unnoticed.
STAGE_OF_DEVICE = (
    ("xlna.*", "lna"),
    ("xbuf.*", "buffer"),
    ("xbias.*", "bias"),
    ("xload.xrl_*", "load"),
    ("xload.xms_*", "if_sources"),
    ("xload.xma*", "if_loop"),
    ("xload.xrref", "if_loop"),
    ("xload.xcc", "if_loop"),
    ("xbank.*", "capbank"),
    ("xcdec*", "decoupling"),
)
# The mixer is not walked, because its core may be the extracted netlist, whose device names the
# schematic does not know. Its transconductor current is what the supply has left.
REMAINDER_INSTANCE = "xmix"
REMAINDER_STAGE = "transconductor"
# quad current stages
QUAD_STAGES = ("load", "if_sources")
MEASURED_STAGES = ("lna", "buffer", "bias", "load", "if_sources", "if_loop")
REPORTED_STAGES = ("lna", "buffer", "transconductor", "quad", "if_sources", "if_loop")
STEP_STAGES = ("lna", "quad")
IF_NODES = ("v(if_p)", "v(if_n)")
REFERENCE_NODE = "v(iref)"

MOS_CELLS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos",
             "sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
RESISTOR_CELLS = ("rppd", "rsil", "rhigh")
CAP_CELLS = ("cap_cmim", "cap_rfcmim")
COIL_CELL = "coil"

# settling after the ramp
SETTLE_TIME = 2e-6
# averaging window
SAMPLE_WINDOW = 20e-9
# final value window
FINAL_WINDOW = 0.2e-6
# A step under 0.25% of the current is within the solver's tolerance several times over.
SMALLEST_STEP = 0.0025
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OP_FAILED = re.compile(r"gmin stepping failed|source stepping failed|transient op|"
                       r"operating point.*(not|fail)|no convergence", re.IGNORECASE)
OP_MARK = "operating point at full supply"
RAMP_MARK = "supply ramp from zero"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tap:
    """One device terminal on vdd: the vector to save and the sign that makes current from vdd positive."""

    stage: str
    device: str
    save: str
    vector: str
    sign: float


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder=CIRCUITS):
    """Every .subckt of the project's circuits: name to (ports, instance lines)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
                if words[1] in cells:
                    raise BenchError(f"{path}: subcircuit {words[1]} is defined twice")
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(f"{path}: .ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not words[0].startswith("."):
                current[2].append(words)
    if TOP_CELL not in cells:
        raise BenchError(f"no subcircuit {TOP_CELL} under {folder}")
    return cells


def instance_nodes(words):
    """Nodes and cell of an X line, which ends its nodes with the cell name before any parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def stage_of(device):
    """Stage of a device given by its path from the rx instance: the one stage whose patterns match it."""
    inside = device.removeprefix(f"{TOP_PATH}.")
    stages = {stage for pattern, stage in STAGE_OF_DEVICE if fnmatchcase(inside, pattern)}
    if not stages:
        raise BenchError(f"{device} is on vdd and belongs to no stage")
    if len(stages) > 1:
        raise BenchError(f"{device} is claimed by the stages {', '.join(sorted(stages))}")
    return stages.pop()


def two_terminal_tap(device, nodes, supply_nets, save, vector, sign):
    """Tap of a device whose current runs from nodes[0] to nodes[1] when sign times the vector is positive."""
    if nodes[0] in supply_nets and nodes[1] not in supply_nets:
        return [Tap(stage_of(device), device, save, vector, sign)]
    if nodes[1] in supply_nets and nodes[0] not in supply_nets:
        return [Tap(stage_of(device), device, save, vector, -sign)]
    return []


def device_taps(cells, instances, path, supply_nets):
    """Taps of the devices that touch a supply net, through the project's own subcircuits."""
    taps = []
    for words in instances:
        name = words[0]
        kind = name[0]
        here = f"{path}.{name}"

        if kind == "x":
            nodes, child = instance_nodes(words)
            if not any(node in supply_nets for node in nodes):
                continue
            if here == f"{TOP_PATH}.{REMAINDER_INSTANCE}":
                continue
            if child in MOS_CELLS:
                drain, _, source, _ = nodes
                inner = f"@n.{here}.{MOS_CELLS[child]}[ids]"
                # PSP gives ids positive in the on state of either type (drain to source for
                # NMOS, source to drain for PMOS).
                polarity = -1.0 if "pmos" in child else 1.0
                stage = stage_of(here)
                if drain in supply_nets and source not in supply_nets:
                    taps.append(Tap(stage, here, inner, f"i({inner})", polarity))
                elif source in supply_nets and drain not in supply_nets:
                    taps.append(Tap(stage, here, inner, f"i({inner})", -polarity))
            elif child in RESISTOR_CELLS:
                # ibody runs from the second terminal to the first.
                inner = f"@n.{here}.nr1[ibody]"
                taps += two_terminal_tap(here, nodes, supply_nets, inner, f"i({inner})", -1.0)
            elif child in CAP_CELLS:
                inner = f"@c.{here}.c1[i]"
                taps += two_terminal_tap(here, nodes, supply_nets, inner, f"i({inner})", 1.0)
            elif child == COIL_CELL:
                # coil end capacitors
                inner = f"i(l.{here}.l1)"
                taps += two_terminal_tap(here, nodes, supply_nets, inner, inner, 1.0)
            elif child in cells:
                ports = cells[child][0]
                if len(ports) != len(nodes):
                    raise BenchError(f"{here}: {len(nodes)} nodes for {child}, which has {len(ports)} ports")
                inner_supply = {port for port, node in zip(ports, nodes) if node in supply_nets}
                taps += device_taps(cells, cells[child][1], here, inner_supply)
            else:
                raise BenchError(f"{here}: cell {child} touches vdd and is neither the kit's nor the project's")
        elif kind in "rcl":
            vector = f"i(l.{here})" if kind == "l" else f"@{kind}.{here}[i]"
            raw_name = vector if kind == "l" else f"i({vector})"
            taps += two_terminal_tap(here, words[1:3], supply_nets, vector, raw_name, 1.0)
        elif any(node in supply_nets for node in words[1:3]):
            raise BenchError(f"{here}: element {name} touches vdd and cannot be read")
    return taps


def supply_taps(folder=CIRCUITS):
    """Taps on vdd of every block of rx except the mixer, each with its stage."""
    cells = read_subcircuits(folder)
    ports, instances = cells[TOP_CELL]
    if SUPPLY_PORT not in ports:
        raise BenchError(f"{TOP_CELL} has no port {SUPPLY_PORT}")
    if not any(words[0] == REMAINDER_INSTANCE for words in instances):
        raise BenchError(f"{TOP_CELL} lacks the instance {REMAINDER_INSTANCE}, whose current is the remainder")
    taps = device_taps(cells, instances, TOP_PATH, {SUPPLY_PORT})
    for stage in MEASURED_STAGES:
        if not any(tap.stage == stage for tap in taps):
            raise BenchError(f"no device of the {stage} stage has a terminal on vdd")
    return taps


def save_script(taps):
    """An ngspice script that lists every tap in the variable startup_taps, for the deck to save."""
    # A save inside a sourced script does not reach the circuit, so the deck saves the list itself.
    names = " ".join(f'"{name}"' for name in ["i(vsup)", *IF_NODES, REFERENCE_NODE] + [tap.save for tap in taps])
    return f"*ng_script\n.control\nset startup_taps = ( {names} )\n.endc\n"


# measurement

def read_vector(plot, name):
    try:
        return np.real(plot.vector(name))
    except RawFileError as error:
        raise BenchError(f"{name} is missing from the raw file") from error


def stage_currents(plot, taps):
    """Current from vdd of each stage, the quad's from the IF load and the transconductor's as what the supply has left."""
    currents = {}
    for tap in taps:
        try:
            value = tap.sign * np.real(plot.vector(tap.vector))
        except RawFileError as error:
            raise BenchError(f"{tap.device}: {tap.vector} is missing from the raw file") from error
        currents[tap.stage] = currents.get(tap.stage, 0.0) + value

    # The supply source's current flows into its positive node.
    supply = -read_vector(plot, "i(vsup)")
    currents["quad"] = sum(currents[stage] for stage in QUAD_STAGES)
    others = [stage for stage in currents if stage not in QUAD_STAGES + ("quad",)]
    currents[REMAINDER_STAGE] = supply - sum(currents[stage] for stage in others)
    currents["supply"] = supply
    return currents


def if_common_mode(plot):
    return sum(read_vector(plot, node) for node in IF_NODES) / len(IF_NODES)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_params(deck_path):
    """The .param values of a deck as run, where a later line overrides an earlier one."""
    values = {}
    for line in logical_lines(Path(deck_path).read_text()):
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[7:]):
                values[name.lower()] = value
    return values


def deck_timing(deck_path):
    """Ramp end and iref step time from the deck as run."""
    values = deck_params(deck_path)
    try:
        return spice_number(values["supply_ramp"]), spice_number(values["iref_step_time"])
    except KeyError as error:
        raise BenchError(f"{deck_path} sets no {error.args[0]}") from None


def check_operating_point(log_path):
    text = Path(log_path).read_text(errors="replace")
    start = text.find(OP_MARK)
    stop = text.find(RAMP_MARK, start + 1)
    if start < 0 or stop < 0:
        raise BenchError(f"{log_path}: the operating point did not run")
    failed = OP_FAILED.search(text[start:stop])
    if failed:
        raise BenchError(f"{log_path}: the operating point did not converge ({failed.group(0)})")


def overshoot(t, current, before, after, reference, step_start):
    """Overshoot past the final value in percent of the step, from the step's start to the record's end."""
    step = after - before
    if abs(step) < SMALLEST_STEP * reference:
        raise BenchError(f"a step of {step * 1e3:.4g} mA from {before * 1e3:.4g} mA is too small to judge")
    inside = t >= step_start
    excursion = (current[inside] - after) * np.sign(step)
    return max(0.0, float(np.max(excursion))) / abs(step) * 100


def settled_error(t, record, reference, settled_at, name, unit):
    """Mean of the record just before settled_at, and its error in percent of the operating point."""
    if not reference > 0:
        raise BenchError(f"the {name} at the operating point is {reference:.4g} {unit}")
    settled = window_mean(t, record, settled_at - SAMPLE_WINDOW, settled_at)
    return settled, round((settled - reference) / reference * 100, 3) + 0.0


def startup_figures(folder, taps):
    """Figures of one run folder, in the order they are printed."""
    folder = Path(folder)
    check_operating_point(folder / "run.log")
    op_plot = find_plot(read_raw(folder / "startup_op.raw"), "Operating")
    op = stage_currents(op_plot, taps)
    ramp_end, step_start = deck_timing(folder / "run.sp")
    settled_at = ramp_end + SETTLE_TIME
    plot = find_plot(read_raw(folder / "startup.raw"), "Transient")
    t = plot.scale
    record_end = float(t[-1])
    if not settled_at < step_start < record_end - FINAL_WINDOW:
        raise BenchError(f"the step at {step_start:.4g} s must come after {settled_at:.4g} s "
                         f"and well before the record's end at {record_end:.4g} s")
    tran = stage_currents(plot, taps)

    # currents after the ramp
    figures = {}
    errors = {}
    for stage in REPORTED_STAGES:
        reference = float(op[stage][0])
        settled, errors[stage] = settled_error(t, tran[stage], reference, settled_at, f"{stage} current", "A")
        figures[f"{stage}_op_ma"] = reference * 1e3
        figures[f"{stage}_settled_ma"] = settled * 1e3
        figures[f"{stage}_error_pct"] = errors[stage]

    # IF common mode
    # It is judged in percent of its operating point like the currents, so the row's 2% holds it
    # within about 18 mV at tt without a bound of the bench's own.
    reference = float(if_common_mode(op_plot)[0])
    settled, errors["if_cm"] = settled_error(t, if_common_mode(plot), reference, settled_at, "IF common mode", "V")
    figures["if_cm_op_v"] = reference
    figures["if_cm_settled_v"] = settled
    figures["if_cm_error_pct"] = errors["if_cm"]
    for stage in ("load", "bias", "supply"):
        figures[f"{stage}_op_ma"] = float(op[stage][0]) * 1e3

    # iref pin level
    figures["iref_op_v"] = float(read_vector(op_plot, REFERENCE_NODE)[0])

    # iref step
    overshoots = {}
    for stage in STEP_STAGES:
        reference = float(op[stage][0])
        before = window_mean(t, tran[stage], step_start - SAMPLE_WINDOW, step_start)
        after = window_mean(t, tran[stage], record_end - FINAL_WINDOW, record_end)
        figures[f"{stage}_step_pct"] = (after - before) / reference * 100
        overshoots[stage] = overshoot(t, tran[stage], before, after, reference, step_start)
        figures[f"{stage}_overshoot_pct"] = overshoots[stage]

    figures["error_pct"] = max(abs(error) for error in errors.values())
    figures["overshoot_pct"] = max(overshoots.values())
    return figures


def main():
    if sys.argv[1:2] == ["--saves"]:
        # ngspice takes '>' on a shell line as its own redirection, so the file is named here.
        Path(sys.argv[2]).write_text(save_script(supply_taps()))
        return

    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    for name, value in startup_figures(folder, supply_taps()).items():
        digits = 3 if name.endswith("_pct") else 4
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawFileError, OSError, KeyError, ValueError) as error:
        sys.exit(f"startup_post: {error}")
