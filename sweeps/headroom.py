"""Headroom of every MOS device; writes doc/headroom.md."""

import csv
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (WORK, circuit_state, commit_of, figures_in, finish, generated_header,  # noqa: E402
                       minutes, netlist_of, run_signoff, scratch_config)
from rfmeas import find_plot, read_raw  # noqa: E402
from startup_post import (MOS_CELLS, TOP_CELL, TOP_PATH, deck_params, instance_nodes,  # noqa: E402
                          logical_lines, read_subcircuits, spice_number)

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
# bank switches skipped
SKIPPED_INSTANCES = ("xbank",)
# triode trim switches
SKIPPED_DEVICES = ("xbias.xmt0", "xbias.xmt1", "xbias.xmt2")
BLOCK_OF_INSTANCE = {"xlna": "LNA", "xbuf": "buffer", "xmix": "mixer", "xload": "IF load", "xbias": "bias"}
LO_PERIOD = 1 / 4.5e9
BEAT_PERIOD = 1 / 20e6
TONE_DBM = -38.0
# (tones, record, window, least settling before the window)
RUNS = {"no tones": (0, 40e-9, LO_PERIOD, 35e-9), "two tones": (1, 100e-9, BEAT_PERIOD, 50e-9)}
# settling check
SETTLE_SHIFT = 5e-9
SETTLE_LIMIT_MV = 2.0
MARGINS_FILE = "margins.csv"
# record lead
RECORD_LEAD = 1e-9

# simulated cells
NETLIST_FILE = "cells.spice"
EXTRACTED_CELL = "mixer_core"
MERGED = ROOT / "build/extracted" / f"{EXTRACTED_CELL}_merged.spice"
RAILS = ("vdd", "vss")
# The deck saves the vectors from this many lists, because ngspice takes at most 1000 words in one
# command and a save command in a sourced script does not reach the deck's run.
PROBE_LISTS = 6
PROBES_PER_LIST = 400

# least vds - vdsat (mV)
TARGETS = {"signal path": (100.0, 100.0), "bias replica": (100.0, 100.0), "IF source": (100.0, 0.0),
           "quad": (0.0, 0.0), "bias leg": (50.0, 50.0)}
ROLE_DEVICES = {
    "signal path": "LNA xm1 and xm2, buffer xm and its cascode xmc, transconductor xmg and bleed xmb",
    "bias replica": "bias XMrl, XMrc, XMrb, XMrbc, XMrg, XMrq, XMsg, XMsb, XMsq and XMlo",
    "IF source": "IF load XMs_p and XMs_n",
    "quad": "xmq1 to xmq4, at the LO peak",
    "bias leg": ("the core, its cascodes and their gate legs, the mirrors and their cascodes, the start-up device, "
                 "XMpc, XMcd, XMp4, XMp5, XMsh, XMn0 to XMn6, and the IF load's error amplifier XMa1 to XMa8"),
}


def pair(*names):
    return [f"{name}_{side}" for name in names for side in "pn"]


# MOS roles by path
ROLE_OF_DEVICE = {
    **{f"xlna.{name}": "signal path" for name in pair("xm1", "xm2")},
    **{f"xbuf.{name}": "signal path" for name in pair("xm", "xmc")},
    **{f"xmix.xcore.{name}": "signal path" for name in pair("xmg", "xmb")},
    **{f"xmix.xcore.xmq{index}": "quad" for index in range(1, 5)},
    **{f"xload.{name}": "IF source" for name in pair("xms")},
    **{f"xload.xma{index}": "bias leg" for index in range(1, 9)},
    **{f"xbias.{name}": "bias replica"
       for name in ("xmrl", "xmrc", "xmrb", "xmrbc", "xmrg", "xmrq", "xmsg", "xmsb", "xmsq", "xmlo")},
    **{f"xbias.{name}": "bias leg"
       for name in ("xmc1", "xmc2", "xmc3", "xmc4", "xmpk", "xmkd", "xmcp1", "xmcp2", "xmcq1", "xmcq2", "xmpv",
                    "xmstart", "xmp0", "xmpl", "xmql", "xmpb", "xmqb", "xmpg", "xmqg", "xmpc", "xmcd", "xmp4",
                    "xmp5", "xmsh", "xmn0", "xmn1", "xmn2", "xmn3", "xmn4", "xmn5", "xmn6")},
}


def short_name(path):
    return path.removeprefix(f"{TOP_PATH}.")


# mixer core fingers

def read_cell(path, cell):
    """Ports and instance lines of one .subckt in a netlist file, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"the netlist {path} is missing")
    found, current = None, None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            if found is not None or current is not None:
                raise RuntimeError(f"{path} defines {cell} twice")
            current = ([word for word in words[2:] if "=" not in word], [])
        elif current is not None and words[0] == ".ends":
            found, current = current, None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    if found is None:
        raise RuntimeError(f"{path} holds no complete .subckt {cell}")
    return found


def is_dummy(drain, gate, source):
    """A finger that cannot conduct: drain and source shorted, the gate on a rail or on that same net."""
    return drain == source and gate in (drain, *RAILS)


def core_fingers(path):
    """Fingers of every schematic device of the mixer core in a netlist, and the number of dummies.

    A finger belongs to the device with its gate, its drain and source in either order, and its model.
    """
    schematic_ports, schematic = read_subcircuits()[EXTRACTED_CELL]
    ports, lines = read_cell(path, EXTRACTED_CELL)
    if ports != schematic_ports:
        raise RuntimeError(f"{path}: the ports of {EXTRACTED_CELL} are {' '.join(ports)}, "
                           f"not the schematic's {' '.join(schematic_ports)}")

    device_of = {}
    for words in schematic:
        (drain, gate, source, _), cell = instance_nodes(words)
        key = (cell, gate, frozenset((drain, source)))
        if key in device_of:
            raise RuntimeError(f"{device_of[key]} and {words[0]} of {EXTRACTED_CELL} share their terminals, "
                               "so their fingers cannot be told apart")
        device_of[key] = words[0]

    fingers = {name: [] for name in device_of.values()}
    dummies = 0
    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes, cell = instance_nodes(words)
        if cell not in MOS_CELLS or len(nodes) != 4:
            raise RuntimeError(f"{path}: {words[0]} of {EXTRACTED_CELL} is no MOS device ({' '.join(words)})")
        drain, gate, source, _ = nodes
        if is_dummy(drain, gate, source):
            dummies += 1
            continue
        name = device_of.get((cell, gate, frozenset((drain, source))))
        if name is None:
            raise RuntimeError(f"{path}: finger {words[0]} ({cell}, drain {drain}, gate {gate}, source {source}) "
                               f"matches no device of the schematic {EXTRACTED_CELL}")
        fingers[name].append(words[0])
    bare = [name for name, found in fingers.items() if not found]
    if bare:
        raise RuntimeError(f"{path}: no finger of {', '.join(bare)}")
    return fingers, dummies


def extracted_fingers():
    """Devices of the merged extracted mixer core that the runs simulate, which make merged builds."""
    if not MERGED.is_file():
        raise RuntimeError(f"{MERGED} is missing, so make merged has not run")
    return core_fingers(MERGED)


# devices and roles

def mos_devices(fingers=None):
    """(block, path, PSP instances) of every MOS device in the listed blocks of rx.

    With fingers, a device of the mixer core has the instances of its fingers, named as in that netlist.
    """
    cells = read_subcircuits()
    found = []

    def walk(instances, path, block):
        for words in instances:
            if not words[0].startswith("x"):
                continue
            _, child = instance_nodes(words)
            here = f"{path}.{words[0]}"
            if child in MOS_CELLS:
                if short_name(here) in SKIPPED_DEVICES:
                    continue
                found.append((block, here, (f"n.{here}.{MOS_CELLS[child]}",)))
            elif child == EXTRACTED_CELL and fingers is not None:
                for device in cells[child][1]:
                    model = MOS_CELLS[instance_nodes(device)[1]]
                    found.append((block, f"{here}.{device[0]}",
                                  tuple(f"n.{here}.{finger}.{model}" for finger in fingers[device[0]])))
            elif child in cells:
                walk(cells[child][1], here, block)

    for words in cells[TOP_CELL][1]:
        name = words[0]
        if name not in SKIPPED_INSTANCES:
            walk([words], TOP_PATH, BLOCK_OF_INSTANCE.get(name, name))
    missing = set(BLOCK_OF_INSTANCE.values()) - {block for block, _, _ in found}
    if missing:
        raise RuntimeError(f"no MOS device found in {', '.join(sorted(missing))}")
    return found


def role_of(path):
    role = ROLE_OF_DEVICE.get(short_name(path))
    if role is None:
        raise RuntimeError(f"{short_name(path)} has no headroom role; add it to ROLE_OF_DEVICE in sweeps/headroom.py")
    return role


def check_roles(devices):
    """Every device has a role and every listed role has its device."""
    paths = {short_name(path) for _, path, _ in devices}
    for _, path, _ in devices:
        role_of(path)
    stale = sorted(set(ROLE_OF_DEVICE) - paths)
    if stale:
        raise RuntimeError(f"the headroom roles name devices that rx does not hold: {', '.join(stale)}")


def target_of(role, tones):
    return TARGETS[role][1 if tones else 0]


def save_script(devices, per_line=8):
    """An ngspice script that spreads the vectors to save over $headroom_probes1 to the last list."""
    names = [f'"@{instance}[{value}]"' for _, _, instances in devices for instance in instances
             for value in ("vds", "vdss")]
    if len(names) > PROBE_LISTS * PROBES_PER_LIST:
        raise RuntimeError(f"{len(names)} vectors do not fit the deck's {PROBE_LISTS} lists of {PROBES_PER_LIST}")
    lines = []
    for number in range(1, PROBE_LISTS + 1):
        variable = f"headroom_probes{number}"
        part = names[(number - 1) * PROBES_PER_LIST:number * PROBES_PER_LIST]
        # An unused list names v(if_p), which the deck saves anyway.
        lines.append(f"set {variable} = ( {'' if part else 'v(if_p)'} )")
        lines += [f"set {variable} = ( ${variable} {' '.join(part[first:first + per_line])} )"
                  for first in range(0, len(part), per_line)]
    return "*ng_script\n.control\n" + "".join(f"{line}\n" for line in lines) + ".endc\n"


def record_start(record, window):
    """Where the written record begins: ahead of the read window and of the settling check's earlier one."""
    return max(0.0, record - window - SETTLE_SHIFT - RECORD_LEAD)


# post of one run

def uniform_mean(t, value, start, stop, points=4001):
    """Time average from start to stop, on the record interpolated to an even grid."""
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the record from {t[0]:.4g} to {t[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, t, value)))


def common_mode_drift(t, if_p, if_n, window, shift=SETTLE_SHIFT):
    """Mean IF common mode over the last window less that over the same window shift earlier, in V."""
    common = 0.5 * (np.asarray(if_p, dtype=float) + np.asarray(if_n, dtype=float))
    stop = float(t[-1])
    return uniform_mean(t, common, stop - window, stop) - uniform_mean(t, common, stop - shift - window, stop - shift)


def least_margins(t, vectors, devices, window):
    """(block, path, margin, vds, vdss, time, instance) in mV and s at each device's least vds - vdss.

    The least is taken over the last window and over every instance (finger) of the device.
    """
    inside = t >= float(t[-1]) - window
    if inside.sum() < 20:
        raise ValueError("the record holds too few points in its window")
    rows = []
    for block, path, instances in devices:
        if not instances:
            raise ValueError(f"{short_name(path)} has no instance to read")
        least = None
        for instance in instances:
            # PSP gives vds and vdss of either type, and of a finger in either order, as an NMOS in forward operation.
            vds = np.real(vectors(f"@{instance}[vds]"))[inside]
            vdss = np.real(vectors(f"@{instance}[vdss]"))[inside]
            margin = vds - vdss
            if not np.all(np.isfinite(margin)):
                raise ValueError(f"{short_name(path)} has a margin that is not a number at {instance}")
            index = int(np.argmin(margin))
            if least is None or margin[index] < least[0]:
                least = (float(margin[index]), float(vds[index]), float(vdss[index]), float(t[inside][index]),
                         instance)
        margin, vds, vdss, time, instance = least
        rows.append((block, path, 1e3 * margin, 1e3 * vds, 1e3 * vdss, time, instance))
    return rows


def least_of_role(rows, role):
    margins = [margin for _, path, margin, *_ in rows if role_of(path) == role]
    if not margins:
        raise ValueError(f"no device with the role {role}")
    return min(margins)


def run_settings(params):
    tones = int(round(spice_number(params["tones"])))
    for settings in RUNS.values():
        if settings[0] == tones:
            return settings
    raise ValueError(f"the deck sets tones={params['tones']}")


def post(folder):
    params = deck_params(folder / "run.sp")
    tones, _, window, settling = run_settings(params)
    plot = find_plot(read_raw(folder / "headroom.raw"), "Transient")
    t = plot.scale
    if float(t[-1]) - window < settling:
        raise ValueError(f"the record of {t[-1]:.4g} s leaves no {settling:.4g} s of settling before its window")
    fingers, dummies = core_fingers(folder / NETLIST_FILE)
    devices = mos_devices(fingers)
    check_roles(devices)
    rows = least_margins(t, plot.vector, devices, window)
    drift_mv = 1e3 * common_mode_drift(t, np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)")), window)

    with open(folder / MARGINS_FILE, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["block", "device", "margin_mv", "vds_mv", "vdss_mv", "time_s", "instance"])
        writer.writerows(rows)
    for block, path, margin, *_, instance in rows:
        print(f"{block} {short_name(path)}: least margin {margin:.1f} mV ({instance})")
    worst = min(rows, key=lambda row: row[2])
    print(f"least margin at {short_name(worst[1])}")
    print(f"tones = {tones}")
    print(f"fingers = {sum(len(found) for found in fingers.values())}")
    print(f"dummies = {dummies}")
    print(f"margin_min_mv = {worst[2]:.2f}")
    print(f"if_source_min_mv = {least_of_role(rows, 'IF source'):.2f}")
    print(f"quad_min_mv = {least_of_role(rows, 'quad'):.2f}")
    print(f"missed = {sum(row[2] < target_of(role_of(row[1]), tones) for row in rows)}")
    print(f"cm_drift_mv = {drift_mv:.3f}")
    if not abs(drift_mv) <= SETTLE_LIMIT_MV:
        raise ValueError(f"the IF common mode moved {drift_mv:.2f} mV in {SETTLE_SHIFT * 1e9:g} ns, "
                         f"more than {SETTLE_LIMIT_MV:g} mV, so the record has not settled")


# driver

def read_margins(path):
    with open(path, newline="") as stream:
        return {row["device"]: row for row in csv.DictReader(stream)}


def corner_of(folder_name):
    """The locked corner of a run folder, which signoff names by the corner and then the swept values."""
    matches = [corner for corner in LOCKED if folder_name == corner or folder_name.startswith(f"{corner}_")]
    return max(matches, key=len) if matches else None


def collect(out, devices):
    """Margins and figures by corner of one run's folders, and the corners that gave none."""
    folders = {}
    runs = out / "spec" / "headroom"
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        folders.setdefault(corner_of(folder.name), []).append(folder)
    margins, figures, failed = {}, {}, []
    for corner in LOCKED:
        found = folders.get(corner, [])
        if len(found) != 1 or not (found[0] / MARGINS_FILE).exists():
            failed.append(corner)
            continue
        table = read_margins(found[0] / MARGINS_FILE)
        if {path for _, path, _ in devices} - set(table):
            failed.append(corner)
            continue
        margins[corner] = table
        figures[corner] = figures_in(found[0])
    return margins, figures, failed


def device_rows(devices, margins, tones):
    rows, missed = [], []
    for block, path, _ in devices:
        role = role_of(path)
        target = target_of(role, tones)
        values = [float(margins[corner][path]["margin_mv"]) if corner in margins else None for corner in LOCKED]
        known = [value for value in values if value is not None]
        least = min(known) if known else None
        if least is None:
            verdict = "not run"
        elif least < target:
            verdict = "missed"
            missed.append(short_name(path))
        else:
            verdict = "met" if len(known) == len(LOCKED) else "met where run"
        cells = [f"{value:.0f}" if value is not None else "not run" for value in values]
        rows.append("| " + " | ".join([block, short_name(path), role, f"{target:.0f}", *cells,
                                       f"{least:.0f}" if least is not None else "not run", verdict]) + " |")
    return rows, missed


def table(header, rows):
    return "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"


def figure_cell(figures, corner, name, form="{:.0f}"):
    value = figures.get(corner, {}).get(name)
    return form.format(value) if value is not None else "not run"


def deck_hooks(name, script_of, post):
    """Answers a long-run deck's --saves or --post call; True when the call was one of them."""
    if sys.argv[1:2] == ["--saves"]:
        # ngspice takes '>' on a shell line as its own redirection, so the file is named here, and a run
        # whose cells cannot be matched gets no file and stops at the deck's source command.
        saves = Path(sys.argv[2]).resolve()
        saves.unlink(missing_ok=True)
        try:
            fingers, _ = core_fingers(saves.parent / NETLIST_FILE)
            script = script_of(fingers)
        except RuntimeError as error:
            sys.exit(f"{name} saves failed: {error}")
        saves.write_text(script)
        return True
    if sys.argv[1:2] == ["--post"]:
        try:
            post(Path(os.environ["SIGNOFF_DIR"]))
        except (KeyError, ValueError, OSError, RuntimeError) as error:
            sys.exit(f"{name} post failed: {error}")
        return True
    return False


def main():
    if deck_hooks("headroom", lambda fingers: save_script(mos_devices(fingers)), post):
        return

    corners = [corner for corner in sys.argv[1:] if not corner.startswith("-")] or list(LOCKED)
    work = WORK / "headroom"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "headroom.toml", bench="headroom")

    # fingers before the runs
    fingers, dummies = extracted_fingers()
    finger_count = sum(len(found) for found in fingers.values())
    devices = mos_devices(fingers)
    check_roles(devices)
    print(f"merged extracted mixer core: {finger_count} parallel devices for {len(fingers)} schematic devices "
          f"and {dummies} dummies")

    results, seconds, netlists = {}, {}, set()
    for run, (tones, record, window, _) in RUNS.items():
        out = work / run.replace(" ", "_")
        # signoff keeps folders of earlier sweeps, and a stale one would read as a second run of its corner.
        shutil.rmtree(out, ignore_errors=True)
        at = [("tones", [tones]), ("record", [f"{record * 1e9:g}n"]), ("pin_dbm", [f"{TONE_DBM:g}"]),
              ("start", [f"{record_start(record, window) * 1e9:.2f}n"])]
        printout, seconds[run] = run_signoff(config, ["headroom"], out, corners=corners, at=at, jobs=2)
        netlists.add(netlist_of(printout))
        results[run] = collect(out, devices)
    if netlists != {"the extracted mixer core"}:
        raise RuntimeError(f"the runs simulated {' and '.join(sorted(netlists))}, not the extracted mixer core")
    netlist = netlists.pop()

    failures = []
    summary = []
    for corner in LOCKED:
        cells = [corner]
        for run in RUNS:
            _, figures, _ = results[run]
            cells += [figure_cell(figures, corner, "if_source_min_mv"), figure_cell(figures, corner, "cm_drift_mv",
                                                                                    "{:.2f}")]
        cells.append(figure_cell(results["no tones"][1], corner, "quad_min_mv"))
        cells.append(figure_cell(results["two tones"][1], corner, "quad_min_mv"))
        summary.append("| " + " | ".join(cells) + " |")
        print(f"{corner}: IF sources {cells[1]} mV without tones, {cells[3]} mV with two tones, "
              f"quad {cells[5]} mV (no tones), {cells[6]} mV (tones)")

    text = generated_header("Headroom of the MOS devices", "make headroom", netlist, commit)
    text += (
        f"\nEach figure is vds less vdsat (PSP's vdss) in mV, the least over a read window of a transient "
        f"with the LO at 0 dBm, at the reset tank code 8 in both runs. Without tones the RF port is terminated, "
        f"the record is {RUNS['no tones'][1] * 1e9:g} ns long, and the window is its last LO period. With tones "
        f"the source is that of the two-tone bench, two tones at 5.20 and 5.22 GHz and {TONE_DBM:g} dBm "
        f"each, the record is {RUNS['two tones'][1] * 1e9:g} ns long, and the window is its last "
        f"{BEAT_PERIOD * 1e9:g} ns, one whole beat of the tones, which holds the IF crest. The IF common-mode "
        f"loop takes 20 to 30 ns to settle after the LO starts, so every record is checked. The mean IF "
        f"common mode, half of v(if_p) + v(if_n), over the window must lie within {SETTLE_LIMIT_MV:g} mV of "
        f"its mean over the same window {SETTLE_SHIFT * 1e9:g} ns earlier, or the corner fails. The runs "
        f"took {minutes(seconds['no tones'])} and {minutes(seconds['two tones'])}.\n\n"
        f"The mixer core is the extracted netlist with the fingers of each device merged into parallel "
        f"copies (make merged), as the sign-off benches simulate it. Each merged device is given to the "
        f"schematic device with the same gate, drain and source (in either order) and model, and a "
        f"device's figure is the least over its merged devices. The {dummies} dummies, whose drain and "
        f"source are one net and whose gate is on a rail or on that net, carry no current and are left out. "
        f"The other {finger_count} merged devices make up the {len(fingers)} devices of the core.\n\n"
        f"Every MOS device of the LNA, the buffer, the mixer, the IF load and the bias generator is listed, "
        f"and each has a role with its own target:\n\n")
    text += table(["Role", "Devices", "Target without tones (mV)", "Target with tones (mV)"],
                  [f"| {role} | {ROLE_DEVICES[role]} | {TARGETS[role][0]:.0f} | {TARGETS[role][1]:.0f} |"
                   for role in TARGETS])
    text += (
        "\nThe quad devices are switched by the LO, and their least margin falls near the LO peak, where the "
        "device that is on carries the whole tail current at a small vds. With the tones the IF sources' least "
        "margin falls at the IF crest, where the IF node swings towards vdd. The bank's switches and inverters "
        "and the bias core's trim switches XMt0 to XMt2 are left out.\n\n"
        "## Summary by corner\n\n"
        "The IF common-mode columns give the drift of the settling check in mV.\n\n")
    text += table(["Corner", "IF sources, no tones", "IF common-mode drift, no tones", "IF sources, two tones",
                   "IF common-mode drift, two tones", "Quad, no tones", "Quad, two tones"], summary)

    for run in RUNS:
        margins, figures, failed = results[run]
        rows, missed = device_rows(devices, margins, RUNS[run][0])
        unsettled = [corner for corner in figures
                     if not abs(figures[corner].get("cm_drift_mv", float("inf"))) <= SETTLE_LIMIT_MV]
        other_core = [corner for corner in figures
                      if (figures[corner].get("fingers"), figures[corner].get("dummies")) != (finger_count, dummies)]
        text += f"\n## {run.capitalize()}\n\n"
        worst = min(((float(row["margin_mv"]), corner, device) for corner, by_device in margins.items()
                     for device, row in by_device.items()), default=None)
        if worst:
            text += (f"The least margin is {worst[0]:.0f} mV ({short_name(worst[2])} at {worst[1]}). "
                     f"{len(missed)} of {len(devices)} devices miss their target at some corner"
                     f"{': ' + ', '.join(missed) if missed else ''}.\n\n")
        text += table(["Block", "Device", "Role", "Target (mV)", *LOCKED, "Least", "Target"], rows)
        if failed:
            text += (f"\nThe run gave no margins at {', '.join(failed)}, and its logs are under "
                     f"build/longruns/headroom/{run.replace(' ', '_')}/spec.\n")
            failures.append(f"no margins {run} at {', '.join(failed)}")
        if unsettled:
            text += f"\nThe IF common mode had not settled at {', '.join(unsettled)}.\n"
            failures.append(f"IF common mode unsettled {run} at {', '.join(unsettled)}")
        if other_core:
            text += (f"\nThe run at {', '.join(other_core)} simulated a mixer core other than the one extracted "
                     f"before the runs.\n")
            failures.append(f"another mixer core {run} at {', '.join(other_core)}")
        if worst:
            print(f"{run}: least margin {worst[0]:.1f} mV at {worst[1]} ({short_name(worst[2])})")
    finish("headroom", text, state, "; ".join(failures) or None)


if __name__ == "__main__":
    main()
