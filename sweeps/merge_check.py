"""Per-finger against merged mixer core; writes doc/merged_fingers.md."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (WORK, circuit_state, code_settings, commit_of, figures_in, finish,  # noqa: E402
                       generated_header, minutes, netlist_of, run_signoff, scratch_config)
from rfmeas.twotone import TwoTone, iip3_dbm  # noqa: E402

CASES = ("tt", "ss_hot")
MERGED_LINE = 'extracted = "build/extracted/mixer_core_merged.spice"'
NETLISTS = {"per finger": "build/extracted/mixer_core.spice", "merged": "build/extracted/mixer_core_merged.spice"}
TONE_DBM = -38
TWO_TONE_RECORD = "105n"
GAIN_TOLERANCE_DB = 0.05
CURRENT_TOLERANCE = 0.005

# figure, bench, label, unit, kind of tolerance
FIGURES = (
    ("gain_db", "chain", "Chain gain, reset codes", "dB", "gain"),
    ("mixer_gain_db", "chain", "Mixer gain from the gates", "dB", "gain"),
    ("idd_ma", "chain", "Supply current", "mA", "current"),
    ("iq_ma", "chain", "Quad current per tail", "mA", "current"),
    ("code", "trim", "Tank code chosen", "", "equal"),
    ("trim", "trim", "Trim step chosen", "", "equal"),
    ("gain_db", "trim", "Trimmed gain", "dB", "gain"),
    ("gain_low_edge_db", "trim", "Trimmed gain at 5.15 GHz", "dB", "gain"),
    ("gain_high_edge_db", "trim", "Trimmed gain at 5.35 GHz", "dB", "gain"),
    ("iip3_dbm", "twotone", f"IIP3 from one record at {TONE_DBM} dBm per tone", "dBm", "gain"),
)


def netlist_config(name, path):
    """The project's configuration with the mixer core's extracted netlist set to path."""
    config = scratch_config(WORK / "merge_check" / f"{name.replace(' ', '_')}.toml", bench="twotone")
    text = config.read_text()
    if text.count(MERGED_LINE) != 1:
        raise RuntimeError(f"signoff/ampvane.toml does not hold the line {MERGED_LINE} exactly once")
    config.write_text(text.replace(MERGED_LINE, f'extracted = "{path}"'))
    return config


def agrees(kind, first, second):
    if kind == "equal":
        return first == second
    if kind == "gain":
        return abs(first - second) <= GAIN_TOLERANCE_DB
    return abs(first - second) <= CURRENT_TOLERANCE * abs(second)


def two_tone_iip3(folder):
    found = figures_in(folder)
    names = ("fund_low_v", "fund_high_v", "im3_low_v", "im3_high_v")
    if any(name not in found for name in names) or "pin_dbm" not in found:
        return None
    return iip3_dbm(TwoTone(*(found[name] for name in names)), found["pin_dbm"])


def run_netlist(name, config, codes=None):
    """Chain and trim at both cases, then one two-tone record at each case's codes."""
    out = WORK / "merge_check" / name.replace(" ", "_")
    figures = {case: {} for case in CASES}
    seconds = {}
    netlists = set()

    for bench in ("chain", "trim"):
        printout, seconds[bench] = run_signoff(config, [bench], out / bench, corners=list(CASES), jobs=2,
                                               quiet=True)
        netlists.add(netlist_of(printout))
        for case in CASES:
            for figure, value in figures_in(out / bench / "spec" / bench / case).items():
                figures[case][(bench, figure)] = value

    codes = codes or {case: (figures[case].get(("trim", "code")), figures[case].get(("trim", "trim")))
                      for case in CASES}

    def record(case):
        code, step = codes[case]
        if code is None or step is None:
            return case, None, 0.0
        at = code_settings(int(code), int(step))
        at += [("second_tone", [1]), ("record", [TWO_TONE_RECORD]), ("pin_dbm", [TONE_DBM])]
        folder = out / f"twotone_{case}"
        printout, wall = run_signoff(config, ["twotone"], folder, corners=[case], at=at, jobs=1, quiet=True)
        netlists.add(netlist_of(printout))
        runs = sorted((folder / "spec" / "twotone").glob(f"{case}*"))
        return case, two_tone_iip3(runs[0]) if len(runs) == 1 else None, wall

    with ThreadPoolExecutor(len(CASES)) as pool:
        results = list(pool.map(record, CASES))
    for case, iip3, _ in results:
        if iip3 is not None:
            figures[case][("twotone", "iip3_dbm")] = iip3
    seconds["twotone"] = max(wall for *_, wall in results)
    if netlists != {"the extracted mixer core"}:
        raise RuntimeError(f"the {name} runs simulated {' and '.join(sorted(netlists))}")
    return figures, seconds, codes


def main():
    state, commit = circuit_state(), commit_of()
    for path in NETLISTS.values():
        if not (ROOT / path).is_file():
            raise RuntimeError(f"{path} is missing, so make merged has not run")

    merged, merged_seconds, codes = run_netlist("merged", netlist_config("merged", NETLISTS["merged"]))
    fingers, finger_seconds, _ = run_netlist("per finger", netlist_config("per finger", NETLISTS["per finger"]),
                                             codes)

    rows, missing, apart = [], [], []
    for case in CASES:
        for figure, bench, label, unit, kind in FIGURES:
            key = (bench, figure)
            if key not in merged[case] or key not in fingers[case]:
                missing.append(f"{label} at {case}")
                rows.append(f"| {case} | {label} | {unit} | not measured | not measured | | |")
                continue
            first, second = merged[case][key], fingers[case][key]
            verdict = "agrees" if agrees(kind, first, second) else "apart"
            if verdict == "apart":
                apart.append(f"{label} at {case}")
            form = "{:.0f}" if kind == "equal" else "{:.3f}"
            difference = "" if kind == "equal" else f"{first - second:+.3f}"
            rows.append(f"| {case} | {label} | {unit} | {form.format(first)} | {form.format(second)} | "
                        f"{difference} | {verdict} |")

    text = generated_header("Merged fingers against the per-finger netlist", "make merge-check",
                            "the extracted mixer core", commit)
    text += (
        f"\nThe same benches ran at {' and '.join(CASES)} twice, once on the merged netlist that every sign-off "
        f"bench simulates and once on the per-finger netlist that `signoff extract` writes, by two scratch "
        f"copies of signoff/ampvane.toml that differ only in the mixer core's extracted netlist. The chain "
        f"bench runs at the reset codes, the trim bench makes its own search on each netlist, and the two-tone "
        f"record (5.20 and 5.22 GHz, {TONE_DBM} dBm per tone, {TWO_TONE_RECORD[:-1]} ns read over its last 50 ns) "
        f"runs at the codes that the trim bench chose on the merged netlist, on both. The IIP3 of one record "
        f"is the input level plus half the distance from the tones to the third-order products, on the worse "
        f"side. Gains must agree within {GAIN_TOLERANCE_DB:g} dB, currents within {CURRENT_TOLERANCE:.1%} and "
        f"the chosen codes exactly.\n\n")
    text += "| Case | Figure | Unit | Merged | Per finger | Difference | Verdict |\n|---|---|---|---|---|---|---|\n"
    text += "\n".join(rows) + "\n\n"
    text += "Wall times of each run, both cases in parallel:\n\n| Bench | Merged | Per finger |\n|---|---|---|\n"
    for bench in ("chain", "trim", "twotone"):
        text += f"| {bench} | {minutes(merged_seconds[bench])} | {minutes(finger_seconds[bench])} |\n"
    if missing or apart:
        text += ("\n" + " ".join(
            [f"Not measured: {', '.join(missing)}." if missing else "",
             f"Apart by more than the tolerance: {', '.join(apart)}." if apart else ""]).strip() + "\n")
    failure = None
    if missing:
        failure = f"{len(missing)} figures were not measured"
    elif apart:
        failure = f"{len(apart)} figures are apart"
    finish("merged_fingers", text, state, failure)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"merge check failed: {error}")
