import numpy as np
import pytest

from measure.figures import change_pct, error_pct, spread_pct, trim_steps_pct, worst_current


def test_error_takes_the_worst_side_in_both_orders():
    assert error_pct([101e-6, 97e-6], 100e-6) == pytest.approx(3.0)
    assert error_pct([97e-6, 101e-6], 100e-6) == pytest.approx(3.0)
    assert error_pct([102e-6, 99.5e-6], 100e-6) == pytest.approx(2.0)


def test_error_is_in_percent_not_a_fraction():
    assert error_pct([50e-6], 100e-6) == pytest.approx(50.0)


def test_spread_against_the_mean():
    currents = [100e-6] * 7 + [108e-6]
    mean = 101e-6
    assert spread_pct(currents) == pytest.approx(7e-6 / mean * 100)
    assert spread_pct(currents[::-1]) == pytest.approx(7e-6 / mean * 100)


def test_change_over_a_sweep():
    assert change_pct([99e-6, 101e-6, 100e-6]) == pytest.approx(2.0)
    assert change_pct([101e-6, 99e-6]) == pytest.approx(2.0)


def test_steps_of_a_known_sweep():
    sweep = 100e-6 * 1.01 ** np.arange(64)
    steps = trim_steps_pct(sweep)
    assert steps.shape == (63,)
    assert np.allclose(steps, 1.0)


def test_falling_sweep_fails():
    with pytest.raises(ValueError, match="code 2"):
        trim_steps_pct([1.0, 2.0, 3.0, 2.5])


@pytest.mark.parametrize("bad", [[], [np.nan, 1.0], [[1.0, 2.0]]])
def test_garbled_currents_fail(bad):
    with pytest.raises(ValueError):
        error_pct(bad, 100e-6)
    with pytest.raises(ValueError):
        spread_pct(bad)


def test_target_must_be_positive():
    with pytest.raises(ValueError):
        error_pct([1.0], 0.0)


def test_worst_current_in_both_orders():
    assert worst_current([97.0, 101.0], 100.0) == 97.0
    assert worst_current([101.0, 97.0], 100.0) == 97.0
    assert worst_current([96.0, 105.0], 100.0) == 105.0
    assert worst_current([105.0, 96.0], 100.0) == 105.0


@pytest.mark.parametrize("bad, target", [([], 100.0), ([np.nan, 97.0], 100.0), ([97.0], 0.0)])
def test_worst_current_refuses_bad_input(bad, target):
    with pytest.raises(ValueError):
        worst_current(bad, target)
