import numpy as np
import pytest

from measure.search import replay_search


def pin_sweep(target_code, step=0.005, vref=0.7):
    # pin falls as the code (and the current) rises; crosses vref between target_code and +1
    codes = np.arange(64)
    return vref + (target_code + 0.5 - codes) * step


@pytest.mark.parametrize("target", [0, 1, 21, 40, 62, 63])
def test_keeps_last_code_above_trip(target):
    sweep = pin_sweep(target)
    assert replay_search(sweep, 0.7, 0.0) == target


def test_offset_moves_the_trip_down():
    sweep = pin_sweep(40, step=0.005)
    # trip 6 mV below vref: codes whose pin sits above 0.694 are kept
    assert replay_search(sweep, 0.7, -0.006) == 41
    assert replay_search(sweep, 0.7, +0.006) == 39


def test_weak_code_when_every_trial_trips():
    sweep = np.full(64, 0.5)
    assert replay_search(sweep, 0.7, 0.0) == 0
    sweep = np.full(64, 0.9)
    assert replay_search(sweep, 0.7, 0.0) == 63


def test_search_follows_its_trials_not_the_best_code():
    # a non-monotonic sweep: the search only sees the codes it tries
    sweep = pin_sweep(40)
    sweep[32] = 0.6
    assert replay_search(sweep, 0.7, 0.0) == 31


@pytest.mark.parametrize("bad", [np.zeros(63), np.zeros((8, 8)), np.r_[np.zeros(63), np.nan]])
def test_garbled_sweep_fails(bad):
    with pytest.raises(ValueError):
        replay_search(bad, 0.7, 0.0)
