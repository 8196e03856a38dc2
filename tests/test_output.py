import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("output", BENCHES / "output.py")
output = importlib.util.module_from_spec(spec)
spec.loader.exec_module(output)


def rising(code):
    return 60e-6 * 1.0125 ** code


def core(code):
    # five times 54.7 mV over an emitter resistor that falls 34 ohm a code from 4090 ohm
    return 5 * 54.7e-3 / (4090 - 34 * code)


def test_nearest_code_of_a_rising_current():
    calls = []

    def measure(code):
        calls.append(code)
        return rising(code)

    best = min(range(64), key=lambda code: abs(rising(code) - 100e-6))
    assert output.nearest_code(measure) == best
    assert len(calls) == len(set(calls))

    calls.clear()
    best = min(range(64), key=lambda code: abs(core(code) - 100e-6))
    assert output.nearest_code(lambda code: calls.append(code) or core(code)) == best
    assert calls[:2] == [0, 63] and len(calls) <= 4
    assert len(calls) == len(set(calls))


def test_nearest_code_picks_the_closer_neighbour():
    assert output.nearest_code(lambda code: 90e-6 + code * 1e-6, target=100.4e-6) == 10
    assert output.nearest_code(lambda code: 90e-6 + code * 1e-6, target=100.6e-6) == 11


def test_nearest_code_of_a_current_far_from_the_guess():
    # 1 / I far from linear in the code, so the search steps several codes from its guess
    def bent(code):
        return 60e-6 + 80e-6 * (code / 63) ** 3

    best = min(range(64), key=lambda code: abs(bent(code) - 100e-6))
    assert output.nearest_code(bent) == best


def test_nearest_code_refuses_a_falling_current():
    with pytest.raises(ValueError):
        output.nearest_code(lambda code: 200e-6 - code * 1e-6)


def test_nearest_code_at_both_ends():
    assert output.nearest_code(lambda code: 200e-6 + code * 1e-6) == 0
    assert output.nearest_code(lambda code: 10e-6 + code * 1e-6) == 63


def test_change_over_nominal_and_sweeps():
    assert output.change_pct(100e-6, [[99.5e-6, 100.2e-6], [100.5e-6]]) == pytest.approx(1.0)
    assert output.change_pct(100e-6, [[100.5e-6], [99.5e-6, 100.2e-6]]) == pytest.approx(1.0)
    assert output.change_pct(100e-6, [[100.3e-6, 100.6e-6]]) == pytest.approx(0.6)
    assert output.change_pct(50e-6, [[51e-6]]) == pytest.approx(2.0)


def test_change_refuses_bad_input():
    with pytest.raises(ValueError):
        output.change_pct(0, [[1e-6]])
    with pytest.raises(ValueError):
        output.change_pct(100e-6, [[]])
    with pytest.raises(ValueError):
        output.change_pct(100e-6, [])
    with pytest.raises(ValueError):
        output.change_pct(100e-6, [[float("nan")]])
