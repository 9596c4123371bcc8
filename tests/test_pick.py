import numpy as np
import pytest

from pick import falling_steps, largest_change_pct, least_fall_rate, nearest


# best code

@pytest.mark.parametrize("values, index", [
    ([2.30, 2.10, 1.98, 1.90], 2),
    ([1.90, 1.98, 2.10, 2.30], 1),
    ([2.05, 1.96], 1),
    ([1.96, 2.05], 0),
])
def test_nearest(values, index):
    assert nearest(values, 2.0) == index


def test_nearest_tie_takes_lower_index():
    assert nearest([2.5, 1.5, 2.5], 2.0) == 0


# largest shift

@pytest.mark.parametrize("values, change", [
    ([2.01, 1.97], 1.5),
    ([1.97, 2.01], 1.5),
    ([2.03, 1.99], 1.5),
    ([1.99, 2.03], 1.5),
])
def test_largest_change(values, change):
    assert largest_change_pct(2.0, values) == pytest.approx(change, rel=1e-9)


def test_largest_change_of_negative_reference():
    assert largest_change_pct(-2.0, [-2.02]) == pytest.approx(1.0, rel=1e-9)


# code steps

@pytest.mark.parametrize("values, largest, flat", [
    ([3.0, 2.9, 2.7, 2.6], 0.2, 0),
    ([3.0, 2.8, 2.7, 2.6], 0.2, 0),
    ([3.0, 2.9, 2.9, 2.6], 0.3, 1),
    ([3.0, 3.1, 2.9, 2.8], 0.2, 1),
])
def test_falling_steps(values, largest, flat):
    fall, count = falling_steps(values)
    assert fall == pytest.approx(largest, rel=1e-9)
    assert count == flat


# least ramp slope

@pytest.mark.parametrize("slopes, least", [
    ([3.0, 3.0, 1.0, 1.0, 1.0, 1.0], 1.0),
    ([1.0, 1.0, 1.0, 3.0, 3.0, 3.0], 1.0),
])
def test_least_fall_rate(slopes, least):
    # piecewise-linear fall; np.gradient averages the two slopes at the knee
    time = np.arange(7.0)
    wave = 10.0 - np.concatenate([[0.0], np.cumsum(slopes)])
    assert least_fall_rate(time, wave) == pytest.approx(least, rel=1e-9)


# missing or garbled input

@pytest.mark.parametrize("call, message", [
    (lambda: nearest([], 2.0), "at least 1"),
    (lambda: nearest(None, 2.0), "missing"),
    (lambda: nearest(["2.0", "two"], 2.0), "not a number"),
    (lambda: nearest([2.0, np.nan], 2.0), "not finite"),
    (lambda: nearest([[2.0], [1.0]], 2.0), "one list"),
    (lambda: nearest([2.0], np.inf), "target"),
    (lambda: largest_change_pct(2.0, []), "at least 1"),
    (lambda: largest_change_pct(0.0, [1.0]), "nonzero"),
    (lambda: largest_change_pct(np.nan, [1.0]), "finite"),
    (lambda: falling_steps([1.0]), "at least 2"),
    (lambda: falling_steps([1.0, np.inf]), "not finite"),
    (lambda: least_fall_rate([0, 1, 2, 3], [4, 3, 2, 1]), "at least 5"),
    (lambda: least_fall_rate(range(5), range(6, 0, -1)), "5 samples and the wave 6"),
    (lambda: least_fall_rate([0, 1, 1, 2, 3], [5, 4, 3, 2, 1]), "strictly increasing"),
    (lambda: least_fall_rate(range(5), [5, 4, 4, 4, 3]), "does not fall"),
])
def test_bad_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()
