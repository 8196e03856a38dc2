import numpy as np
import pytest

from measure.step import entry_time, largest, largest_change, settling_time


def dip(depth=-8.0, tau=0.1e-6, edge=1e-6, stop=4e-6, level=100.0, points=40001):
    """A level that drops by depth at edge and recovers with time constant tau."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - edge, 0, None)
    values = level + depth * np.exp(-after / tau) * (time > edge)
    return time, values


def test_dip_depth_and_settling():
    time, values = dip()
    assert largest_change(time, values, 1e-6, 3e-6) == pytest.approx(-8.0, rel=1e-3)
    # 8 uA decays into 0.1 uA (0.1% of 100 uA) after tau ln 80
    assert settling_time(time, values, 1e-6, 3e-6) == pytest.approx(0.1e-6 * np.log(80), rel=1e-3)


def test_sign_and_band_are_kept():
    time, values = dip(depth=+4.0, tau=0.2e-6)
    assert largest_change(time, values, 1e-6, 3.5e-6) == pytest.approx(4.0, rel=1e-3)
    assert settling_time(time, values, 1e-6, 3.5e-6, band=1e-2) == pytest.approx(0.2e-6 * np.log(4), rel=1e-3)


def test_settled_before_the_window():
    time, values = dip(depth=0.05)
    assert settling_time(time, values, 1e-6, 3e-6) == 0.0


def test_change_is_taken_from_the_value_at_the_edge():
    time = np.linspace(0, 4e-6, 4001)
    values = np.where(time < 1.2e-6, 100.0, 90.0)
    assert largest_change(time, values, 1e-6, 3e-6) == pytest.approx(-10.0)
    assert largest_change(time, values, 2e-6, 3e-6) == pytest.approx(0.0)


def test_largest_in_both_orders():
    assert largest([-8.8, 3.0]) == -8.8
    assert largest([3.0, -8.8]) == -8.8
    assert largest([2.0, 5.0]) == 5.0
    assert largest([5.0, 2.0]) == 5.0


def test_still_moving_at_the_end_fails():
    time, values = dip(tau=1e-6)
    with pytest.raises(ValueError):
        settling_time(time, values, 1e-6, 3e-6)


@pytest.mark.parametrize("edge, end", [(-1e-6, 2e-6), (1e-6, 5e-6), (2e-6, 1e-6)])
def test_window_outside_the_record_fails(edge, end):
    time, values = dip()
    with pytest.raises(ValueError):
        largest_change(time, values, edge, end)
    with pytest.raises(ValueError):
        settling_time(time, values, edge, end)


def test_garbled_input_fails():
    time, values = dip()
    with pytest.raises(ValueError):
        largest_change(time[::-1], values, 1e-6, 3e-6)
    with pytest.raises(ValueError):
        largest_change(time, values[:-1], 1e-6, 3e-6)
    broken = values.copy()
    broken[20000] = np.nan
    with pytest.raises(ValueError):
        settling_time(time, broken, 1e-6, 3e-6)
    with pytest.raises(ValueError):
        settling_time(time, np.zeros_like(values), 1e-6, 3e-6)
    with pytest.raises(ValueError):
        largest([])
    with pytest.raises(ValueError):
        largest([1.0, np.nan])


def rise(level=100.0, tau=1e-6, edge=1e-6, stop=12e-6, points=120001):
    """A lane that turns on at edge and approaches level with time constant tau."""
    time = np.linspace(0, stop, points)
    values = level * (1 - np.exp(-np.clip(time - edge, 0, None) / tau))
    return time, values


def test_entry_into_the_band_around_a_given_level():
    time, values = rise()
    # within 1% of 100 once exp(-t/tau) falls to 0.01
    assert entry_time(time, values, 1e-6, 11e-6, 100.0) == pytest.approx(1e-6 * np.log(100), rel=1e-3)
    assert entry_time(time, values, 1e-6, 11e-6, 100.0, band=0.1) == pytest.approx(1e-6 * np.log(10), rel=1e-3)


def test_entry_counts_an_overshoot_that_comes_back():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where(time < 2e-6, 0.0, np.where(time < 4e-6, 103.0, 100.5))
    assert entry_time(time, values, 1e-6, 9e-6, 100.0) == pytest.approx(3e-6, abs=2e-9)


def test_entry_at_another_level_fails():
    time, values = rise(level=95.0)
    with pytest.raises(ValueError):
        entry_time(time, values, 1e-6, 11e-6, 100.0)
    time, values = rise(tau=3e-6)
    with pytest.raises(ValueError):
        entry_time(time, values, 1e-6, 11e-6, 100.0)


def test_entry_with_a_garbled_input_fails():
    time, values = rise()
    with pytest.raises(ValueError):
        entry_time(time, values, 1e-6, 11e-6, 0.0)
    with pytest.raises(ValueError):
        entry_time(time, values[:-1], 1e-6, 11e-6, 100.0)
    with pytest.raises(ValueError):
        entry_time(time, values, 1e-6, 11e-6, 100.0, band=1.5)
    with pytest.raises(ValueError):
        entry_time(time, values, 1e-6, 13e-6, 100.0)
