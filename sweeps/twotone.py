"""Transistor IIP3 and input P1dB; writes doc/twotone.md."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (CROSSINGS, JOBS, WORK, circuit_state, code_settings, command_of, commit_of,  # noqa: E402
                       figures_in, finish, generated_header, minutes, netlist_of, run_signoff,
                       scratch_config, trim_figures)
from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.tone import conversion_gain_db  # noqa: E402
from rfmeas.twotone import (TwoTone, emf_peak_for_dbm, iip3_extrapolated, input_p1db_dbm,  # noqa: E402
                            two_tone_amplitudes)
from startup_post import deck_params, spice_number  # noqa: E402

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
EXTRA = "ff_cold_wcs"
F_IF = 700e6
TWO_TONE_LEVELS = (-41, -38, -35)
TWO_TONE_RECORD = 105e-9
TWO_TONE_WINDOW = 50e-9
# settling transient, -55 dBc
TWO_TONE_SETTLING = 50e-9
COMPRESSION_LEVELS = (-40, -36, -32, -29, -27, -25, -23, -21, -19, -17)
# settled within 2 mV
COMPRESSION_RECORD = 60e-9
COMPRESSION_WINDOW = 10e-9
COMPRESSION_SETTLING = 50e-9
# 3:1 slope range
SLOPE_RANGE = (2.7, 3.3)
IIP3_LIMIT = -14.0
# design targets
IIP3_TARGET = -12.0
P1DB_TARGET = -21.0
P1DB_TARGET_CASE = "tt"
MODEL_AGREEMENT = 1.0
TAILS = ("v(xdut.xmix.tail_p)", "v(xdut.xmix.tail_n)")


# post of one record

def post(folder):
    params = deck_params(folder / "run.sp")
    pin = spice_number(params["pin_dbm"])
    tones = 2 if spice_number(params["second_tone"]) else 1
    plot = find_plot(read_raw(folder / "twotone.raw"), "Transient")
    t = plot.scale
    v_if = np.real(plot.vector("v(if_p)") - plot.vector("v(if_n)"))
    end = float(t[-1])
    window, settling = (TWO_TONE_WINDOW, TWO_TONE_SETTLING) if tones == 2 else (COMPRESSION_WINDOW, COMPRESSION_SETTLING)
    start = end - window
    if start < settling:
        raise ValueError(f"the record of {end:.4g} s leaves no {settling:.4g} s of settling before its window")

    print(f"pin_dbm = {pin:g}")
    print(f"tones = {tones}")
    if tones == 2:
        amplitudes = two_tone_amplitudes(t, v_if, start, end)
        for name in ("fund_low", "fund_high", "im3_low", "im3_high"):
            print(f"{name}_v = {getattr(amplitudes, name):.6e}")
    else:
        gain = conversion_gain_db(t, v_if, F_IF, emf_peak_for_dbm(pin), start, end)
        print(f"gain_db = {gain:.4f}")

    tails = np.minimum(*(np.real(plot.vector(name)) for name in TAILS))
    inside = t >= start
    print(f"tail_min_v = {float(np.min(tails)):.4f}")
    print(f"tail_min_window_v = {float(np.min(tails[inside])):.4f}")


# driver

def trimmed_codes(config, cases, schematic):
    out = WORK / "twotone" / "trim"
    found, netlist, seconds = trim_figures(config, out, cases, schematic=schematic)
    codes = {}
    for case in cases:
        if "code" not in found[case] or "trim" not in found[case]:
            raise RuntimeError(f"the trim bench gave no code or trim step at {case}; see {out}")
        codes[case] = (int(found[case]["code"]), int(found[case]["trim"]))
    return codes, netlist, seconds


def sweep(config, case, codes, kind, schematic):
    levels, record, second = ((TWO_TONE_LEVELS, TWO_TONE_RECORD, 1) if kind == "twotone"
                              else (COMPRESSION_LEVELS, COMPRESSION_RECORD, 0))
    at = code_settings(*codes)
    at += [("second_tone", [second]), ("record", [f"{record * 1e9:g}n"]), ("pin_dbm", levels)]
    out = WORK / "twotone" / f"{case}_{kind}"
    printout, _ = run_signoff(config, ["twotone"], out, corners=[case], at=at, jobs=1, quiet=True,
                              schematic=schematic)
    records = {}
    for folder in sorted((out / "spec" / "twotone").iterdir()):
        found = figures_in(folder)
        if "pin_dbm" in found:
            records[found["pin_dbm"]] = found
    missing = [level for level in levels if float(level) not in records]
    return records, missing, printout


def evaluate(case, code, two_tone, compression):
    """Figures of one case, or the reason each is missing."""
    result = {"case": case, "code": code, "notes": []}
    records, missing, _ = two_tone
    if missing:
        result["notes"].append(f"two-tone records missing at {', '.join(f'{level:g}' for level in missing)} dBm")
    else:
        levels = sorted(records)
        amplitudes = [TwoTone(*(records[level][f"{name}_v"] for name in ("fund_low", "fund_high", "im3_low", "im3_high")))
                      for level in levels]
        try:
            fit = iip3_extrapolated(levels, amplitudes)
            result.update(iip3=fit.iip3_dbm, slope=fit.im3_slope)
            if not SLOPE_RANGE[0] <= fit.im3_slope <= SLOPE_RANGE[1]:
                result["notes"].append(f"IM3 slope {fit.im3_slope:.2f} is off the 3:1 line")
            if fit.iip3_dbm < IIP3_LIMIT:
                result["notes"].append(f"IIP3 under the {IIP3_LIMIT:g} dBm limit")
            if fit.iip3_dbm < IIP3_TARGET:
                result["notes"].append(f"IIP3 under the {IIP3_TARGET:g} dBm target")
        except ValueError as error:
            result["notes"].append(f"IIP3 fit failed ({error})")

    records, missing, _ = compression
    if missing:
        result["notes"].append(f"compression records missing at {', '.join(f'{level:g}' for level in missing)} dBm")
    else:
        levels = sorted(records)
        gains = [records[level]["gain_db"] for level in levels]
        result["gain"] = gains[0]
        try:
            p1db = input_p1db_dbm(levels, gains)
            result["p1db"] = p1db
            if case == P1DB_TARGET_CASE and p1db < P1DB_TARGET:
                result["notes"].append(f"P1dB under the {P1DB_TARGET:g} dBm target")
            tails = [records[level]["tail_min_v"] for level in levels]
            windows = [records[level]["tail_min_window_v"] for level in levels]
            result["tail"] = float(np.interp(p1db, levels, tails))
            result["tail_window"] = float(np.interp(p1db, levels, windows))
        except ValueError as error:
            result["notes"].append(f"compression point not found ({error})")
    return result


def model_figures(config, cases, schematic):
    """The model bench at the same cases, for its IIP3 beside the transistors'."""
    out = WORK / "twotone" / "model"
    printout, seconds = run_signoff(config, ["model"], out, corners=cases, schematic=schematic, jobs=2)
    found = {case: figures_in(out / "spec" / "model" / case) for case in cases}
    return found, netlist_of(printout), seconds


def cell(result, key, form):
    return form.format(result[key]) if key in result else "not measured"


def main():
    if sys.argv[1:2] == ["--post"]:
        post(Path(os.environ["SIGNOFF_DIR"]))
        return

    work = WORK / "twotone"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "twotone.toml", [crossing for crossing in CROSSINGS if crossing.name == EXTRA],
                            bench="twotone")
    cases = [*LOCKED, EXTRA]
    schematic = "--schematic" in sys.argv[1:]
    codes, netlist, trim_seconds = trimmed_codes(config, cases, schematic)
    start = time.monotonic()

    jobs = [(case, kind) for case in cases for kind in ("twotone", "compression")]
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {job: pool.submit(sweep, config, job[0], codes[job[0]], job[1], schematic) for job in jobs}
    sweeps = {job: future.result() for job, future in futures.items()}
    sweep_seconds = time.monotonic() - start
    for (case, kind), (_, _, printout) in sweeps.items():
        if netlist_of(printout) != netlist:
            raise RuntimeError(f"the {kind} runs at {case} simulated {netlist_of(printout)}, the trim runs {netlist}")

    results = [evaluate(case, codes[case][0], sweeps[(case, "twotone")], sweeps[(case, "compression")])
               for case in cases]
    models, model_netlist, model_seconds = model_figures(config, cases, schematic)
    if model_netlist != netlist:
        raise RuntimeError(f"the model bench simulated {model_netlist}, the trim runs {netlist}")
    rows = []
    for result in results:
        rows.append("| " + " | ".join([
            result["case"], str(result["code"]), cell(result, "gain", "{:.2f}"), cell(result, "iip3", "{:.2f}"),
            cell(result, "slope", "{:.2f}"), cell(result, "p1db", "{:.2f}"), cell(result, "tail", "{:.3f}"),
            cell(result, "tail_window", "{:.3f}"), "; ".join(result["notes"]) or "none"]) + " |")
        print(rows[-1])

    header = ["Corner", "Code", "Gain (dB)", "IIP3 (dBm)", "IM3 slope", "P1dB (dBm)",
              "Least tail at P1dB (V)", "Least tail at P1dB, settled (V)", "Notes"]
    text = generated_header("Transistor two-tone and compression", command_of("make twotone"), netlist, commit)
    text += (
        f"\nThe whole chain was run on transistors at each locked corner and at the {EXTRA} crossing, "
        f"with the tank code and trim step that the trim bench chose there at 27 C and 1.20 V. The trim runs took {minutes(trim_seconds)} and the "
        f"records {minutes(sweep_seconds)}, with {JOBS} ngspice runs at a time. "
        f"The two tones are at 5.20 and 5.22 GHz with the LO at 4.5 GHz and 0 dBm. Each two-tone record is "
        f"{TWO_TONE_RECORD * 1e9:g} ns long and read over its last {TWO_TONE_WINDOW * 1e9:.0f} ns, at "
        f"{', '.join(f'{level:g}' for level in TWO_TONE_LEVELS)} dBm per tone, and IIP3 is where the fitted "
        f"tone and IM3 lines cross, on the worse side. The IM3 slope column is that side's fitted slope, "
        f"which must lie near 3.\n\n"
        f"The compression sweep is a single tone at 5.20 GHz from {COMPRESSION_LEVELS[0]:g} to "
        f"{COMPRESSION_LEVELS[-1]:g} dBm, each record {COMPRESSION_RECORD * 1e9:g} ns long and read over its last "
        f"{COMPRESSION_WINDOW * 1e9:.0f} ns. Gain is the conversion gain at the lowest level, and P1dB is the "
        f"available input power where it has fallen by 1 dB. The tail columns give the least of "
        f"v(xdut.xmix.tail_p) and v(xdut.xmix.tail_n), the transconductor drains, interpolated to P1dB, "
        f"over the whole record and over the read window.\n\n")
    text += "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    text += (f"\nThe notes name every limit and design target missed and every figure that could not be "
             f"measured. The IIP3 limit is {IIP3_LIMIT:g} dBm, the design target for IIP3 is at least "
             f"{IIP3_TARGET:g} dBm at every case, and the design target for P1dB is at least {P1DB_TARGET:g} dBm "
             f"at {P1DB_TARGET_CASE}.\n")

    # model beside the transistors
    model_rows = []
    for result in results:
        model = models[result["case"]]
        row = [result["case"], f"{model['code']:.0f}" if "code" in model else "not measured"]
        row += [f"{model[name]:.2f}" if name in model else "not measured"
                for name in ("iip3_dbm", "p1db_dbm", "gain_error_db")]
        row.append(cell(result, "iip3", "{:.2f}"))
        if "iip3_dbm" in model and "iip3" in result:
            difference = model["iip3_dbm"] - result["iip3"]
            row.append(f"{difference:+.2f}")
            row.append("more than 1 dB apart" if abs(difference) > MODEL_AGREEMENT else "none")
        else:
            row += ["not measured", "IIP3 not measured on both"]
        model_rows.append("| " + " | ".join(row) + " |")
        print(model_rows[-1])
    text += (
        f"\n## Model against transistors\n\nThe model bench ran at the same cases "
        f"(`signoff sim` of the bench `model`, {minutes(model_seconds)}). It fits each block from its own "
        f"single-tone sweeps on transistors at its own trimmed code, then runs the model two-tone at the levels "
        f"above. The difference is the model's IIP3 less the transistors', and the model is held to within "
        f"{MODEL_AGREEMENT:g} dB of them.\n\n"
        "| Corner | Code (model) | Model IIP3 (dBm) | Model P1dB (dBm) | Model gain error (dB) | "
        "Transistor IIP3 (dBm) | Difference (dB) | Notes |\n|---|---|---|---|---|---|---|---|\n")
    text += "\n".join(model_rows) + "\n"
    unmeasured = any("not measured" in row or "failed" in row or "missing" in row for row in rows + model_rows)
    finish("twotone", text, state, "some figures could not be measured" if unmeasured else None)


if __name__ == "__main__":
    main()
