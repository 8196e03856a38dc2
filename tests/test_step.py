import numpy as np
import pytest

from measure.step import largest, largest_change, settling_time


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
