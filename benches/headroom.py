"""Headroom of every MOS device at the locked corners, without RF and with two tones; writes doc/headroom.md."""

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
                          read_subcircuits, spice_number)

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
# the bank's switches and inverters work as switches, so they are left out
SKIPPED_INSTANCES = ("xbank",)
BLOCK_OF_INSTANCE = {"xlna": "LNA", "xbuf": "buffer", "xmix": "mixer", "xload": "IF load", "xbias": "bias"}
LO_PERIOD = 1 / 4.5e9
BEAT_PERIOD = 1 / 20e6
TONE_DBM = -38.0
# (tones, record, window, least settling before the window)
RUNS = {"no tones": (0, 40e-9, LO_PERIOD, 35e-9), "two tones": (1, 100e-9, BEAT_PERIOD, 50e-9)}
# the IF common mode over the window against the same window this much earlier
SETTLE_SHIFT = 5e-9
SETTLE_LIMIT_MV = 2.0
MARGINS_FILE = "margins.csv"

# least vds - vdsat in mV, without tones and with them
TARGETS = {"signal path": (100.0, 100.0), "bias replica": (100.0, 100.0), "IF source": (100.0, 0.0),
           "quad": (0.0, 0.0), "bias leg": (50.0, 50.0)}
ROLE_DEVICES = {
    "signal path": "LNA xm1 and xm2, buffer xm, transconductor xmg and bleed xmb",
    "bias replica": "bias XMrl, XMrc, XMrb, XMrg, XMrq, XMsg, XMsb, XMsq and XMlo",
    "IF source": "IF load XMs_p and XMs_n",
    "quad": "xmq1 to xmq4, at the LO peak",
    "bias leg": ("the core, its mirrors, the start-up device, XMpc, XMcd, XMp4, XMp5, XMsh, XMn0 to XMn3, "
                 "and the IF load's error amplifier XMa1 to XMa4"),
}


def pair(*names):
    return [f"{name}_{side}" for name in names for side in "pn"]


# every MOS device of rx by its path under the rx instance; a device not listed stops the run
ROLE_OF_DEVICE = {
    **{f"xlna.{name}": "signal path" for name in pair("xm1", "xm2")},
    **{f"xbuf.{name}": "signal path" for name in pair("xm")},
    **{f"xmix.xcore.{name}": "signal path" for name in pair("xmg", "xmb")},
    **{f"xmix.xcore.xmq{index}": "quad" for index in range(1, 5)},
    **{f"xload.{name}": "IF source" for name in pair("xms")},
    **{f"xload.xma{index}": "bias leg" for index in range(1, 9)},
    **{f"xbias.{name}": "bias replica"
       for name in ("xmrl", "xmrc", "xmrb", "xmrg", "xmrq", "xmsg", "xmsb", "xmsq", "xmlo")},
    **{f"xbias.{name}": "bias leg"
       for name in ("xmc1", "xmc2", "xmcp1", "xmcp2", "xmstart", "xmp0", "xmpl", "xmpb", "xmpg", "xmpc",
                    "xmcd", "xmp4", "xmp5", "xmsh", "xmn0", "xmn1", "xmn2", "xmn3", "xmn4")},
}


def short_name(path):
    return path.removeprefix(f"{TOP_PATH}.")


def mos_devices():
    """(block, path, PSP instance) of every MOS device in the listed blocks of rx."""
    cells = read_subcircuits()
    found = []

    def walk(instances, path, block):
        for words in instances:
            if not words[0].startswith("x"):
                continue
            _, child = instance_nodes(words)
            here = f"{path}.{words[0]}"
            if child in MOS_CELLS:
                found.append((block, here, f"n.{here}.{MOS_CELLS[child]}"))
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
        raise RuntimeError(f"{short_name(path)} has no headroom role; add it to ROLE_OF_DEVICE in benches/headroom.py")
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


def save_script(devices):
    names = " ".join(f'"@{instance}[{value}]"' for _, _, instance in devices for value in ("vds", "vdss"))
    return f"*ng_script\n.control\nset headroom_probes = ( {names} )\n.endc\n"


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
    """(block, path, margin, vds, vdss, time) in mV and s at each device's least vds - vdss over the last window."""
    inside = t >= float(t[-1]) - window
    if inside.sum() < 20:
        raise ValueError("the record holds too few points in its window")
    rows = []
    for block, path, instance in devices:
        # PSP gives vds and vdss of either type with the sign of an NMOS in forward operation
        vds = np.real(vectors(f"@{instance}[vds]"))[inside]
        vdss = np.real(vectors(f"@{instance}[vdss]"))[inside]
        margin = vds - vdss
        if not np.all(np.isfinite(margin)):
            raise ValueError(f"{short_name(path)} has a margin that is not a number")
        index = int(np.argmin(margin))
        rows.append((block, path, 1e3 * float(margin[index]), 1e3 * float(vds[index]), 1e3 * float(vdss[index]),
                     float(t[inside][index])))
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
    devices = mos_devices()
    check_roles(devices)
    rows = least_margins(t, plot.vector, devices, window)
    drift_mv = 1e3 * common_mode_drift(t, np.real(plot.vector("v(if_p)")), np.real(plot.vector("v(if_n)")), window)

    with open(folder / MARGINS_FILE, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["block", "device", "margin_mv", "vds_mv", "vdss_mv", "time_s"])
        writer.writerows(rows)
    for block, path, margin, _, _, _ in rows:
        print(f"{block} {short_name(path)}: least margin {margin:.1f} mV")
    worst = min(rows, key=lambda row: row[2])
    print(f"least margin at {short_name(worst[1])}")
    print(f"tones = {tones}")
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


def main():
    if sys.argv[1:2] == ["--saves"]:
        # ngspice takes '>' on a shell line as its own redirection, so the file is named here
        Path(sys.argv[2]).write_text(save_script(mos_devices()))
        return
    if sys.argv[1:2] == ["--post"]:
        try:
            post(Path(os.environ["SIGNOFF_DIR"]))
        except (KeyError, ValueError, OSError, RuntimeError) as error:
            sys.exit(f"headroom post failed: {error}")
        return

    corners = [corner for corner in sys.argv[1:] if not corner.startswith("-")] or list(LOCKED)
    work = WORK / "headroom"
    state, commit = circuit_state(), commit_of()
    devices = mos_devices()
    check_roles(devices)
    config = scratch_config(work / "headroom.toml", bench="headroom")

    results, seconds, netlists = {}, {}, set()
    for run, (tones, record, _, _) in RUNS.items():
        out = work / run.replace(" ", "_")
        # signoff keeps folders of earlier sweeps, and a stale one would read as a second run of its corner
        shutil.rmtree(out, ignore_errors=True)
        at = [("tones", [tones]), ("record", [f"{record * 1e9:g}n"]), ("pin_dbm", [f"{TONE_DBM:g}"])]
        printout, seconds[run] = run_signoff(config, ["headroom"], out, corners=corners, schematic=True, at=at,
                                             jobs=2)
        netlists.add(netlist_of(printout))
        results[run] = collect(out, devices)
    if len(netlists) != 1:
        raise RuntimeError(f"the two runs simulated {' and '.join(sorted(netlists))}")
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
        f"Every MOS device of the LNA, the buffer, the mixer, the IF load and the bias generator is listed, "
        f"and each has a role with its own target:\n\n")
    text += table(["Role", "Devices", "Target without tones (mV)", "Target with tones (mV)"],
                  [f"| {role} | {ROLE_DEVICES[role]} | {TARGETS[role][0]:.0f} | {TARGETS[role][1]:.0f} |"
                   for role in TARGETS])
    text += (
        "\nThe quad devices are switched by the LO, and their least margin falls near the LO peak, where the "
        "device that is on carries the whole tail current at a small vds. With the tones the IF sources' least "
        "margin falls at the IF crest, where the IF node swings towards vdd. The bank's switches and inverters "
        "are left out.\n\n"
        "## Summary by corner\n\n"
        "The IF common-mode columns give the drift of the settling check in mV.\n\n")
    text += table(["Corner", "IF sources, no tones", "IF common-mode drift, no tones", "IF sources, two tones",
                   "IF common-mode drift, two tones", "Quad, no tones", "Quad, two tones"], summary)

    for run in RUNS:
        margins, figures, failed = results[run]
        rows, missed = device_rows(devices, margins, RUNS[run][0])
        unsettled = [corner for corner in figures
                     if not abs(figures[corner].get("cm_drift_mv", float("inf"))) <= SETTLE_LIMIT_MV]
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
        if worst:
            print(f"{run}: least margin {worst[0]:.1f} mV at {worst[1]} ({short_name(worst[2])})")
    finish("headroom", text, state, "; ".join(failures) or None)


if __name__ == "__main__":
    main()
