"""Supply steps and ripple during a chain record; writes doc/supply_steps.md."""

import csv
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweeps"))

from chain_post import (EMF_DIFF_PEAK, F_IF, F_LO, F_RF, GATE_N, GATE_P, LOAD_N, LOAD_P,  # noqa: E402
                        SOURCE_N, SOURCE_P)
from crossings import (WORK, circuit_state, commit_of, figures_in, finish, generated_header,  # noqa: E402
                       minutes, netlist_of, run_signoff, scratch_config)
from headroom import NETLIST_FILE, core_fingers, deck_hooks, mos_devices, role_of, short_name  # noqa: E402
from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.tone import window_mean  # noqa: E402
from startup_post import deck_params, logical_lines, spice_number  # noqa: E402

BENCH = "supply_steps"
RAW_FILE = "supply_steps.raw"
WINDOWS_FILE = "windows.csv"
SATURATION_FILE = "saturation.csv"
CORNERS = ("tt", "ss_hot", "ss_hot_bcs")
JOBS = 4

# step runs
STEPS = (0.1, -0.1)
STEP_TIME = 60e-9
AFTER_STEP = 80e-9
# two IF periods, 20 ns in seven
WINDOW = 2 / F_IF
WINDOWS_BEFORE = 7
REFERENCE_WINDOWS = 3
# settling check
SETTLE_SPAN = 10e-9
SETTLE_LIMIT_MV = 2.0
RECORD_LEAD = 2e-9
# Tones that reach the differential IF are fitted alongside it, so they do not leak into its bin.
NUISANCE = (F_LO, F_RF, 2 * F_LO, F_LO + F_RF)

# targets
GAIN_BOUND_DB = 0.5
GAIN_SETTLE_NS = 20.0
CM_BOUND_MV = 50.0
CM_SETTLE_NS = 50.0
SATURATION_NS = 10.0
CURRENT_BOUND = 0.01

# ripple runs
RIPPLE = 0.01
F_SLOW = 1e6
F_FAST = 100e6
RIPPLE_START = 40e-9
RIPPLE_SETTLE = 60e-9
RIPPLE_RECORD = RIPPLE_START + RIPPLE_SETTLE + 1 / F_SLOW
RIPPLE_TOLERANCE = 0.2

# package and its copy
PACKAGE = (("lsup", "ldist"), ("rsup", "rdist"))
# step reaching vdd
VDD_STEP_TOLERANCE = 0.2

QUANTITIES = ("gain_db", "cm_v", "idd_ma", "iq_ma", "ifs_ma", "gate_cm_v", "vdd_v")


class SupplyError(RuntimeError):
    pass


# saves

def signal_devices(fingers):
    devices = [(block, path, instances) for block, path, instances in mos_devices(fingers)
               if role_of(path) == "signal path"]
    if not devices:
        raise SupplyError("no signal-path device found in rx")
    return devices


def save_script(devices, per_line=8):
    names = [f'"@{instance}[{value}]"' for _, _, instances in devices for instance in instances
             for value in ("vds", "vdss")]
    lines = ["set supply_probes = ( )"]
    lines += [f"set supply_probes = ( $supply_probes {' '.join(names[first:first + per_line])} )"
              for first in range(0, len(names), per_line)]
    return "*ng_script\n.control\n" + "".join(f"{line}\n" for line in lines) + ".endc\n"


# measurement

def step_windows(step_time, stop, width=WINDOW, before=WINDOWS_BEFORE):
    """Windows of width from before windows ahead of the step to the last whole one in the record."""
    after = int(math.floor((stop - step_time) / width + 1e-6))
    return [(step_time + index * width, step_time + (index + 1) * width) for index in range(-before, after)]


def tone_fit(t, v, freqs, start, stop, spacing=None):
    """Peak phasors of v at freqs over start to stop, fitted by least squares with an offset and a slope.

    Fitting the tones together keeps a tone that is no whole number of periods in the window out of the others.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value differ in shape")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or not stop > start:
        raise ValueError(f"the record from {t[0]:.4g} to {t[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    freqs = [float(freq) for freq in freqs]
    if spacing is None:
        spacing = 1 / (16 * max(freqs))
    points = max(64, int(math.ceil((stop - start) / spacing)))
    grid = np.linspace(start, stop, points, endpoint=False)
    sample = np.interp(grid, t, v)
    middle = 0.5 * (start + stop)
    columns = [np.ones_like(grid), grid - middle]
    for freq in freqs:
        columns += [np.cos(2 * np.pi * freq * grid), np.sin(2 * np.pi * freq * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    return {freq: complex(solution[2 + 2 * index], -solution[3 + 2 * index]) for index, freq in enumerate(freqs)}


def window_gains(t, v_if, windows, f_if=F_IF, emf_diff_peak=EMF_DIFF_PEAK, nuisance=NUISANCE):
    """Conversion gain in dB over each window, the IF over half the source EMF."""
    gains = []
    for start, stop in windows:
        phasor = tone_fit(t, v_if, (f_if, *nuisance), start, stop)[f_if]
        if abs(phasor) == 0:
            raise ValueError(f"no IF from {start:.4g} to {stop:.4g} s")
        gains.append(20 * math.log10(abs(phasor) / (0.5 * emf_diff_peak)))
    return np.array(gains)


def window_means(t, value, windows):
    return np.array([window_mean(t, value, start, stop) for start, stop in windows])


def settle_time(windows, values, settled, bound, step_time):
    """Time from the step to the end of the last window whose value lies more than bound from settled."""
    last = 0.0
    for (start, stop), value in zip(windows, values):
        if start >= step_time - 1e-15 and not abs(value - settled) <= bound:
            last = stop - step_time
    return last


def extreme(values, reference):
    """The value farthest from reference, less reference."""
    offsets = np.asarray(values, dtype=float) - reference
    return float(offsets[int(np.argmax(np.abs(offsets)))])


def saturation_times(t, margin, start, stop, spacing=1e-12):
    """Total and longest continuous time from start to stop with the margin under zero, in s."""
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise ValueError(f"the record from {t[0]:.4g} to {t[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    points = max(2, int(round((stop - start) / spacing)))
    grid = np.linspace(start, stop, points + 1)
    out = np.interp(grid, t, margin)[:-1] < 0
    step = (stop - start) / points
    longest = run = 0
    for value in out:
        run = run + 1 if value else 0
        longest = max(longest, run)
    return float(out.sum() * step), float(longest * step)


def package_check(deck_text):
    """The deck's copy of the package must match Lsup and Rsup, or the injected step is not a series source."""
    values = {}
    for line in logical_lines(deck_text):
        words = line.split()
        if words and words[0].lower() in {name for pair in PACKAGE for name in pair} and len(words) >= 4:
            values[words[0].lower()] = spice_number(words[3])
    for original, copy in PACKAGE:
        if original not in values or copy not in values:
            raise SupplyError(f"the deck as run holds no {original if original not in values else copy}")
        if not math.isclose(values[original], values[copy], rel_tol=1e-9):
            raise SupplyError(f"{copy} is {values[copy]:g} against {original} {values[original]:g}, so the "
                              "disturbance is not a source in series with Vsup")


def vector(plot, name):
    return np.real(plot.vector(name)).astype(float)


def step_record(plot):
    """Every time series the step post reads, by quantity."""
    if_p, if_n = vector(plot, "v(if_p)"), vector(plot, "v(if_n)")
    load = -(vector(plot, LOAD_P) + vector(plot, LOAD_N)) + vector(plot, SOURCE_P) + vector(plot, SOURCE_N)
    return {
        "if": if_p - if_n,
        "cm_v": 0.5 * (if_p + if_n),
        # package plus injected current
        "idd_ma": 1e3 * (vector(plot, "i(vdist)") - vector(plot, "i(vsup)")),
        "iq_ma": 0.5e3 * load,
        "ifs_ma": 0.5e3 * (vector(plot, SOURCE_P) + vector(plot, SOURCE_N)),
        "gate_cm_v": 0.5 * (vector(plot, GATE_P) + vector(plot, GATE_N)),
        "vdd_v": vector(plot, "v(vdd)"),
    }


def step_figures(t, series, step, step_time):
    """Window series and figures of one step record."""
    stop = float(t[-1])
    windows = step_windows(step_time, stop)
    if min(windows[0][0], step_time - 2 * SETTLE_SPAN) < t[0] - 1e-15:
        raise ValueError(f"the record from {t[0]:.4g} s starts too late for the windows before the step")
    if len(windows) - WINDOWS_BEFORE < 3 * REFERENCE_WINDOWS:
        raise ValueError("the record holds too few windows after the step")
    table = {"gain_db": window_gains(t, series["if"], windows)}
    for name in QUANTITIES[1:]:
        table[name] = window_means(t, series[name], windows)
    before = slice(WINDOWS_BEFORE - REFERENCE_WINDOWS, WINDOWS_BEFORE)
    after = slice(len(windows) - REFERENCE_WINDOWS, len(windows))

    figures = {}
    for name, bound in (("gain_db", GAIN_BOUND_DB), ("cm_v", CM_BOUND_MV / 1e3), ("idd_ma", None),
                        ("iq_ma", None), ("ifs_ma", None), ("gate_cm_v", None)):
        values = table[name]
        first, last = float(np.mean(values[before])), float(np.mean(values[after]))
        label = name.rsplit("_", 1)[0]
        figures[f"{label}_before"] = first
        figures[f"{label}_after"] = last
        figures[f"{label}_extreme"] = extreme(values[WINDOWS_BEFORE:], first)
        limit = bound if bound is not None else CURRENT_BOUND * abs(last)
        figures[f"{label}_settle_ns"] = 1e9 * settle_time(windows, values, last, limit, step_time)

    # disturbance at vdd
    vdd_step = float(np.mean(table["vdd_v"][after]) - np.mean(table["vdd_v"][before]))
    if not abs(vdd_step - step) <= VDD_STEP_TOLERANCE * abs(step):
        raise ValueError(f"vdd moved {vdd_step * 1e3:.1f} mV for a step of {step * 1e3:.0f} mV at the source")
    figures["vdd_step_mv"] = 1e3 * vdd_step

    cm = series["cm_v"]
    figures["drift_before_mv"] = 1e3 * (window_mean(t, cm, step_time - SETTLE_SPAN, step_time)
                                        - window_mean(t, cm, step_time - 2 * SETTLE_SPAN, step_time - SETTLE_SPAN))
    figures["drift_after_mv"] = 1e3 * (window_mean(t, cm, stop - SETTLE_SPAN, stop)
                                       - window_mean(t, cm, stop - 2 * SETTLE_SPAN, stop - SETTLE_SPAN))
    if not abs(figures["drift_before_mv"]) <= SETTLE_LIMIT_MV:
        raise ValueError(f"the IF common mode moved {figures['drift_before_mv']:.2f} mV in the "
                         f"{SETTLE_SPAN * 1e9:g} ns before the step, so the chain had not settled")
    return windows, table, figures


def ripple_figures(t, vdd, if_p, if_n, stop, f_slow=F_SLOW, f_fast=F_FAST, f_if=F_IF, applied=(RIPPLE, RIPPLE)):
    """Ripple at vdd, its share at the differential and common-mode IF, and the gain it modulates.

    Read over the last whole period of the slow tone, which holds whole periods of every other tone.
    """
    start = stop - 1 / f_slow
    ripples = (f_slow, f_fast)
    sidebands = [f_if + sign * freq for freq in ripples for sign in (-1, 1)]
    spacing = 1 / (16 * max(NUISANCE))
    supply = tone_fit(t, vdd, ripples, start, stop, spacing)
    differential = tone_fit(t, if_p - if_n, (*ripples, f_if, *sidebands, *NUISANCE), start, stop, spacing)
    common = tone_fit(t, 0.5 * (if_p + if_n), (*ripples, *NUISANCE), start, stop, spacing)
    figures = {}
    for label, freq, source in (("slow", f_slow, applied[0]), ("fast", f_fast, applied[1])):
        level = abs(supply[freq])
        # slow ripple passes almost whole
        if not abs(level - source) <= RIPPLE_TOLERANCE * source:
            raise ValueError(f"vdd carries a ripple of {level * 1e3:.2f} mV at {freq:g} Hz for "
                             f"{source * 1e3:.2f} mV at the source")
        figures[f"{label}_vdd_mv"] = 1e3 * level
        figures[f"{label}_diff_db"] = 20 * math.log10(max(abs(differential[freq]), 1e-30) / level)
        figures[f"{label}_cm_db"] = 20 * math.log10(max(abs(common[freq]), 1e-30) / level)
        carrier = abs(differential[f_if])
        if carrier == 0:
            raise ValueError("no IF tone in the ripple record")
        index = (abs(differential[f_if - freq]) + abs(differential[f_if + freq])) / carrier
        # gain swing per 100 mV
        figures[f"{label}_gain_db_per_100mv"] = 20 * math.log10(1 + index) * 0.1 / level
    figures["gain_db"] = 20 * math.log10(abs(differential[f_if]) / (0.5 * EMF_DIFF_PEAK))
    return figures


# post

def run_kind(params):
    step = spice_number(params.get("step", "0"))
    ripple = max(spice_number(params.get("ripple_slow", "0")), spice_number(params.get("ripple_fast", "0")))
    if (step == 0) == (ripple == 0):
        raise ValueError("the deck must set either a step or ripple")
    return ("step", step) if step else ("ripple", ripple)


def step_post(folder, params, plot):
    t = plot.scale
    step, step_time = spice_number(params["step"]), spice_number(params["step_time"])
    windows, table, figures = step_figures(t, step_record(plot), step, step_time)

    with open(folder / WINDOWS_FILE, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["start_ns", "stop_ns", *QUANTITIES])
        for index, (start, stop) in enumerate(windows):
            writer.writerow([f"{1e9 * (start - step_time):.4f}", f"{1e9 * (stop - step_time):.4f}",
                             *(f"{table[name][index]:.6g}" for name in QUANTITIES)])

    fingers, _ = core_fingers(folder / NETLIST_FILE)
    rows = []
    for block, path, instances in signal_devices(fingers):
        margin = np.min([vector(plot, f"@{instance}[vds]") - vector(plot, f"@{instance}[vdss]")
                         for instance in instances], axis=0)
        if not np.all(np.isfinite(margin)):
            raise ValueError(f"{short_name(path)} has a margin that is not a number")
        total, longest = saturation_times(t, margin, step_time, float(t[-1]))
        before, _ = saturation_times(t, margin, step_time - 2 * SETTLE_SPAN, step_time)
        least = float(np.min(margin[t >= step_time]))
        rows.append((block, short_name(path), 1e9 * total, 1e9 * longest, 1e9 * before, 1e3 * least))
    with open(folder / SATURATION_FILE, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["block", "device", "out_ns", "longest_ns", "out_before_ns", "least_margin_mv"])
        writer.writerows(rows)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    worst = max(rows, key=lambda row: row[2])
    print(f"longest out of saturation: {worst[1]}")
    print(f"out_of_saturation_ns = {worst[2]:.3f}")
    print(f"out_before_ns = {max(row[4] for row in rows):.3f}")


def ripple_post(folder, params, plot):
    t = plot.scale
    record = spice_number(params["record"])
    if float(t[-1]) < record - 1e-12:
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before {record:.4g} s")
    start = float(t[-1]) - 1 / spice_number(params["f_slow"])
    if start < spice_number(params["ripple_start"]) + RIPPLE_SETTLE - 1e-12:
        raise ValueError("the ripple record leaves no settling before its read window")
    figures = ripple_figures(t, vector(plot, "v(vdd)"), vector(plot, "v(if_p)"), vector(plot, "v(if_n)"),
                             float(t[-1]), spice_number(params["f_slow"]), spice_number(params["f_fast"]),
                             applied=(spice_number(params["ripple_slow"]), spice_number(params["ripple_fast"])))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def post(folder):
    deck = folder / "run.sp"
    params = deck_params(deck)
    package_check(deck.read_text(errors="replace"))
    kind, _ = run_kind(params)
    plot = find_plot(read_raw(folder / RAW_FILE), "Transient")
    if kind == "step":
        step_post(folder, params, plot)
    else:
        ripple_post(folder, params, plot)


# driver

def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def corner_of(name):
    """The corner of a run folder, which signoff names by the corner and then the swept settings."""
    matches = [corner for corner in CORNERS if name == corner or name.startswith(f"{corner}_")]
    return max(matches, key=len) if matches else None


def run_folders(out):
    """Run folders by (corner, kind, value), read from each deck as run; a folder that repeats a run fails."""
    found = {}
    folders = sorted((out / "spec" / BENCH).iterdir()) if (out / "spec" / BENCH).is_dir() else []
    for folder in folders:
        corner = corner_of(folder.name)
        if corner is None or not (folder / "run.sp").is_file():
            continue
        key = (corner, *run_kind(deck_params(folder / "run.sp")))
        if key in found:
            raise RuntimeError(f"{folder} and {found[key]} are the same run")
        found[key] = folder
    return found


def collect_steps(out):
    runs, failed = {}, []
    folders = run_folders(out)
    for corner in CORNERS:
        for step in STEPS:
            folder = next((path for (place, kind, value), path in folders.items()
                           if place == corner and kind == "step" and math.isclose(value, step)), None)
            if folder is None or not (folder / WINDOWS_FILE).is_file() or not (folder / SATURATION_FILE).is_file():
                failed.append(run_label(corner, step))
                continue
            runs[corner, step] = (figures_in(folder), read_csv(folder / WINDOWS_FILE),
                                  read_csv(folder / SATURATION_FILE))
    return runs, failed


def collect_ripple(out):
    runs, failed = {}, []
    folders = run_folders(out)
    for corner in CORNERS:
        folder = next((path for (place, kind, _), path in folders.items() if place == corner and kind == "ripple"),
                      None)
        figures = figures_in(folder) if folder is not None else {}
        if "slow_diff_db" not in figures:
            failed.append(corner)
            continue
        runs[corner] = figures
    return runs, failed


def table(header, rows):
    return "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"


def run_label(corner, step):
    return f"{corner} {step * 1e3:+.0f} mV"


def step_misses(figures, saturation):
    missed = []
    if figures["gain_settle_ns"] > GAIN_SETTLE_NS:
        missed.append("gain")
    if figures["cm_settle_ns"] > CM_SETTLE_NS:
        missed.append("IF common mode")
    late = [row["device"] for row in saturation if float(row["out_ns"]) > SATURATION_NS]
    if late:
        missed.append("saturation of " + ", ".join(late))
    return missed


def time_table(runs, keys, quantity, scale, form, reference="before"):
    """One row per window, one column per run, the quantity less its settled value before the step."""
    first = runs[keys[0]][1]
    rows = []
    for index, window in enumerate(first):
        cells = [f"{float(window['start_ns']):.2f}"]
        for key in keys:
            figures, windows, _ = runs[key]
            label = quantity.rsplit("_", 1)[0]
            value = (float(windows[index][quantity]) - figures[f"{label}_{reference}"]) * scale
            cells.append(form.format(value))
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def jobs_of(arguments):
    if "-j" in arguments:
        return int(arguments[arguments.index("-j") + 1])
    return JOBS


def main():
    if deck_hooks("supply_steps", lambda fingers: save_script(signal_devices(fingers)), post):
        return

    arguments = sys.argv[1:]
    schematic = "--schematic" in arguments
    jobs = jobs_of(arguments)
    work = WORK / BENCH
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / f"{BENCH}.toml", bench=BENCH)

    # signoff keeps folders of earlier sweeps, and a stale one would read as a second run.
    ripple_out, step_out = work / "ripple", work / "steps"
    for out in (ripple_out, step_out):
        shutil.rmtree(out, ignore_errors=True)
    ripple_at = [("ripple_slow", [RIPPLE]), ("ripple_fast", [RIPPLE]),
                 ("record", [f"{RIPPLE_RECORD * 1e9:g}n"]),
                 ("start", [f"{(RIPPLE_RECORD - 1 / F_SLOW - RECORD_LEAD) * 1e9:g}n"])]
    ripple_print, ripple_seconds = run_signoff(config, [BENCH], ripple_out, corners=list(CORNERS), at=ripple_at,
                                               schematic=schematic, jobs=min(jobs, len(CORNERS)))
    step_at = [("step", list(STEPS)), ("record", [f"{(STEP_TIME + AFTER_STEP) * 1e9:g}n"]),
               ("start", [f"{(STEP_TIME - max(WINDOWS_BEFORE * WINDOW, 2 * SETTLE_SPAN) - RECORD_LEAD) * 1e9:.2f}n"])]
    step_print, step_seconds = run_signoff(config, [BENCH], step_out, corners=list(CORNERS), at=step_at,
                                           schematic=schematic, jobs=jobs)
    netlists = {netlist_of(ripple_print), netlist_of(step_print)}
    if len(netlists) != 1:
        raise RuntimeError(f"the runs simulated different netlists: {', '.join(sorted(netlists))}")
    netlist = netlists.pop()

    runs, failed = collect_steps(step_out)
    ripples, ripple_failed = collect_ripple(ripple_out)
    keys = [(corner, step) for corner in CORNERS for step in STEPS if (corner, step) in runs]

    summary, missed_runs = [], []
    for corner, step in keys:
        figures, _, saturation = runs[corner, step]
        worst = max(saturation, key=lambda row: float(row["out_ns"]))
        closest = min(saturation, key=lambda row: float(row["least_margin_mv"]))
        if float(worst["out_ns"]) > 0:
            saturated = f"{float(worst['out_ns']):.1f} ({worst['device']})"
        else:
            saturated = f"none, least margin {float(closest['least_margin_mv']):.0f} mV ({closest['device']})"
        missed = step_misses(figures, saturation)
        if missed:
            missed_runs.append(f"{run_label(corner, step)} ({', '.join(missed)})")
        summary.append("| " + " | ".join([
            corner, f"{step * 1e3:+.0f}", f"{figures['vdd_step_mv']:+.1f}",
            f"{figures['gain_before']:.2f}", f"{figures['gain_after'] - figures['gain_before']:+.2f}",
            f"{figures['gain_extreme']:+.2f}", f"{figures['gain_settle_ns']:.1f}",
            f"{figures['cm_before'] * 1e3:.0f}", f"{(figures['cm_after'] - figures['cm_before']) * 1e3:+.0f}",
            f"{figures['cm_extreme'] * 1e3:+.0f}", f"{figures['cm_settle_ns']:.1f}",
            saturated, ", ".join(missed) or "none"]) + " |")
        print(summary[-1])

    currents = []
    for corner, step in keys:
        figures = runs[corner, step][0]
        cells = [corner, f"{step * 1e3:+.0f}"]
        for label, scale in (("idd", 1), ("iq", 1), ("ifs", 1), ("gate_cm", 1e3)):
            cells += [f"{figures[f'{label}_before'] * scale:.2f}", f"{figures[f'{label}_extreme'] * scale:+.2f}",
                      f"{(figures[f'{label}_after'] - figures[f'{label}_before']) * scale:+.2f}"]
            if label != "gate_cm":
                cells.append(f"{figures[f'{label}_settle_ns']:.1f}")
        currents.append("| " + " | ".join(cells) + " |")

    saturation_rows = []
    if keys:
        for index, row in enumerate(runs[keys[0]][2]):
            cells = [row["block"], row["device"]]
            for key in keys:
                found = runs[key][2][index]
                cells.append(f"{float(found['out_ns']):.1f} / {float(found['longest_ns']):.1f} / "
                             f"{float(found['least_margin_mv']):.0f}")
            saturation_rows.append("| " + " | ".join(cells) + " |")
        out_before = [f"{row['device']} at {run_label(*key)}" for key in keys for row in runs[key][2]
                      if float(row["out_before_ns"]) > 0]

    ripple_rows = []
    for corner in CORNERS:
        if corner not in ripples:
            continue
        figures = ripples[corner]
        for label, freq in (("slow", F_SLOW), ("fast", F_FAST)):
            ripple_rows.append("| " + " | ".join([
                corner, f"{freq / 1e6:g}", f"{figures[f'{label}_vdd_mv']:.2f}", f"{figures[f'{label}_diff_db']:.1f}",
                f"{figures[f'{label}_cm_db']:.1f}", f"{figures[f'{label}_gain_db_per_100mv']:.3f}"]) + " |")

    run_names = [run_label(*key) for key in keys]
    text = generated_header("Supply steps and supply ripple", "make supply", netlist, commit)
    text += (
        f"\nA chain record at the reset code 8 (RF at -40 dBm and 5.2 GHz, LO at 0 dBm and 4.5 GHz) is given a "
        f"supply step of +100 or -100 mV with a 1 ns edge at the supply source, "
        f"{STEP_TIME * 1e9:g} ns after the LO starts, once the IF common-mode loop has settled. The record runs "
        f"{AFTER_STEP * 1e9:g} ns past the step. The step is applied as a second source in series with the "
        f"bench's supply source, through a copy of the package whose current is injected at vdd, which is exact "
        f"because the package is linear. Every figure is read over windows of two IF periods "
        f"({WINDOW * 1e9:.3f} ns), with a window edge at the start of the step. The settled value before the step "
        f"is the mean of the last {REFERENCE_WINDOWS} windows before it, and the settled value after is the mean "
        f"of the last {REFERENCE_WINDOWS} windows of the record. The IF common mode must lie within "
        f"{SETTLE_LIMIT_MV:g} mV over the {SETTLE_SPAN * 1e9:g} ns before the step against the "
        f"{SETTLE_SPAN * 1e9:g} ns before that, or the run fails. The step runs took "
        f"{minutes(step_seconds)} and the ripple runs {minutes(ripple_seconds)}, with up to {jobs} ngspice runs "
        f"at a time.\n\n"
        f"The design targets are a gain within {GAIN_BOUND_DB:g} dB of its settled value {GAIN_SETTLE_NS:g} ns "
        f"after the step, the IF common mode within {CM_BOUND_MV:g} mV of its settled value {CM_SETTLE_NS:g} ns "
        f"after it, and no signal-path device (LNA xm1 and xm2, buffer xm and its cascode xmc, transconductor xmg "
        f"and bleed xmb) out of saturation for more than {SATURATION_NS:g} ns in all after the step. A device is "
        f"out of saturation where vds is under vdsat (PSP's vdss), and a device of the mixer core counts as out "
        f"where any of its merged devices is. A settling time is the time from the step to the end of the last "
        f"window outside the bound, so a settling time of {AFTER_STEP * 1e9:g} ns means the quantity had not "
        f"settled by the end of the record.\n\n"
        "## Summary\n\n")
    text += table(["Corner", "Step (mV)", "vdd step (mV)", "Gain before (dB)", "Settled shift (dB)",
                   "Largest deviation (dB)", "Gain settling (ns)", "IF common mode before (mV)",
                   "Settled shift (mV)", "Largest deviation (mV)", "Common-mode settling (ns)",
                   "Out of saturation (ns)", "Misses"], summary)
    if missed_runs:
        text += f"\nThese runs miss a target: {'; '.join(missed_runs)}.\n"
    else:
        text += "\nEvery run meets the targets.\n"

    if keys:
        for title, quantity, scale, form, unit in (
                ("Gain", "gain_db", 1, "{:+.2f}", "dB"), ("IF common mode", "cm_v", 1e3, "{:+.1f}", "mV"),
                ("Supply current", "idd_ma", 1, "{:+.2f}", "mA"),
                ("Quad current per tail", "iq_ma", 1, "{:+.3f}", "mA")):
            text += (f"\n## {title} against time\n\nEach value is the mean over one window less the settled value "
                     f"before the step, in {unit}. The time is that of the window's start from the step.\n\n")
            text += table(["Window (ns)", *run_names], time_table(runs, keys, quantity, scale, form))

        text += ("\n## Stage currents\n\nThe supply current is the package's current into vdd with the injected "
                 "one, the quad current is that of one tail from the IF load resistors and sources, and the IF "
                 "source current is that of one side. Each group gives the settled value before the step, the "
                 "largest deviation from it after the step, the settled shift, and the settling time to within "
                 f"{CURRENT_BOUND * 100:g}% of the settled value after. The transconductor gate common mode, in "
                 "mV, shows how much of the step the gate-bias network passes.\n\n")
        groups = ["Supply (mA)", "Supply deviation", "Supply shift", "Supply settling (ns)",
                  "Quad (mA)", "Quad deviation", "Quad shift", "Quad settling (ns)",
                  "IF source (mA)", "IF source deviation", "IF source shift", "IF source settling (ns)",
                  "Gate common mode (mV)", "Gate deviation (mV)", "Gate shift (mV)"]
        text += table(["Corner", "Step (mV)", *groups], currents)

        text += ("\n## Saturation of the signal path\n\nEach cell gives the time out of saturation after the step "
                 "in all, the longest single stretch of it, both in ns, and the least vds less vdsat after the "
                 "step in mV.\n\n")
        text += table(["Block", "Device", *run_names], saturation_rows)
        if out_before:
            text += (f"\nThese devices were already out of saturation in the 20 ns before the step: "
                     f"{', '.join(out_before)}.\n")

    text += (f"\n## Supply ripple\n\nThe chain record carries {RIPPLE * 1e3:g} mV peak of ripple at "
             f"{F_SLOW / 1e6:g} MHz and at {F_FAST / 1e6:g} MHz at the supply source at once, from "
             f"{RIPPLE_START * 1e9:g} ns on, with the RF on. The figures are read over the last "
             f"{1e6 / F_SLOW:g} us of the record by a least-squares fit of every tone, and are referred to the "
             f"ripple measured at vdd. The differential and common-mode columns give the ripple at the IF "
             f"in dB relative to that at vdd. The gain modulation is the peak swing of the conversion gain, "
             f"from the IF sidebands at 700 MHz plus and minus the ripple, scaled to 100 mV of ripple. The IF "
             f"load holds its common mode one reference drop below vdd, so a slow ripple reaches it whole.\n\n")
    text += table(["Corner", "Ripple (MHz)", "Ripple at vdd (mV)", "Differential IF (dB)", "IF common mode (dB)",
                   "Gain modulation (dB per 100 mV)"], ripple_rows)

    failures = []
    if failed:
        text += (f"\nThese step runs gave no figures: {', '.join(failed)}. Their logs are under "
                 f"build/longruns/{BENCH}/steps/spec.\n")
        failures.append(f"{len(failed)} step runs gave no figures")
    if ripple_failed:
        text += (f"\nThe ripple run gave no figures at {', '.join(ripple_failed)}. Its logs are under "
                 f"build/longruns/{BENCH}/ripple/spec.\n")
        failures.append(f"{len(ripple_failed)} ripple runs gave no figures")
    finish(BENCH, text, state, "; ".join(failures) or None)


if __name__ == "__main__":
    main()
