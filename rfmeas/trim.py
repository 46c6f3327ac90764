"""Choice of the trim code with the highest gain."""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping

TIE_DB = 1e-3


def pick_code(gains: Mapping | Iterable) -> int:
    """Code with the highest gain; codes within TIE_DB of the best go to the lowest code."""
    pairs = list(gains.items()) if isinstance(gains, Mapping) else [tuple(pair) for pair in gains]
    if not pairs:
        raise ValueError("no trim codes to choose from")

    seen = set()
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"expected (code, gain_dB) pairs, got {pair!r}")
        code, gain = pair
        if code in seen:
            raise ValueError(f"trim code {code!r} appears twice")
        seen.add(code)
        if not math.isfinite(float(gain)):
            raise ValueError(f"trim code {code!r} has gain {gain}")

    best = max(float(gain) for _, gain in pairs)
    return min(code for code, gain in pairs if float(gain) >= best - TIE_DB)
