import numpy as np
import pytest

from measure.wake import figures, power_downs, wake

LEVEL = 0.57


def record(taus=(0.2e-6, 0.2e-6), bumps=(0.0, 0.0), finals=(1.0, 1.0), outputs=2, points=60001):
    """Two power-downs of outputs at 100 uA. After release k each output rises as
    1 - exp(-t/tau) toward finals[k] of its level, or with a bump it jumps to finals[k] + bump
    and decays back with tau."""
    time = np.linspace(0, 20e-6, points)
    events = [(4e-6, 8e-6), (13e-6, 14e-6)]
    pd = np.zeros_like(time)
    for rise, release in events:
        pd[(time >= rise) & (time < release)] = 1.14

    level = 100e-6
    values = np.full_like(time, level)
    for (rise, release), tau, bump, final in zip(events, taus, bumps, finals):
        down = (time >= rise) & (time < release)
        values[down] = 5e-9
        after = time >= release
        t = time[after] - release
        shape = final + bump * np.exp(-t / tau) if bump else final * (1 - np.exp(-t / tau))
        values[after] = level * shape
    supply = np.where(pd > LEVEL, 20e-9, 80e-6)
    cell = np.where(pd > LEVEL, 0.5e-9, 0.2e-9)
    return time, pd, [values.copy() for _ in range(outputs)], supply, cell


def test_power_downs_pair_in_order():
    time, pd, *_ = record()
    events = power_downs(time, pd, LEVEL)
    assert len(events) == 2
    assert events[0][0] == pytest.approx(4e-6, abs=1e-9)
    assert events[0][1] == pytest.approx(8e-6, abs=1e-9)
    assert events[1][1] == pytest.approx(14e-6, abs=1e-9)


def test_first_order_wake():
    time, pd, outputs, supply, cell = record()
    result = figures(time, pd, outputs, supply, LEVEL, cell=cell)
    # 1 - exp(-t/tau) enters 1% after tau ln 100
    assert result["wake_us"] == pytest.approx(0.2 * np.log(100), rel=2e-3)
    assert result["overshoot_pct"] == 0.0
    assert result["wake_failures"] == 0
    assert result["releases"] == 2
    assert result["idd_pd_ua"] == pytest.approx(0.020, rel=1e-6)
    assert result["out_pd_ua"] == pytest.approx(0.005, rel=1e-6)
    assert result["cell_pd_na"] == pytest.approx(0.5, rel=1e-6)
    assert result["out_before_ua"] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_slower_release_sets_the_wake(taus):
    time, pd, outputs, supply, _ = record(taus=taus)
    result = figures(time, pd, outputs, supply, LEVEL)
    assert result["wake_us"] == pytest.approx(0.5 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("bumps", [(0.3, 0.1), (0.1, 0.3)])
def test_largest_overshoot_of_both_releases(bumps):
    time, pd, outputs, supply, _ = record(bumps=bumps)
    result = figures(time, pd, outputs, supply, LEVEL)
    assert result["overshoot_pct"] == pytest.approx(30.0, rel=1e-3)
    # 30% decays into 1% after tau ln 30
    assert result["wake_us"] == pytest.approx(0.2 * np.log(30), rel=2e-3)


def test_overshoot_and_wake_of_one_output_in_both_orders():
    time = np.linspace(0, 4e-6, 40001)
    quiet = np.full_like(time, 100.0)
    after = np.clip(time - 1e-6, 0, None)
    ringing = 100.0 * (1 + 0.2 * np.exp(-after / 0.3e-6)) * (time > 1e-6) + 100.0 * (time <= 1e-6)
    for outputs in ([quiet, ringing], [ringing, quiet]):
        settle, overshoot, settled = wake(time, outputs, 1e-6, 4e-6, [100.0, 100.0], 0.01)
        assert settle == pytest.approx(0.3e-6 * np.log(20), rel=2e-3)
        assert overshoot == pytest.approx(0.2, rel=1e-3)
        assert settled


def test_a_wake_that_ends_wrong_fails():
    time, pd, outputs, supply, _ = record(finals=(1.0, 0.9))
    result = figures(time, pd, outputs, supply, LEVEL)
    assert result["wake_failures"] == 1
    # the failed wake reports its whole window, 6 us from the release to the end
    assert result["wake_us"] == pytest.approx(6.0, rel=1e-3)


def test_a_core_that_never_comes_back_fails_both():
    time, pd, outputs, supply, _ = record(finals=(0.0, 0.0))
    result = figures(time, pd, outputs, supply, LEVEL)
    assert result["wake_failures"] == 2


def test_pd_that_never_rises_fails():
    time, pd, outputs, supply, _ = record()
    with pytest.raises(ValueError):
        figures(time, np.zeros_like(pd), outputs, supply, LEVEL)


def test_pd_high_at_the_end_fails():
    time, pd, outputs, supply, _ = record()
    pd[time > 19e-6] = 1.14
    with pytest.raises(ValueError):
        figures(time, pd, outputs, supply, LEVEL)


def test_garbled_traces_fail():
    time, pd, outputs, supply, _ = record()
    with pytest.raises(ValueError):
        figures(time, pd, [outputs[0][:-1]], supply, LEVEL)
    broken = outputs[0].copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        figures(time, pd, [broken], supply, LEVEL)
    with pytest.raises(ValueError):
        figures(time[::-1], pd, outputs, supply, LEVEL)
    with pytest.raises(ValueError):
        figures(time, pd, [], supply, LEVEL)
