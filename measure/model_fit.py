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

# The order of the .model line, and of the "name = number" figures
NAMES = ["gain", "gain_slope", "eta", "v_os", "r_max", "r_u", "r_sw", "tc1", "tc2", "a_v", "lambda", "v_knee",
         "knee_order"]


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
    """Voltage across the emitter resistor that sets Q1's branch current."""
    return eta * thermal_voltage(temp) * np.log(RATIO) + v_os


def emitter_resistor(code, temp, r_max, r_u, r_sw, tc1, tc2):
    step = np.asarray(temp, dtype=float) - TNOM
    return (r_max - np.asarray(code, dtype=float) * r_u + r_sw) * (1.0 + tc1 * step + tc2 * step**2)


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
    branch = delta_v(temp, params["eta"], params["v_os"]) / emitter_resistor(
        code, temp, params["r_max"], params["r_u"], params["r_sw"], params["tc1"], params["tc2"])
    gain = params["gain"] * (1.0 + params["gain_slope"] * (branch - I_NOM))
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
    """r_max, r_u, tc1 and tc2 of R_E = (r_max - code r_u)(1 + tc1 dT + tc2 dT^2)."""
    code, temp, r_e = (_array(values, name) for values, name in ((code, "code"), (temp, "temp"), (r_e, "r_e")))
    _same_shape(code, temp, r_e)
    if np.unique(code).size < 2:
        raise ValueError("the resistor needs two codes or more")
    if np.unique(temp).size < 3:
        raise ValueError("the resistor needs three temperatures or more")
    if np.any(r_e <= 0):
        raise ValueError("a resistance is not positive")

    start = np.polyfit(code, r_e, 1)

    def residual(values):
        return emitter_resistor(code, temp, values[0], values[1], 0.0, values[2], values[3]) / r_e - 1.0

    result = least_squares(residual, [start[1], -start[0], 0.0, 0.0], x_scale=[1e3, 10.0, 1e-4, 1e-6])
    if not result.success:
        raise ValueError(f"the resistor fit did not converge ({result.message})")
    r_max, r_u, tc1, tc2 = result.x
    return {"r_max": r_max, "r_u": r_u, "tc1": tc1, "tc2": tc2}


def fit_pair(code, temp, current, resistor):
    """eta, v_os and r_sw, so that delta_v / (R_E + r_sw) gives Q1's branch current.

    r_sw takes the series resistance that the pair adds to R_E (emitter and base terms of the
    npns and the bypass switches' residue).
    """
    code, temp, current = (_array(values, name) for values, name in ((code, "code"), (temp, "temp"),
                                                                     (current, "current")))
    _same_shape(code, temp, current)
    if np.any(current <= 0):
        raise ValueError("a branch current is not positive")
    if np.unique(temp).size < 2:
        raise ValueError("the pair needs two temperatures or more")

    def residual(values):
        eta, v_os, r_sw = values
        model = delta_v(temp, eta, v_os) / emitter_resistor(code, temp, resistor["r_max"], resistor["r_u"], r_sw,
                                                            resistor["tc1"], resistor["tc2"])
        return np.log(model / current)

    result = least_squares(residual, [1.0, 0.0, 0.0], x_scale=[0.01, 1e-3, 10.0])
    if not result.success:
        raise ValueError(f"the pair fit did not converge ({result.message})")
    eta, v_os, r_sw = result.x
    return {"eta": eta, "v_os": v_os, "r_sw": r_sw}


def fit_gain(sink, branch):
    """gain and gain_slope of I_sink = 5 gain (1 + gain_slope (I_branch - 20 uA)) I_branch."""
    sink, branch = _array(sink, "sink"), _array(branch, "branch")
    _same_shape(sink, branch)
    if np.any(sink <= 0) or np.any(branch <= 0):
        raise ValueError("a current is not positive")
    if np.ptp(branch) <= 0:
        raise ValueError("the gain's slope needs two branch currents or more")
    slope, level = np.polyfit(branch - I_NOM, sink / (LEGS * branch), 1)
    return {"gain": float(level), "gain_slope": float(slope / level)}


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
