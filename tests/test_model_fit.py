import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit as fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PARAMS = {"gain": 1.01, "gain_slope": -500.0, "gain_tc": 1e-4, "eta": 1.05, "v_os": -2e-3, "r_pair": 14.0, "skew": -4e-3,
          "skew_tc": 7e-5, "skew_current": -8e-3, "r_max": 4100.0, "r_u": 33.9, "r_0": 0.5, "tc1": 5e-5, "tc2": 3e-7,
          "a_v": 0.06, "lambda": 0.008, "v_knee": 0.14, "knee_order": 1.2}
IDEAL = {"eta": 1.0, "v_os": 0.0, "r_pair": 0.0, "skew": 0.0, "skew_tc": 0.0, "skew_current": 0.0, "r_0": 0.0}
CODES = np.arange(64)


def grid(temps=(0.0, 27.0, 85.0)):
    return np.concatenate([CODES for _ in temps]), np.concatenate([np.full(64, temp) for temp in temps])


def test_pair_voltage_at_room_temperature():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert fit.delta_v(27.0, 1.0, 0.0) == pytest.approx(53.78e-3, rel=1e-3)
    assert fit.delta_v(85.0, 1.0, 0.0) / fit.delta_v(0.0, 1.0, 0.0) == pytest.approx(358.15 / 273.15)


def test_output_at_the_reset_code_is_near_the_target():
    params = dict(PARAMS, gain=1.0, gain_slope=0.0, gain_tc=0.0, a_v=0.0, **IDEAL)
    resistor = 4100.0 - 42 * 33.9
    assert fit.output_current(params, 42, 27.0, 1.2) == pytest.approx(5 * 53.78e-3 / resistor, rel=1e-3)
    assert fit.output_current(params, 63, 27.0, 1.2) > fit.output_current(params, 0, 27.0, 1.2)
    rising = dict(params, a_v=0.06)
    assert fit.output_current(rising, 42, 27.0, 1.32) > fit.output_current(rising, 42, 27.0, 1.2)
    with pytest.raises(ValueError, match="tc2"):
        fit.output_current({key: value for key, value in PARAMS.items() if key != "tc2"}, 42, 27.0, 1.2)


def test_knee_is_flat_above_and_linear_below():
    assert fit.knee(1.0, 100e-6, 0.14, 1.2) == pytest.approx(1.0, abs=1e-6)
    assert fit.knee(1e-3, 100e-6, 0.14, 1.2) == pytest.approx(1e-3 / 0.14, rel=1e-3)
    assert fit.knee(-1e-3, 100e-6, 0.14, 1.2) == pytest.approx(-1e-3 / 0.14)
    # a larger current needs more headroom
    assert fit.knee(0.3, 200e-6, 0.14, 1.2) < fit.knee(0.3, 100e-6, 0.14, 1.2)


def test_switch_residue_takes_off_less_than_a_unit_per_step():
    # bit 0 set: the unit in parallel with its switch
    assert fit.emitter_resistor(1, 27.0, 4170.0, 34.5, 0.5, 0.0, 0.0) == pytest.approx(
        4170.0 - 34.5 + 34.5 * 0.5 / 35.0)
    assert fit.emitter_resistor(63, 27.0, 4170.0, 34.5, 0.0, 0.0, 0.0) == pytest.approx(4170.0 - 63 * 34.5)
    hot = fit.emitter_resistor(42, 85.0, 4170.0, 34.5, 0.5, 5e-5, 3e-7)
    room = fit.emitter_resistor(42, 27.0, 4170.0, 34.5, 0.5, 5e-5, 3e-7)
    assert hot / room == pytest.approx(1 + 58 * 5e-5 + 58**2 * 3e-7)


def test_resistor_fit_recovers_the_drawn_string():
    code, temp = grid()
    r_e = fit.emitter_resistor(code, temp, 4170.0, 4170.0 / 121, 0.48, 4.7e-5, 3.6e-7)
    result = fit.fit_resistor(code, temp, r_e)
    assert result["r_max"] == pytest.approx(4170.0, rel=1e-6)
    assert result["r_u"] == pytest.approx(4170.0 / 121, rel=1e-6)
    assert result["r_0"] == pytest.approx(0.48, abs=1e-3)
    assert result["tc1"] == pytest.approx(4.7e-5, rel=1e-4)
    assert result["tc2"] == pytest.approx(3.6e-7, rel=1e-3)
    # twice the residue is told apart
    doubled = fit.fit_resistor(code, temp, fit.emitter_resistor(code, temp, 4170.0, 4170.0 / 121, 0.96, 4.7e-5,
                                                                3.6e-7))
    assert doubled["r_0"] == pytest.approx(0.96, abs=1e-3)


def test_resistor_fit_rejects_a_step_larger_than_a_unit():
    code, temp = grid()
    r_e = fit.emitter_resistor(code, temp, 4170.0, 4170.0 / 121 + 0.5, 0.0, 4.7e-5, 3.6e-7)
    with pytest.raises(ValueError, match="negative"):
        fit.fit_resistor(code, temp, r_e)


def test_resistor_fit_needs_three_temperatures_and_finite_values():
    code, temp = grid((0.0, 85.0))
    with pytest.raises(ValueError, match="three temperatures"):
        fit.fit_resistor(code, temp, np.full(code.size, 3000.0))
    code, temp = grid()
    values = np.full(code.size, 3000.0)
    values[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit.fit_resistor(code, temp, values)
    with pytest.raises(ValueError, match="shape"):
        fit.fit_resistor(code, temp, np.full(code.size - 1, 3000.0))


def test_branch_currents_of_equal_loads():
    # loads with I = I0 exp(20 VSG), the OTA's offset puts c1 1 mV below c2
    vdd, slope = 1.2, 20.0
    c2 = np.linspace(0.66, 0.57, 64)
    c1 = c2 - 1e-3
    first, second = 1e-6 * np.exp(slope * (vdd - c1)), 1e-6 * np.exp(slope * (vdd - c2))
    found_first, found_second = fit.branch_currents(first + second, c1, c2)
    assert found_first == pytest.approx(first, rel=1e-4)
    assert found_second == pytest.approx(second, rel=1e-4)
    assert np.all(found_first > found_second)
    # c1 above c2 gives Q1's branch the smaller current
    found_first, found_second = fit.branch_currents(first + second, c2, c1)
    assert np.all(found_first < found_second)


def test_branch_currents_reject_a_flat_or_short_sweep():
    with pytest.raises(ValueError, match="four points"):
        fit.branch_currents([1e-5, 2e-5], [0.6, 0.5], [0.6, 0.5])
    with pytest.raises(ValueError, match="does not move"):
        fit.branch_currents(np.full(8, 4e-5), np.full(8, 0.6), np.full(8, 0.6))
    with pytest.raises(ValueError, match="positive"):
        fit.branch_currents(-np.linspace(1, 2, 8) * 1e-5, np.linspace(0.6, 0.5, 8), np.linspace(0.6, 0.5, 8))


def test_equal_currents_of_a_pair_sweep():
    # Q2's current falls by e with every thermal voltage on its emitter
    e2 = np.arange(0.050, 0.060, 2.5e-4)
    first = np.full(e2.size, 20e-6)
    second = 20e-6 * np.exp(-(e2 - 0.0554) / fit.thermal_voltage(27.0))
    voltage, current = fit.equal_currents(e2, first, second)
    assert voltage == pytest.approx(0.0554, abs=1e-7)
    assert current == pytest.approx(20e-6)
    # in either sweep direction
    assert fit.equal_currents(e2[::-1], first, second[::-1])[0] == pytest.approx(0.0554, abs=1e-7)


def test_equal_currents_reject_a_sweep_that_misses_the_crossing():
    e2 = np.arange(0.050, 0.060, 2.5e-4)
    first = np.full(e2.size, 20e-6)
    with pytest.raises(ValueError, match="does not cross"):
        fit.equal_currents(e2, first, 20e-6 * np.exp(-(e2 - 0.070) / 0.0259))
    with pytest.raises(ValueError, match="does not fall"):
        fit.equal_currents(e2, first, 20e-6 * np.exp((e2 - 0.0554) / 0.0259))
    with pytest.raises(ValueError, match="finite"):
        fit.equal_currents(e2, first, np.full(e2.size, np.nan))


def test_pair_fit_recovers_slope_offset_and_series_resistance():
    temp = np.repeat([0.0, 27.0, 85.0], 6)
    current = np.tile(np.linspace(10e-6, 35e-6, 6), 3)
    voltage = fit.delta_v(temp, 1.08, -2.8e-3) + 13.8 * (current - 20e-6)
    result = fit.fit_pair(temp, current, voltage)
    assert result["eta"] == pytest.approx(1.08, rel=1e-6)
    assert result["v_os"] == pytest.approx(-2.8e-3, abs=1e-8)
    assert result["r_pair"] == pytest.approx(13.8, rel=1e-6)
    # a pair voltage that falls with the current has no series resistance behind it
    with pytest.raises(ValueError, match="falls with the current"):
        fit.fit_pair(temp, current, fit.delta_v(temp, 1.08, -2.8e-3) - 13.8 * (current - 20e-6))
    with pytest.raises(ValueError, match="two temperatures"):
        fit.fit_pair(np.full(6, 27.0), current[:6], voltage[:6])
    with pytest.raises(ValueError, match="positive"):
        fit.fit_pair(temp, current, -voltage)


def test_skew_fit_recovers_the_branch_ratio():
    temp = np.repeat([0.0, 27.0, 85.0], 64)
    second = np.tile(np.linspace(12e-6, 30e-6, 64), 3)
    first = second * np.exp(fit.branch_skew(temp, second, -4e-3, 7e-5, -8e-3))
    result = fit.fit_skew(temp, second, first, second)
    assert result["skew"] == pytest.approx(-4e-3, rel=1e-6)
    assert result["skew_tc"] == pytest.approx(7e-5, rel=1e-6)
    assert result["skew_current"] == pytest.approx(-8e-3, rel=1e-6)
    # Q1 above Q2 is a positive skew
    assert fit.fit_skew(temp, second, second, first)["skew"] == pytest.approx(4e-3, rel=1e-6)
    with pytest.raises(ValueError, match="shape"):
        fit.fit_skew(temp, second, first[:-1], second)


def test_branch_current_of_the_loop():
    # a negative skew lowers Q1's current, through the ratio and through the pair voltage
    params = dict(PARAMS, **IDEAL)
    r_e = 4100.0 - 42 * 33.9
    plain = fit.delta_v(27.0, 1.0, 0.0) / r_e
    assert fit.branch_current(params, 42, 27.0) == pytest.approx(plain, rel=1e-12)
    series = fit.branch_current(dict(params, r_pair=14.0), 42, 27.0)
    assert series == pytest.approx((fit.delta_v(27.0, 1.0, 0.0) - 14.0 * 20e-6) / (r_e - 14.0), rel=1e-12)
    skewed = fit.branch_current(dict(params, skew=-0.01), 42, 27.0)
    expected = np.exp(-0.01) * (fit.delta_v(27.0, 1.0, 0.0) + fit.thermal_voltage(27.0) * -0.01) / r_e
    assert skewed == pytest.approx(expected, rel=1e-12)
    assert skewed < plain


def test_gain_fit():
    branch = np.tile(np.linspace(12e-6, 33e-6, 40), 3)
    temp = np.repeat([0.0, 27.0, 85.0], 40)
    sink = 5 * 1.012 * (1 - 560.0 * (branch - 20e-6) + 1.1e-4 * (temp - 27.0)) * branch
    result = fit.fit_gain(sink, branch, temp)
    assert result["gain"] == pytest.approx(1.012, rel=1e-9)
    assert result["gain_slope"] == pytest.approx(-560.0, rel=1e-6)
    assert result["gain_tc"] == pytest.approx(1.1e-4, rel=1e-6)
    # a gain that falls with temperature
    assert fit.fit_gain(sink[::-1], branch[::-1], temp)["gain_tc"] < 0
    with pytest.raises(ValueError, match="positive"):
        fit.fit_gain(-sink, branch, temp)
    with pytest.raises(ValueError, match="two temperatures"):
        fit.fit_gain(sink, branch, np.full(temp.size, 27.0))


def test_supply_fit_from_either_end():
    supply = np.array([1.14, 1.2, 1.32])
    current = 100e-6 * (1 + 0.06 * (supply - 1.2))
    assert fit.fit_supply(supply, current, 1.14) == pytest.approx(0.06, rel=1e-6)
    assert fit.fit_supply(supply[::-1], current[::-1], 1.32) == pytest.approx(0.06, rel=1e-6)
    # falling with the supply is a negative term
    assert fit.fit_supply(supply, current[::-1], 1.2) < 0
    with pytest.raises(ValueError, match="no point"):
        fit.fit_supply(supply, current, 1.26)


def test_node_fit_recovers_conductance_and_knee():
    node = np.arange(0.25, 1.2001, 0.01)
    sweeps = []
    for level in (90e-6, 180e-6):
        current = level * (1 + 0.008 * (node - 0.7)) * fit.knee(node, level, 0.14, 1.2)
        sweeps.append((node, current))
    result = fit.fit_node(sweeps)
    assert result["lambda"] == pytest.approx(0.008, rel=1e-3)
    assert result["v_knee"] == pytest.approx(0.14, rel=1e-3)
    assert result["knee_order"] == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(ValueError, match="two currents"):
        fit.fit_node(sweeps[:1])
    with pytest.raises(ValueError, match="below 0.5 V"):
        fit.fit_node([(node[node > 0.6], current[node > 0.6]), sweeps[0]])


def test_worst_difference_in_both_orders():
    reference = np.array([100e-6, 100e-6, 100e-6])
    assert fit.worst_difference_pct([101e-6, 98e-6, 100e-6], reference) == pytest.approx(2.0)
    assert fit.worst_difference_pct([98e-6, 101e-6, 100e-6], reference) == pytest.approx(2.0)
    assert fit.worst_difference_pct([100e-6, 100e-6, 103e-6], reference) == pytest.approx(3.0)
    # relative to the transistors, not to the model
    assert fit.worst_difference_pct([200e-6], [100e-6]) == pytest.approx(100.0)


def test_worst_difference_rejects_bad_input():
    with pytest.raises(ValueError, match="shape"):
        fit.worst_difference_pct([1e-4, 1e-4], [1e-4])
    with pytest.raises(ValueError, match="positive"):
        fit.worst_difference_pct([1e-4], [0.0])
    with pytest.raises(ValueError, match="finite"):
        fit.worst_difference_pct([np.nan], [1e-4])
    with pytest.raises(ValueError, match="empty"):
        fit.worst_difference_pct([], [])


def test_model_line_names_every_parameter():
    line = fit.model_line(PARAMS)
    assert line.startswith(".model umabias_model umabias_va scale=1 ")
    for name in fit.NAMES:
        assert f" {name}=" in line
    with pytest.raises(ValueError, match="gain_slope"):
        fit.model_line({key: value for key, value in PARAMS.items() if key != "gain_slope"})


def test_sweep_rows_back_in_code_order():
    rows = {step: [float(bench.gray(step)), 2.0 * bench.gray(step)] for step in range(64)}
    data = bench.by_code("test", rows)
    assert data[:, 0] == pytest.approx(np.arange(64))
    assert data[17, 1] == pytest.approx(34.0)
    del rows[40]
    with pytest.raises(SystemExit, match="63 of 64"):
        bench.by_code("test", rows)


DECK = """model point
vdd vdd 0 {supply}
{trims}
ven rep_en 0 {replica}
vpd pd 0 {pd}
{lanes}
vrext rext 0 0.7
{outputs}
n1 vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 rep_en pd en0 en1 en2 en3 en4 en5 en6 en7 rext out0 out1 out2 out3 out4
+ out5 out6 out7 umabias_model
{model}
.control
pre_osdi {osdi}
set numdgt=10
option temp={temp}
op
print {prints}
.endc
.end
"""


def model_point(folder, code, temp, supply, nodes, lanes=(1,) * 8, replica=1, pd=0):
    """Currents of the compiled model into each output and the pin at one operating point."""
    osdi = folder / "umabias.osdi"
    if not osdi.is_file():
        result = subprocess.run(["openvaf", str(ROOT / "model" / "umabias.va"), "-o", str(osdi)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    trims = "\n".join(f"vt{bit} trim{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(6))
    enables = "\n".join(f"ve{index} en{index} 0 {1.2 * on}" for index, on in enumerate(lanes))
    outputs = "\n".join(f"vo{index} out{index} 0 {node}" for index, node in enumerate(nodes))
    prints = " ".join(f"i(vo{index})" for index in range(8)) + " i(vrext)"
    deck = DECK.format(supply=supply, trims=trims, outputs=outputs, model=fit.model_line(PARAMS), osdi=osdi,
                       temp=temp, prints=prints, replica=1.2 * replica, pd=1.2 * pd, lanes=enables)
    (folder / "point.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(i\(\w+\)) = (\S+)", result.stdout, re.MULTILINE))
    assert len(values) == 9, result.stdout + result.stderr
    return [-float(values[f"i(vo{index})"]) for index in range(8)], -float(values["i(vrext)"])


def test_verilog_a_model_computes_the_fitted_form(tmp_path):
    code, temp, supply = 45, 60.0, 1.32
    nodes = [0.2, 0.35, 0.5, 0.6, 0.7, 0.9, 1.1, 1.3]
    outputs, replica = model_point(tmp_path, code, temp, supply, nodes)
    for node, current in zip(nodes, outputs):
        assert current == pytest.approx(fit.output_current(PARAMS, code, temp, supply, node), rel=1e-6)
    assert replica == pytest.approx(fit.output_current(PARAMS, code, temp, supply, 0.7), rel=1e-6)


def test_verilog_a_model_lanes_replica_and_power_down(tmp_path):
    nodes = [0.7] * 8
    full = fit.output_current(PARAMS, 30, 27.0, 1.2, 0.7)
    lanes = (1, 0, 1, 1, 0, 1, 1, 0)
    outputs, replica = model_point(tmp_path, 30, 27.0, 1.2, nodes, lanes=lanes, replica=0)
    for on, current in zip(lanes, outputs):
        assert current == pytest.approx(full, rel=1e-6) if on else abs(current) < 1e-12
    assert abs(replica) < 1e-12

    outputs, replica = model_point(tmp_path, 30, 27.0, 1.2, nodes, pd=1)
    assert max(abs(current) for current in outputs + [replica]) < 1e-12



def test_pair_cell_takes_the_core_npn_units():
    lines = bench.pair_cell(ROOT / "ip" / "umabias_core.spice")
    assert lines[0] == ".subckt umabias_pair c1 c2 vb e2 vss"
    assert lines[-1] == ".ends umabias_pair"
    units = [line.split() for line in lines[1:-1]]
    assert sum(words[1:4] == ["c1", "vb", "vss"] for words in units) == 2
    assert sum(words[1:4] == ["c2", "vb", "e2"] for words in units) == 16
    assert all(words[5].lower() == "npn13g2" for words in units)


def test_pair_cell_rejects_a_core_without_the_ratio(tmp_path):
    text = (ROOT / "ip" / "umabias_core.spice").read_text()
    short = tmp_path / "short.spice"
    short.write_text(text.replace("xq2p c2 vb e2 vss npn13G2 Nx=1\n", ""))
    with pytest.raises(SystemExit, match="15 on c2"):
        bench.pair_cell(short)
    moved = tmp_path / "moved.spice"
    moved.write_text(text.replace("xq1b c1 vb vss vss", "xq1b c1 vb e2 vss"))
    with pytest.raises(SystemExit, match="not on vb"):
        bench.pair_cell(moved)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        bench.pair_cell(empty)
