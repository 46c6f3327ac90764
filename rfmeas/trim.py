"""Choice of the tank code with the highest gain and of the trim step nearest the target gain."""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping

TIE_DB = 1e-3
TARGET_DB = 20.25
STEPS = range(8)
RESET_STEP = 4


def gain_pairs(gains: Mapping | Iterable, what: str) -> list[tuple]:
    pairs = list(gains.items()) if isinstance(gains, Mapping) else [tuple(pair) for pair in gains]
    if not pairs:
        raise ValueError(f"no trim {what}s to choose from")

    seen = set()
    checked = []
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"expected ({what}, gain_dB) pairs, got {pair!r}")
        key, gain = pair
        if key in seen:
            raise ValueError(f"trim {what} {key!r} appears twice")
        seen.add(key)
        if not math.isfinite(float(gain)):
            raise ValueError(f"trim {what} {key!r} has gain {gain}")
        checked.append((key, float(gain)))
    return checked


def pick_code(gains: Mapping | Iterable) -> int:
    """Code with the highest gain; codes within TIE_DB of the best go to the lowest code."""
    pairs = gain_pairs(gains, "code")
    best = max(gain for _, gain in pairs)
    return min(code for code, gain in pairs if gain >= best - TIE_DB)


# trim step

def step_gains(gains: Mapping | Iterable) -> dict[int, float]:
    """Measured gains by step, checked for range and for a monotonic trend over the steps."""
    checked = {}
    for step, gain in gain_pairs(gains, "step"):
        if isinstance(step, bool) or int(step) != step or int(step) not in STEPS:
            raise ValueError(f"trim step {step!r} lies outside {STEPS[0]} to {STEPS[-1]}")
        checked[int(step)] = gain

    ordered = [checked[step] for step in sorted(checked)]
    rises = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if not (all(rise >= -TIE_DB for rise in rises) or all(rise <= TIE_DB for rise in rises)):
        listing = ", ".join(f"{step}: {checked[step]:.3f}" for step in sorted(checked))
        raise ValueError(f"the gain is not monotonic over the measured trim steps ({listing} dB)")
    return checked


def nearest_step(gains: dict[int, float], target: float) -> int:
    distance = {step: abs(gain - target) for step, gain in gains.items()}
    best = min(distance.values())
    return min(step for step, each in distance.items() if each <= best + TIE_DB)


def neighbours(step: int) -> list[int]:
    return [each for each in (step - 1, step + 1) if each in STEPS]


def choose_trim(gains: Mapping | Iterable, target: float = TARGET_DB) -> int:
    """Measured step whose gain lies nearest the target, the lower step on a tie.

    Both neighbours of the chosen step must be measured (one at an end of the range), so the
    target is bracketed or the range is exhausted.
    """
    checked = step_gains(gains)
    step = nearest_step(checked, target)
    missing = [each for each in neighbours(step) if each not in checked]
    if missing:
        raise ValueError(f"trim step {step} is nearest {target:g} dB, but its neighbour "
                         f"{' and '.join(map(str, missing))} was not measured")
    return step


def next_trim_steps(gains: Mapping | Iterable, target: float = TARGET_DB,
                    start: int = RESET_STEP) -> list[int]:
    """Steps to measure next, none once the choice is settled.

    The search starts at the reset step and its neighbours, then jumps by the measured gain per step
    towards the target and takes the neighbours of the step it lands on.
    """
    pairs = list(gains.items()) if isinstance(gains, Mapping) else list(gains)
    if not pairs:
        return [step for step in (start - 1, start, start + 1) if step in STEPS]
    checked = step_gains(pairs)
    step = nearest_step(checked, target)
    missing = [each for each in neighbours(step) if each not in checked]
    if not missing:
        return []

    landing = step
    low, high = min(checked), max(checked)
    if high > low:
        per_step = (checked[high] - checked[low]) / (high - low)
        if abs(per_step) > TIE_DB:
            landing = step + round((target - checked[step]) / per_step)
            landing = min(max(landing, STEPS[0]), STEPS[-1])
    wanted = sorted({landing - 1, landing, landing + 1} & set(STEPS) - set(checked))
    return wanted or missing
