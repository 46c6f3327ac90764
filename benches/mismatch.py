"""Mismatch samples of the IF offset and of the trimmed gain at tt; writes doc/mismatch.md."""

import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (WORK, circuit_state, command_of, commit_of, figures_in, finish,  # noqa: E402
                       generated_header, minutes, netlist_of, run_signoff, scratch_config)

CORNER = "tt"
OFFSET_SAMPLES = 200
GAIN_SAMPLES = 30
OFFSET_SIGMA_LIMIT = 25.0
GAIN_LIMIT = 18.0
GAIN_WINDOW = (19.0, 23.5)


def sample_values(out, bench, figure, count):
    """The figure of every sample folder, and the samples that gave none."""
    folders = sorted((out / "spec" / bench).glob(f"{CORNER}*sample*"))
    values, missing = {}, []
    for folder in folders:
        found = figures_in(folder)
        if figure in found:
            values[folder.name] = found[figure]
        else:
            missing.append(folder.name)
    if len(folders) != count:
        missing.append(f"{count - len(folders)} samples without a run folder")
    return values, missing


def summary(values):
    numbers = list(values.values())
    if len(numbers) < 2:
        return None
    return statistics.fmean(numbers), statistics.stdev(numbers), numbers


def main():
    work = WORK / "mismatch"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "mismatch.toml")

    offset_out = work / "offset"
    schematic = "--schematic" in sys.argv[1:]
    offset_print, offset_seconds = run_signoff(config, ["offset"], offset_out, corners=[CORNER],
                                               samples=OFFSET_SAMPLES, quiet=True, schematic=schematic)
    gain_out = work / "trim"
    gain_print, gain_seconds = run_signoff(config, ["trim"], gain_out, corners=[CORNER],
                                           samples=GAIN_SAMPLES, quiet=True, schematic=schematic)
    netlists = {netlist_of(offset_print), netlist_of(gain_print)}
    if len(netlists) != 1:
        raise RuntimeError(f"the two runs simulated different netlists: {', '.join(sorted(netlists))}")

    offsets, offset_missing = sample_values(offset_out, "offset", "offset_mv", OFFSET_SAMPLES)
    gains, gain_missing = sample_values(gain_out, "trim", "gain_db", GAIN_SAMPLES)
    codes, _ = sample_values(gain_out, "trim", "code", GAIN_SAMPLES)

    rows, notes = [], []
    offset_stats = summary(offsets)
    if offset_stats:
        mean, sigma, numbers = offset_stats
        worst = max(numbers, key=abs)
        verdict = "met" if sigma <= OFFSET_SIGMA_LIMIT else "missed"
        rows.append(f"| IF offset (mV) | {len(numbers)} of {OFFSET_SAMPLES} | {mean:.2f} | {sigma:.2f} | "
                    f"{worst:.2f} | sigma at most {OFFSET_SIGMA_LIMIT:g}: {verdict} |")
        print(rows[-1])
    gain_stats = summary(gains)
    if gain_stats:
        mean, sigma, numbers = gain_stats
        worst = min(numbers)
        below = sum(value < GAIN_LIMIT for value in numbers)
        outside = sum(not GAIN_WINDOW[0] <= value <= GAIN_WINDOW[1] for value in numbers)
        verdict = (f"{below} samples under {GAIN_LIMIT:g}, {outside} outside "
                   f"{GAIN_WINDOW[0]:g} to {GAIN_WINDOW[1]:g}")
        rows.append(f"| Trimmed gain (dB) | {len(numbers)} of {GAIN_SAMPLES} | {mean:.2f} | {sigma:.3f} | "
                    f"{worst:.2f} (highest {max(numbers):.2f}) | {verdict} |")
        print(rows[-1])
    for label, missing in (("offset", offset_missing), ("trim", gain_missing)):
        if missing:
            notes.append(f"The {label} bench gave no figure for {len(missing)} samples ({', '.join(missing[:5])}).")
    if codes:
        spread = sorted({int(value) for value in codes.values()})
        if len(spread) == 1:
            notes.append(f"The trim search picked code {spread[0]} in every gain sample.")
        else:
            notes.append(f"The trim search picked the codes {', '.join(map(str, spread))} over the gain samples.")

    header = ["Figure", "Samples", "Mean", "Sigma", "Worst", "Limit"]
    text = generated_header("Mismatch at tt", command_of("make mismatch"), netlists.pop(), commit)
    text += (
        f"\nThe offset bench ran {OFFSET_SAMPLES} mismatch samples and the trim bench {GAIN_SAMPLES}, all at "
        f"{CORNER} with signoff's fixed seeds (1 to {OFFSET_SAMPLES} and 1 to {GAIN_SAMPLES}). Sigma is the sample standard deviation. The worst "
        f"offset is the sample of largest magnitude and the worst gain the lowest sample. The offset runs took "
        f"{minutes(offset_seconds)} and the gain runs {minutes(gain_seconds)}.\n\n")
    text += "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    if notes:
        text += "\n" + " ".join(notes) + "\n"
    missing = offset_missing or gain_missing or not offset_stats or not gain_stats
    finish("mismatch", text, state, "some samples gave no figure" if missing else None)


if __name__ == "__main__":
    main()
