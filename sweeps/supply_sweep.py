"""Trimmed gain over the supply and the reference current at 27 C; writes doc/supply_sweep.md."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from crossings import (WORK, Corner, circuit_state, code_settings, command_of, commit_of, figures_in,  # noqa: E402
                       finish, generated_header, minutes, netlist_of, run_signoff, scratch_config)

SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)
IREFS = ("45u", "50u", "55u")
SUPPLY_SPAN_DB = 0.5
IREF_SHIFT_DB = 0.3
# processes at 27 C and 1.20 V
CASES = (
    Corner("tt", "tt", 1.20, 27),
    Corner("ss_27", "ss", 1.20, 27),
    Corner("ff_27", "ff", 1.20, 27),
    Corner("ss_27_bcs", "ss", 1.20, 27, "bcs", "bcs", "bcs"),
)
IREF_CASE = "tt"


def swept(out, case, name):
    """Gain by swept value from the chain's run folders of one case; every folder must hold its figure."""
    gains = {}
    # folder names
    for folder in sorted((out / "spec" / "chain").glob(f"{case}_c0_*")):
        if f"_{name}_" not in folder.name:
            continue
        value = folder.name.split(f"_{name}_", 1)[1].split("_")[0]
        found = figures_in(folder)
        if "gain_db" not in found:
            raise RuntimeError(f"{folder} holds no gain_db")
        gains[value] = found["gain_db"]
    return gains


def main():
    work = WORK / "supply_sweep"
    state, commit = circuit_state(), commit_of()
    schematic = "--schematic" in sys.argv[1:]
    config = scratch_config(work / "supply_sweep.toml", [case for case in CASES if case.name != "tt"])
    names = [case.name for case in CASES]

    trim_out = work / "trim"
    trim_print, trim_seconds = run_signoff(config, ["trim"], trim_out, corners=names, schematic=schematic,
                                           quiet=True)
    chosen = {}
    for name in names:
        found = figures_in(trim_out / "spec" / "trim" / name)
        if "code" not in found or "trim" not in found:
            raise RuntimeError(f"the trim bench chose no code and step at {name}")
        chosen[name] = (int(found["code"]), int(found["trim"]))

    rows, failures, netlists, seconds = [], [], {netlist_of(trim_print)}, trim_seconds
    for name in names:
        code, step = chosen[name]
        out = work / f"chain_{name}"
        printout, spent = run_signoff(config, ["chain"], out, corners=[name], schematic=schematic, quiet=True,
                                      at=[("vdd", SUPPLIES), *code_settings(code, step)])
        netlists.add(netlist_of(printout))
        seconds += spent
        gains = swept(out, name, "vdd")
        cells = []
        for supply in SUPPLIES:
            value = next((gain for key, gain in gains.items() if abs(float(key) - supply) < 1e-6), None)
            cells.append(f"{value:.2f}" if value is not None else "not measured")
        span = max(gains.values()) - min(gains.values()) if len(gains) == len(SUPPLIES) else None
        if span is None:
            failures.append(f"{name}: {len(SUPPLIES) - len(gains)} supplies gave no gain")
            cells += ["not measured", "not measured"]
        else:
            cells += [f"{span:.2f}", "met" if span <= SUPPLY_SPAN_DB else "missed"]
        rows.append(f"| {name} | {code} | {step} | " + " | ".join(cells) + " |")
        print(rows[-1])

    code, step = chosen[IREF_CASE]
    out = work / "chain_iref"
    printout, spent = run_signoff(config, ["chain"], out, corners=[IREF_CASE], schematic=schematic, quiet=True,
                                  at=[("iref_nominal", IREFS), *code_settings(code, step)])
    netlists.add(netlist_of(printout))
    seconds += spent
    iref_gains = swept(out, IREF_CASE, "iref_nominal")
    nominal = iref_gains.get("50u")
    iref_rows = []
    for key in IREFS:
        gain = iref_gains.get(key)
        if gain is None or nominal is None:
            failures.append(f"the reference sweep gave no gain at {key}A or at 50uA")
            iref_rows.append(f"| {key}A | not measured | not measured | not measured |")
            continue
        shift = gain - nominal
        verdict = "met" if abs(shift) <= IREF_SHIFT_DB else "missed"
        iref_rows.append(f"| {key}A | {gain:.2f} | {shift:+.2f} | {verdict if key != '50u' else 'reference'} |")
    if len(netlists) != 1:
        raise RuntimeError(f"the runs simulated different netlists: {', '.join(sorted(netlists))}")

    text = generated_header("Gain over the supply and the reference", command_of("make supply-sweep"),
                            netlists.pop(), commit)
    text += (
        f"\nThe trim bench chose the tank code and trim step at each case below, at 27 C and 1.20 V. The chain "
        f"was then run with those codes held at 27 C from {SUPPLIES[0]:.2f} to {SUPPLIES[-1]:.2f} V, and at "
        f"{IREF_CASE} at 1.20 V with the reference current at {', '.join(IREFS)}A. The design targets are a span "
        f"of at most {SUPPLY_SPAN_DB:g} dB over the supply and a shift of at most {IREF_SHIFT_DB:g} dB at 45 and "
        f"55 uA. The runs took {minutes(seconds)}.\n\n")
    header = ["Case", "Code", "Trim step", *[f"{supply:.2f} V (dB)" for supply in SUPPLIES], "Span (dB)",
              f"Span at most {SUPPLY_SPAN_DB:g} dB"]
    text += "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    text += (f"\nReference current at {IREF_CASE}, code {code}, step {step}:\n\n"
             f"| iref | Gain (dB) | Shift from 50 uA (dB) | Shift at most {IREF_SHIFT_DB:g} dB |\n|---|---|---|---|\n" + "\n".join(iref_rows) + "\n")
    finish("supply_sweep", text, state, "; ".join(failures) if failures else None)


if __name__ == "__main__":
    main()
