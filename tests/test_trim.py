import math

import pytest

from rfmeas.trim import pick_code

GAINS = {0: 17.2, 1: 18.4, 2: 19.6, 3: 20.1, 4: 19.3, 5: 18.0, 6: 16.5, 7: 14.9}


def test_ascending_and_descending_order():
    ascending = sorted(GAINS.items())
    assert pick_code(ascending) == 3
    assert pick_code(reversed(ascending)) == 3
    assert pick_code(dict(reversed(ascending))) == 3


def test_peak_at_either_end():
    assert pick_code([(code, -gain) for code, gain in GAINS.items()]) == 7
    assert pick_code({5: 1.0, 9: 0.5, 2: 3.0}) == 2


def test_tie_goes_to_lower_code():
    tied = {4: 20.0, 6: 20.0005, 5: 19.0}
    assert pick_code(tied) == 4
    assert pick_code(reversed(list(tied.items()))) == 4
    assert pick_code({4: 20.0, 6: 20.002}) == 6


@pytest.mark.parametrize(
    "gains, message",
    [
        ({}, "no trim codes"),
        ([], "no trim codes"),
        ([(1, 3.0), (2, math.nan)], "gain nan"),
        ([(1, 3.0), (2, 4.0), (1, 5.0)], "appears twice"),
    ],
)
def test_bad_input_raises(gains, message):
    with pytest.raises(ValueError, match=message):
        pick_code(gains)
