"""Mismatch samples of the IF offset at tt and of the trimmed gain at tt and ss_cold; writes doc/mismatch.md."""

import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from crossings import (WORK, circuit_state, command_of, commit_of, figures_in, finish,  # noqa: E402
                       generated_header, minutes, netlist_of, run_signoff, scratch_config)

OFFSET_CORNER = "tt"
# typical and least-gain corners
GAIN_CORNERS = ("tt", "ss_cold")
OFFSET_SAMPLES = 200
GAIN_SAMPLES = 30
OFFSET_SIGMA_LIMIT = 25.0
GAIN_LIMIT = 18.0
GAIN_WINDOW = (19.0, 21.5)


def sample_values(out, bench, figure, count, corner):
    """The figure of every sample folder, and the samples that gave none."""
    folders = sorted((out / "spec" / bench).glob(f"{corner}*sample*"))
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


def gain_row(corner, gains):
    mean, sigma, numbers = gains
    below = sum(value < GAIN_LIMIT for value in numbers)
    outside = sum(not GAIN_WINDOW[0] <= value <= GAIN_WINDOW[1] for value in numbers)
    verdict = f"{below} samples under {GAIN_LIMIT:g}, {outside} outside {GAIN_WINDOW[0]:g} to {GAIN_WINDOW[1]:g}"
    return (f"| Trimmed gain at {corner} (dB) | {len(numbers)} of {GAIN_SAMPLES} | {mean:.2f} | {sigma:.3f} | "
            f"{min(numbers):.2f} (highest {max(numbers):.2f}) | {verdict} |")


def choice_note(corner, codes, steps):
    spread = sorted({(int(codes[name]), int(steps[name])) for name in codes if name in steps})
    if not spread:
        return f"The trim bench printed no code and step at {corner}."
    if len(spread) == 1:
        return f"At {corner} the trim search chose code {spread[0][0]} and step {spread[0][1]} in every gain sample."
    chosen = ", ".join(f"code {code} step {step}" for code, step in spread)
    return f"At {corner} the trim search chose {chosen} over the gain samples."


def main():
    work = WORK / "mismatch"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "mismatch.toml")
    schematic = "--schematic" in sys.argv[1:]

    offset_out = work / "offset"
    offset_print, offset_seconds = run_signoff(config, ["offset"], offset_out, corners=[OFFSET_CORNER],
                                               samples=OFFSET_SAMPLES, quiet=True, schematic=schematic)
    gain_out = work / "trim"
    gain_print, gain_seconds = run_signoff(config, ["trim"], gain_out, corners=list(GAIN_CORNERS),
                                           samples=GAIN_SAMPLES, quiet=True, schematic=schematic)
    netlists = {netlist_of(offset_print), netlist_of(gain_print)}
    if len(netlists) != 1:
        raise RuntimeError(f"the two runs simulated different netlists: {', '.join(sorted(netlists))}")

    rows, notes, missing_any = [], [], False
    offsets, offset_missing = sample_values(offset_out, "offset", "offset_mv", OFFSET_SAMPLES, OFFSET_CORNER)
    offset_stats = summary(offsets)
    if offset_stats:
        mean, sigma, numbers = offset_stats
        worst = max(numbers, key=abs)
        verdict = "met" if sigma <= OFFSET_SIGMA_LIMIT else "missed"
        rows.append(f"| IF offset at {OFFSET_CORNER} (mV) | {len(numbers)} of {OFFSET_SAMPLES} | {mean:.2f} | "
                    f"{sigma:.2f} | {worst:.2f} | sigma at most {OFFSET_SIGMA_LIMIT:g}: {verdict} |")
        print(rows[-1])
    if offset_missing or not offset_stats:
        missing_any = True
        notes.append(f"The offset bench gave no figure for {len(offset_missing)} samples "
                     f"({', '.join(offset_missing[:5])}).")

    for corner in GAIN_CORNERS:
        gains, gain_missing = sample_values(gain_out, "trim", "gain_db", GAIN_SAMPLES, corner)
        codes, _ = sample_values(gain_out, "trim", "code", GAIN_SAMPLES, corner)
        steps, _ = sample_values(gain_out, "trim", "trim", GAIN_SAMPLES, corner)
        gain_stats = summary(gains)
        if gain_stats:
            rows.append(gain_row(corner, gain_stats))
            print(rows[-1])
        if gain_missing or not gain_stats:
            missing_any = True
            notes.append(f"The trim bench gave no figure at {corner} for {len(gain_missing)} samples "
                         f"({', '.join(gain_missing[:5])}).")
        notes.append(choice_note(corner, codes, steps))

    header = ["Figure", "Samples", "Mean", "Sigma", "Worst", "Limit"]
    text = generated_header("Mismatch", command_of("make mismatch"), netlists.pop(), commit)
    text += (
        f"\nThe offset bench ran {OFFSET_SAMPLES} mismatch samples at {OFFSET_CORNER}, and the trim bench "
        f"{GAIN_SAMPLES} at each of {' and '.join(GAIN_CORNERS)}, with signoff's fixed seeds (1 to "
        f"{OFFSET_SAMPLES} and 1 to {GAIN_SAMPLES}). Each gain sample is trimmed on its own: the trim bench "
        f"chooses its tank code and trim step at 27 C and 1.20 V on that sample's draw, then reads the gain "
        f"at the corner's own temperature and supply. Sigma is the sample standard deviation. The worst "
        f"offset is the sample of largest magnitude and the worst gain the lowest sample. The offset runs took "
        f"{minutes(offset_seconds)} and the gain runs {minutes(gain_seconds)}.\n\n")
    text += "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    if notes:
        text += "\n" + " ".join(notes) + "\n"
    finish("mismatch", text, state, "some samples gave no figure" if missing_any else None)


if __name__ == "__main__":
    main()
