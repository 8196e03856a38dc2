import numpy as np
import pytest

from measure.search import checked_search, replay_search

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
    # code 1 is kept, and the check finds code 0 too high in both searches
    sweep[0], sweep[1] = 0.6, 0.8
    assert replay_search(sweep, 0.7, 0.0, RESET) == (RESET, True)


def test_top_codes_in_both_orders():
    sweep = np.full(64, 0.8)
    sweep[63] = 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (62, False)
    # The search drops code 62 and keeps 61, and the check then finds 63 still too low, in both
    # searches, so the die is flagged.
    sweep[63], sweep[62] = 0.8, 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (RESET, True)


def test_search_that_skips_the_target_is_flagged():
    # a non-monotonic sweep: the search drops code 32 and ends at 31, where code 33 reads too low
    sweep = pin_sweep(40)
    sweep[32] = 0.6
    assert replay_search(sweep, 0.7, 0.0, RESET) == (RESET, True)


def answers(target, flips=None):
    """Comparator answers for a target code, with some strobes forced (strobe: answer)."""
    flips = flips or {}
    return lambda strobe, code: flips.get(strobe, code <= target)


def test_undisturbed_search_strobes_six_bits_and_the_check():
    code, flag, strobed = checked_search(answers(45), RESET)
    assert (code, flag) == (45, False)
    assert strobed == [32, 48, 40, 44, 46, 45, 44, 47]


def test_guard_band_at_the_ends():
    assert checked_search(answers(0), RESET)[2][-2:] == [0, 2]
    assert checked_search(answers(1), RESET)[2][-2:] == [0, 3]
    assert checked_search(answers(62), RESET)[2][-2:] == [61, 63]
    assert checked_search(answers(62), RESET)[:2] == (62, False)


def test_unreachable_ends_flag_at_once():
    for target in (-1, 63):
        code, flag, strobed = checked_search(answers(target), RESET)
        assert (code, flag, len(strobed)) == (RESET, True, 8)


@pytest.mark.parametrize("strobe, answer", [(0, True), (4, True), (1, False), (6, False), (7, True)])
def test_disturbed_decision_searches_again(strobe, answer):
    code, flag, strobed = checked_search(answers(20, {strobe: answer}), RESET)
    assert (code, flag, len(strobed)) == (20, False, 16)


def test_disturbed_last_bit_stays_within_one_code():
    assert checked_search(answers(41, {5: False}), RESET) == (40, False, [32, 48, 40, 44, 42, 41, 39, 42])
    assert checked_search(answers(40, {5: True}), RESET)[:2] == (41, False)


def test_two_disturbed_searches_flag():
    code, flag, strobed = checked_search(answers(20, {0: True, 8: True}), RESET)
    assert (code, flag, len(strobed)) == (RESET, True, 16)
    assert checked_search(answers(20, {0: True, 8: True}), 17)[0] == 17


@pytest.mark.parametrize("bad", [np.zeros(63), np.zeros((8, 8)), np.r_[np.zeros(63), np.nan]])
def test_garbled_sweep_fails(bad):
    with pytest.raises(ValueError):
        replay_search(bad, 0.7, 0.0, RESET)


@pytest.mark.parametrize("vref, offset", [(np.nan, 0.0), (0.7, np.inf)])
def test_garbled_reference_fails(vref, offset):
    with pytest.raises(ValueError):
        replay_search(pin_sweep(20), vref, offset, RESET)


@pytest.mark.parametrize("reset_code", [-1, 64])
def test_reset_code_out_of_range_fails(reset_code):
    with pytest.raises(ValueError):
        checked_search(answers(20), reset_code)
