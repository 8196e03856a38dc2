"""Parameters of the Verilog-A model from block runs, and its agreement with the transistors."""

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

TNOM = 27.0
VNOM = 1.2
V_REF = 0.7
RATIO = 8.0
LEGS = 5.0
I_NOM = 20e-6
I_KNEE = 100e-6
CODES = 64

# R_E at code 0 in units of R_u, as drawn: 58 fixed and 63 switched
UNITS = 121

# The order of the .model line, and of the "name = number" figures
NAMES = ["gain", "gain_slope", "gain_tc", "eta", "v_os", "r_pair", "skew", "skew_tc", "skew_current", "r_max",
         "r_u", "r_0", "tc1", "tc2", "a_v", "lambda", "v_knee", "knee_order"]


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _same_shape(*arrays):
    shapes = {np.shape(array) for array in arrays}
    if len(shapes) != 1:
        raise ValueError(f"inputs differ in shape: {sorted(shapes)}")


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


def delta_v(temp, eta, v_os):
    """The pair's base-emitter difference at equal collector currents of 20 uA."""
    return eta * thermal_voltage(temp) * np.log(RATIO) + v_os


def emitter_resistor(code, temp, r_max, r_u, r_0, tc1, tc2):
    """R_E of the code. A set bit i leaves its segment 2^i (r_u || r_0), so every code step takes
    r_u^2 / (r_u + r_0) off r_max."""
    step = np.asarray(temp, dtype=float) - TNOM
    cut = r_u * r_u / (r_u + r_0)
    return (r_max - np.asarray(code, dtype=float) * cut) * (1.0 + tc1 * step + tc2 * step**2)


def branch_skew(temp, current, skew, skew_tc, skew_current):
    """ln of Q1's branch current over Q2's, at Q2's current."""
    return (skew + skew_tc * (np.asarray(temp, dtype=float) - TNOM)
            + skew_current * (I_NOM / np.asarray(current, dtype=float) - 1.0))


def branch_current(params, code, temp):
    """Q1's branch current, which the mirror copies, as model/umabias.va computes it.

    Q2 carries I2 with R_E I2 = dVBE + r_pair (I2 - 20 uA) + (kT/q) ln(I1 / I2). The skew
    ln(I1 / I2) is taken at the current of equal branches.
    """
    r_e = emitter_resistor(code, temp, params["r_max"], params["r_u"], params["r_0"], params["tc1"], params["tc2"])
    pair = delta_v(temp, params["eta"], params["v_os"]) - params["r_pair"] * I_NOM
    equal = pair / (r_e - params["r_pair"])
    skew = branch_skew(temp, equal, params["skew"], params["skew_tc"], params["skew_current"])
    second = (pair + thermal_voltage(temp) * skew) / (r_e - params["r_pair"])
    return np.exp(skew) * second


def knee(node, current, v_knee, order):
    """The sink's fall below its saturation voltage, which grows as the square root of its current."""
    node = np.asarray(node, dtype=float)
    corner = v_knee * np.sqrt(np.maximum(np.asarray(current, dtype=float), 1e-12) / I_KNEE)
    ratio = np.maximum(node, 0.0) / corner
    return np.where(node > 0, np.tanh(ratio**order) ** (1.0 / order), node / corner)


def output_current(params, code, temp, supply, node=V_REF):
    """One sink's current, as model/umabias.va computes it."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    branch = branch_current(params, code, temp)
    gain = params["gain"] * (1.0 + params["gain_slope"] * (branch - I_NOM)
                             + params["gain_tc"] * (np.asarray(temp, dtype=float) - TNOM))
    line = 1.0 + params["a_v"] * (np.asarray(supply, dtype=float) - VNOM)
    load = 1.0 + params["lambda"] * (np.asarray(node, dtype=float) - V_REF)
    current = LEGS * gain * branch * line
    return current * load * knee(node, current, params["v_knee"], params["knee_order"])


def branch_currents(total, c1, c2):
    """Currents of the two diode loads from their sum and their gate voltages, over a code sweep.

    The loads are equal devices, so their ratio is exp(s (c2 - c1)), where s is the slope of
    ln(I) against the source-gate voltage. The sweep's own points give s, since every code
    moves the mean current and the mean gate voltage together.
    """
    total, c1, c2 = (_array(values, name) for values, name in ((total, "total"), (c1, "c1"), (c2, "c2")))
    _same_shape(total, c1, c2)
    if total.ndim != 1 or total.size < 4:
        raise ValueError("a code sweep needs four points or more")
    if np.any(total <= 0):
        raise ValueError("the load current must be positive")
    gate = (c1 + c2) / 2
    if np.ptp(gate) <= 0:
        raise ValueError("the gate voltage does not move over the sweep")
    curve = np.polyfit(gate, np.log(total / 2), 2)
    slope = -np.polyval(np.polyder(curve), gate)
    if np.any(slope <= 0):
        raise ValueError("the load current does not rise as its gate falls")
    ratio = np.exp(slope * (c2 - c1))
    first = total * ratio / (1.0 + ratio)
    return first, total - first


def fit_resistor(code, temp, r_e):
    """r_max, r_u, r_0, tc1 and tc2 of R_E by code and temperature.

    A code step alone gives r_u^2 / (r_u + r_0), so r_u is taken as r_max / 121, the drawn
    string's ratio, and the step's shortfall from it gives the switch residue r_0.
    """
    code, temp, r_e = (_array(values, name) for values, name in ((code, "code"), (temp, "temp"), (r_e, "r_e")))
    _same_shape(code, temp, r_e)
    if np.unique(code).size < 2:
        raise ValueError("the resistor needs two codes or more")
    if np.unique(temp).size < 3:
        raise ValueError("the resistor needs three temperatures or more")
    if np.any(r_e <= 0):
        raise ValueError("a resistance is not positive")

    slope, level = np.polyfit(code, r_e, 1)

    def residual(values):
        r_max, r_0, tc1, tc2 = values
        return emitter_resistor(code, temp, r_max, r_max / UNITS, r_0, tc1, tc2) / r_e - 1.0

    result = least_squares(residual, [level, 0.0, 0.0, 0.0], x_scale=[1e3, 0.1, 1e-4, 1e-6])
    if not result.success:
        raise ValueError(f"the resistor fit did not converge ({result.message})")
    r_max, r_0, tc1, tc2 = result.x
    if r_0 < 0:
        raise ValueError(f"the code step is {-slope:.3f} ohm, more than r_max / {UNITS} = {r_max / UNITS:.3f} ohm, "
                         "so the switch residue would be negative")
    return {"r_max": r_max, "r_u": r_max / UNITS, "r_0": r_0, "tc1": tc1, "tc2": tc2}


def equal_currents(e2, first, second):
    """The pair voltage and current where Q2's collector current equals Q1's, from a sweep of
    Q2's emitter. ln(I2 / I1) falls near linearly with e2, so the crossing is interpolated."""
    e2, first, second = (_array(values, name) for values, name in ((e2, "e2"), (first, "first"),
                                                                   (second, "second")))
    _same_shape(e2, first, second)
    if e2.ndim != 1 or e2.size < 3:
        raise ValueError("the emitter sweep needs three points or more")
    if np.any(first <= 0) or np.any(second <= 0):
        raise ValueError("a collector current is not positive")
    order = np.argsort(e2)
    e2, first, balance = e2[order], first[order], np.log(second[order] / first[order])
    if np.any(np.diff(balance) >= 0):
        raise ValueError("Q2's current does not fall as its emitter rises")
    if not balance[0] > 0 > balance[-1]:
        raise ValueError("the emitter sweep does not cross equal currents")
    voltage = float(np.interp(0.0, balance[::-1], e2[::-1]))
    return voltage, float(np.interp(voltage, e2, first))


def fit_pair(temp, current, voltage):
    """eta, v_os and r_pair of the pair alone at equal collector currents.

    dVBE = eta (kT/q) ln 8 + v_os + r_pair (I - 20 uA), where r_pair is the emitter and base
    resistance that Q1's two units add over Q2's sixteen.
    """
    temp, current, voltage = (_array(values, name) for values, name in ((temp, "temp"), (current, "current"),
                                                                        (voltage, "voltage")))
    _same_shape(temp, current, voltage)
    if np.unique(temp).size < 2:
        raise ValueError("the pair needs two temperatures or more")
    if np.unique(current).size < 3:
        raise ValueError("the pair needs three currents or more")
    if np.any(current <= 0) or np.any(voltage <= 0):
        raise ValueError("a pair current or voltage is not positive")
    terms = np.column_stack([thermal_voltage(temp) * np.log(RATIO), np.ones(temp.size), current - I_NOM])
    (eta, v_os, r_pair), *_ = np.linalg.lstsq(terms, voltage, rcond=None)
    if r_pair < 0:
        raise ValueError(f"the pair voltage falls with the current ({r_pair:.2f} ohm), which no series resistance does")
    return {"eta": float(eta), "v_os": float(v_os), "r_pair": float(r_pair)}


def fit_skew(temp, current, first, second):
    """skew, skew_tc and skew_current of ln(I1 / I2) in the loop, by Q2's current."""
    temp, current, first, second = (_array(values, name) for values, name in (
        (temp, "temp"), (current, "current"), (first, "first"), (second, "second")))
    _same_shape(temp, current, first, second)
    if np.unique(temp).size < 2:
        raise ValueError("the skew needs two temperatures or more")
    if np.ptp(current) <= 0:
        raise ValueError("the skew needs two currents or more")
    if np.any(current <= 0) or np.any(first <= 0) or np.any(second <= 0):
        raise ValueError("a branch current is not positive")
    terms = np.column_stack([np.ones(temp.size), temp - TNOM, I_NOM / current - 1.0])
    (skew, skew_tc, skew_current), *_ = np.linalg.lstsq(terms, np.log(first / second), rcond=None)
    return {"skew": float(skew), "skew_tc": float(skew_tc), "skew_current": float(skew_current)}


def fit_gain(sink, branch, temp):
    """gain, gain_slope and gain_tc of I_sink = 5 gain (1 + gain_slope (I - 20 uA) + gain_tc dT) I."""
    sink, branch, temp = _array(sink, "sink"), _array(branch, "branch"), _array(temp, "temp")
    _same_shape(sink, branch, temp)
    if np.any(sink <= 0) or np.any(branch <= 0):
        raise ValueError("a current is not positive")
    if np.ptp(branch) <= 0:
        raise ValueError("the gain's slope needs two branch currents or more")
    if np.ptp(temp) <= 0:
        raise ValueError("the gain's temperature term needs two temperatures or more")
    terms = np.column_stack([np.ones(sink.size), branch - I_NOM, temp - TNOM])
    (level, slope, drift), *_ = np.linalg.lstsq(terms, sink / (LEGS * branch), rcond=None)
    return {"gain": float(level), "gain_slope": float(slope / level), "gain_tc": float(drift / level)}


def fit_supply(supply, current, at):
    """a_v of I(V) = I(at) (1 + a_v (V - 1.2)) / (1 + a_v (at - 1.2)), by least squares."""
    supply, current = _array(supply, "supply"), _array(current, "current")
    _same_shape(supply, current)
    if np.unique(supply).size < 2:
        raise ValueError("the supply term needs two supplies or more")
    if np.any(current <= 0):
        raise ValueError("a current is not positive")
    reference = np.isclose(supply, at)
    if not np.any(reference):
        raise ValueError(f"no point at the supply {at} V")
    level = current[reference].mean()

    def residual(values):
        return (1.0 + values[0] * (supply - VNOM)) / (1.0 + values[0] * (at - VNOM)) - current / level

    return float(least_squares(residual, [0.0]).x[0])


def fit_node(sweeps):
    """lambda, v_knee and knee_order of I(V) = I_sat (1 + lambda (V - 0.7)) knee(V), over sweeps of
    the output node at different currents."""
    nodes, currents, index = [], [], []
    for number, (node, current) in enumerate(sweeps):
        node, current = _array(node, "node"), _array(current, "current")
        _same_shape(node, current)
        if np.unique(node).size < 4:
            raise ValueError("a node sweep needs four points or more")
        if not np.any(node >= V_REF) or not np.any(node < V_REF - 0.2):
            raise ValueError("a node sweep must reach from below 0.5 V to 0.7 V or more")
        if np.any(current <= 0):
            raise ValueError("a current is not positive")
        nodes.append(node)
        currents.append(current)
        index.append(np.full(node.size, number))
    if len(nodes) < 2:
        raise ValueError("the knee needs node sweeps at two currents or more")
    node, current, index = np.concatenate(nodes), np.concatenate(currents), np.concatenate(index)
    levels = np.array([np.interp(V_REF, nodes[number], currents[number]) for number in range(len(nodes))])

    def residual(values):
        saturated = levels * values[3:]
        model = saturated[index] * (1.0 + values[0] * (node - V_REF)) * knee(node, saturated[index], values[1],
                                                                            values[2])
        return model / current - 1.0

    start = np.r_[0.0, 0.15, 1.5, np.ones(len(nodes))]
    bounds = (np.r_[-1.0, 0.01, 0.5, np.full(len(nodes), 0.5)], np.r_[1.0, 1.0, 5.0, np.full(len(nodes), 2.0)])
    result = least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise ValueError(f"the output node fit did not converge ({result.message})")
    return {"lambda": float(result.x[0]), "v_knee": float(result.x[1]), "knee_order": float(result.x[2])}


def worst_difference_pct(model, reference):
    """Largest |model - reference| over every point, in percent of the reference."""
    model, reference = _array(model, "model"), _array(reference, "reference")
    _same_shape(model, reference)
    if np.any(reference <= 0):
        raise ValueError("a reference current is not positive")
    return float(np.max(np.abs(model / reference - 1.0)) * 100.0)


def model_line(params, name="umabias_model", scale=1.0):
    """The .model line that loads the fitted parameters into umabias_va."""
    missing = [key for key in NAMES if key not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.9g}" for key in NAMES)
    return f".model {name} umabias_va scale={scale:.9g} {values}"
