import numpy as np
import pytest

from measure.waveform import count_rising, crossings, first_rising, mean_between, read_wrdata


def square(period=250e-9, stop=2e-6, points=20001):
    time = np.linspace(0, stop, points)
    # rises at period/4 + k*period
    values = 1.2 * ((time - period / 4) % period < period / 2) * (time >= period / 4)
    return time, values


def test_counts_edges_in_a_window():
    time, clock = square()
    # rises at 62.5 ns, 312.5 ns, ... ; (300 ns, 1.3 us] holds 312.5, 562.5, 812.5, 1062.5
    assert count_rising(time, clock, 0.6, 300e-9, 1.3e-6) == 4


def test_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_first_rising_after_a_time():
    time, clock = square()
    assert first_rising(time, clock, 0.6, after=1e-6) == pytest.approx(1.0625e-6, abs=1e-9)
    with pytest.raises(ValueError):
        first_rising(time, clock * 0, 0.6)


def test_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert mean_between(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(ValueError):
        mean_between(time, time, 0.5, 1.5)


def test_reads_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    data = read_wrdata(path, ["v(b)"])
    assert data["v(b)"] == pytest.approx([2.0, 2.5])
    assert data["time"] == pytest.approx([0.0, 1e-9])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0.0 x\n", " time v(a)\n 0.0 1.0 2.0\n",
                                  " time v(a)\n 1.0 1.0\n 0.0 1.0\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)"])


def test_missing_column_or_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(b)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_reads_a_dc_sweep_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(rext)\n 0 0.9\n 1 0.8\n")
    data = read_wrdata(path, ["v(rext)"], scale="v-sweep")
    assert data["v-sweep"] == pytest.approx([0, 1])
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(rext)"])
