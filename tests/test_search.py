import numpy as np
import pytest

from measure.search import finish, replay_search

RESET = 42


def pin_sweep(target_code, step=0.005, vref=0.7):
    # pin falls as the code (and the current) rises; crosses vref between target_code and +1
    codes = np.arange(64)
    return vref + (target_code + 0.5 - codes) * step


@pytest.mark.parametrize("target", [0, 1, 21, 40, 62])
def test_keeps_last_code_above_trip(target):
    sweep = pin_sweep(target)
    assert replay_search(sweep, 0.7, 0.0, RESET) == (target, False)


def test_offset_moves_the_trip_down():
    sweep = pin_sweep(40, step=0.005)
    # trip 6 mV below vref: codes whose pin sits above 0.694 are kept
    assert replay_search(sweep, 0.7, -0.006, RESET) == (41, False)
    assert replay_search(sweep, 0.7, +0.006, RESET) == (39, False)


@pytest.mark.parametrize("target", [-1, 63])
def test_flags_beyond_either_end(target):
    sweep = pin_sweep(target)
    assert replay_search(sweep, 0.7, 0.0, RESET) == (RESET, True)
    assert replay_search(sweep, 0.7, 0.0, 17) == (17, True)


def test_offset_carries_a_trip_beyond_the_ends():
    assert replay_search(pin_sweep(0), 0.7, +0.003, RESET) == (RESET, True)
    assert replay_search(pin_sweep(62), 0.7, -0.003, RESET) == (RESET, True)


def test_open_and_shorted_pin_flag():
    # open: the replica pulls the pin to ground; shorted: the pin sits at its 1.2 V reference
    assert replay_search(np.full(64, 0.01), 0.7, 0.0, RESET) == (RESET, True)
    assert replay_search(np.full(64, 1.2), 0.7, 0.0, RESET) == (RESET, True)


def test_bottom_codes_in_both_orders():
    # code 0 above the trip and code 1 below it, then the other way round
    sweep = np.full(64, 0.6)
    sweep[0] = 0.8
    assert replay_search(sweep, 0.7, 0.0, RESET) == (0, False)
    sweep[0], sweep[1] = 0.6, 0.8
    assert replay_search(sweep, 0.7, 0.0, RESET) == (1, False)


def test_top_codes_in_both_orders():
    sweep = np.full(64, 0.8)
    sweep[63] = 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (62, False)
    # the search drops code 62 and so never tries 63
    sweep[63], sweep[62] = 0.8, 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (61, False)


def test_search_follows_its_trials_not_the_best_code():
    # a non-monotonic sweep: the search only sees the codes it tries
    sweep = pin_sweep(40)
    sweep[32] = 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (31, False)


def test_finish_on_the_kept_code():
    assert finish(0, True, RESET) == (0, False)
    assert finish(0, False, RESET) == (RESET, True)
    assert finish(63, True, RESET) == (RESET, True)
    assert finish(63, False, RESET) == (RESET, True)
    assert finish(1, False, RESET) == (1, False)
    assert finish(62, False, 5) == (62, False)


@pytest.mark.parametrize("bad", [np.zeros(63), np.zeros((8, 8)), np.r_[np.zeros(63), np.nan]])
def test_garbled_sweep_fails(bad):
    with pytest.raises(ValueError):
        replay_search(bad, 0.7, 0.0, RESET)


@pytest.mark.parametrize("vref, offset", [(np.nan, 0.0), (0.7, np.inf)])
def test_garbled_reference_fails(vref, offset):
    with pytest.raises(ValueError):
        replay_search(pin_sweep(20), vref, offset, RESET)


@pytest.mark.parametrize("kept, reset_code", [(-1, RESET), (64, RESET), (10, 64)])
def test_codes_out_of_range_fail(kept, reset_code):
    with pytest.raises(ValueError):
        finish(kept, True, reset_code)
