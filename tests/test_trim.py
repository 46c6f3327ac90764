import math

import pytest

from rfmeas.trim import TARGET_DB, choose_trim, next_trim_steps, pick_code

GAINS = {0: 17.2, 1: 18.4, 2: 19.6, 3: 20.1, 4: 19.3, 5: 18.0, 6: 16.5, 7: 14.9}


# tank code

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


# trim step

def orders(gains):
    pairs = sorted(gains.items())
    return [dict(pairs), dict(reversed(pairs)), pairs, list(reversed(pairs))]


@pytest.mark.parametrize("gains, chosen", [
    # 0.45 dB a step, the target 0.15 dB above step 4 and 0.30 dB below step 5
    ({3: 19.65, 4: 20.10, 5: 20.55}, 4),
    ({3: 20.55, 4: 20.10, 5: 19.65}, 4),
    ({2: 19.20, 3: 19.65, 4: 20.10, 5: 20.55, 6: 21.00}, 4),
    # target 0.2 dB over step 5, 0.25 dB under step 6
    ({4: 19.60, 5: 20.05, 6: 20.50}, 5),
    ({2: 20.40, 3: 20.85, 1: 19.95, 0: 19.50}, 2),
])
def test_nearest_step_in_either_order(gains, chosen):
    for each in orders(gains):
        assert choose_trim(each) == chosen


def test_target_is_an_argument():
    gains = {3: 19.65, 4: 20.10, 5: 20.55, 6: 21.00}
    assert choose_trim(gains) == 4
    assert choose_trim(gains, target=20.5) == 5
    assert TARGET_DB == 20.25


@pytest.mark.parametrize("gains, chosen", [
    ({0: 20.40, 1: 20.85}, 0),
    ({6: 19.80, 7: 20.10}, 7),
    ({0: 21.00, 1: 21.40, 2: 21.80}, 0),
])
def test_end_step_needs_one_neighbour(gains, chosen):
    for each in orders(gains):
        assert choose_trim(each) == chosen


def test_tie_goes_to_lower_step():
    # steps 3 and 4 lie 0.25 dB either side of the target
    tied = {2: 19.5, 3: 20.0, 4: 20.5, 5: 21.0}
    for each in orders(tied):
        assert choose_trim(each) == 3
    assert choose_trim({**tied, 4: 20.4995}) == 3
    assert choose_trim({**tied, 4: 20.4985}) == 4
    falling = {2: 21.0, 3: 20.5, 4: 20.0, 5: 19.5}
    for each in orders(falling):
        assert choose_trim(each) == 3


@pytest.mark.parametrize("gains", [
    {4: 20.3},
    {3: 19.9, 4: 20.3},
    {4: 20.3, 5: 20.7},
    {0: 20.3},
    {2: 19.5, 4: 20.3, 5: 20.7},
    {3: 19.0, 4: 19.4, 5: 19.8},
])
def test_missing_neighbour_fails(gains):
    for each in orders(gains):
        with pytest.raises(ValueError, match="neighbour"):
            choose_trim(each)


@pytest.mark.parametrize("gains", [
    {3: 20.0, 4: 20.5, 5: 20.2},
    {3: 20.5, 4: 20.0, 5: 20.2},
    {0: 19.0, 3: 20.4, 4: 20.2, 5: 20.6},
])
def test_non_monotonic_sweep_fails(gains):
    for each in orders(gains):
        with pytest.raises(ValueError, match="not monotonic"):
            choose_trim(each)


@pytest.mark.parametrize("gains, message", [
    ({}, "no trim steps"),
    ([], "no trim steps"),
    ({3: 19.8, 4: math.nan, 5: 20.6}, "has gain nan"),
    ({3: 19.8, 4: math.inf, 5: 20.6}, "has gain inf"),
    ([(3, 19.8), (4, 20.2), (5, 20.6), (4, 20.2)], "appears twice"),
    ({6: 19.8, 7: 20.2, 8: 20.6}, "outside 0 to 7"),
    ({-1: 19.8, 0: 20.2, 1: 20.6}, "outside 0 to 7"),
    ({3: 19.8, 3.5: 20.0, 4: 20.2}, "outside 0 to 7"),
])
def test_bad_sweep_fails(gains, message):
    with pytest.raises(ValueError, match=message):
        choose_trim(gains)


# search

def test_search_starts_at_the_reset_step():
    assert next_trim_steps({}) == [3, 4, 5]
    assert next_trim_steps([]) == [3, 4, 5]


def test_search_jumps_by_the_measured_step():
    # 0.4 dB a step with step 4 at 22.09 dB: the target lies 4.6 steps down
    found = {3: 21.69, 4: 22.09, 5: 22.49}
    assert next_trim_steps(found) == [0, 1]
    found.update({0: 20.49, 1: 20.89})
    assert next_trim_steps(found) == []
    assert choose_trim(found) == 0


def test_search_fails_on_a_non_monotonic_sweep():
    with pytest.raises(ValueError, match="not monotonic"):
        next_trim_steps({3: 20.0, 4: 20.6, 5: 20.3})


def linear_trim(step, offset, per_step):
    return 20.25 + offset + per_step * (step - 4)


@pytest.mark.parametrize("per_step", [0.45, 0.3, 0.6, -0.45])
@pytest.mark.parametrize("offset", [-2.4, -1.5, -0.6, -0.2, 0.0, 0.1, 0.35, 0.9, 1.4, 2.6])
def test_search_finds_the_step_of_a_full_sweep(offset, per_step):
    found = {}
    batches = 0
    while True:
        steps = next_trim_steps(found)
        if not steps:
            break
        assert len(steps) <= 3
        assert not set(steps) & set(found)
        found.update((step, linear_trim(step, offset, per_step)) for step in steps)
        batches += 1
    full = {step: linear_trim(step, offset, per_step) for step in range(8)}
    assert choose_trim(found) == choose_trim(full)
    assert batches <= 3
    assert len(found) <= 6
