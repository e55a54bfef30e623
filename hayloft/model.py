import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from hayloft.rf import BOLTZMANN, T0, Z0
from hayloft.wrdata import DataError

# The amplifier follows "A triple path noise cancellation LNA with transformer output using
# 45 nm CMOS technology" (Kalra, Goyal and Srivastava): the noise factor as one term a block
# (Section 2.1), the input resistance (Section 2.2) and the gain G = Gm Ro (Section 2.3).
# Here every conductance becomes an admittance, so that L1, the node capacitances and the
# complex source admittance seen from X enter each equation.

# PARAMETER FILE
STAGE_KEYS = ("gm", "transcapacitance", "gamma", "a1", "a2", "a11", "a3", "a21", "a12", "q2", "q11", "q3", "q21", "q12")
NODE_KEYS = ("conductance", "capacitance", "a2", "q2", "a3", "q3")  # powers of the node's own voltage
# A stage whose gate is tied to a decoupled bias through a low resistance sees its input through
# a high pass, which the forward term carries as gm j f / (j f + gate_corner). Zero is no corner.
OPTIONAL_STAGE_KEYS = {"gate_corner": 0.0}
PARAMETERS = {
    "l1": ("inductance", "resistance"),
    "x": ("conductance", "capacitance"),
    "y": NODE_KEYS,
    "w": NODE_KEYS,
    "out": NODE_KEYS,
    "x_y": ("conductance", "capacitance"),      # matching pair gate bias and gate-drain, besides RF1
    "x_w": ("conductance", "capacitance"),      # cancelling pair gate bias and gate-drain
    "y_out": ("conductance", "capacitance"),    # M5P gate bias and gate-drain
    "w_out": ("conductance", "capacitance"),    # M6N gate-drain, besides RF2
    "rf1": ("resistance", "capacitance"),       # with CF1 in series
    "rf2": ("resistance", "capacitance"),       # with CF2 in series
    "matching": STAGE_KEYS,
    "cancelling": STAGE_KEYS,
    "combining_p": STAGE_KEYS,
    "combining_n": STAGE_KEYS,
    "output": ("coupling_capacitance", "termination_conductance", "termination_capacitance",
               "shunt_conductance", "shunt_capacitance"),  # shunt on OUT, also inside the node "out"
}
# Measured four-port admittance of lna_core (X, Y, W, OUT) at the difference frequencies and
# at the second harmonics, where the lumped elements do not hold, and the voltage at the gates
# of M5P and M6N for each port driven at the difference frequencies.
TABLES = {"core_low": (4, 4), "core_high": (4, 4), "gates_low": (2, 4)}
GATES = {"combining_p": 0, "combining_n": 1}
STAGE_INPUTS = {"matching": "x", "cancelling": "x", "combining_p": "y", "combining_n": "w"}
STAGE_OUTPUTS = {"matching": "y", "cancelling": "w", "combining_p": "out", "combining_n": "out"}


def load_parameters(path):
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error})") from None
    return checked_parameters(data, str(path))


def checked_parameters(data, source="parameters"):
    if not isinstance(data, dict):
        raise DataError(f"{source}: not a table of blocks")
    checked = {"temperature_c": _number(data, "temperature_c", source)}
    for block, keys in PARAMETERS.items():
        values = data.get(block)
        if not isinstance(values, dict):
            raise DataError(f"{source}: block {block} is missing")
        checked[block] = {key: _number(values, key, f"{source}: {block}") for key in keys}
        if keys is STAGE_KEYS:
            for key, default in OPTIONAL_STAGE_KEYS.items():
                checked[block][key] = _number(values, key, f"{source}: {block}") if key in values else default
    for name, shape in TABLES.items():
        checked[name] = _table(data.get(name), shape, f"{source}: {name}")
    return checked


def write_parameters(path, parameters):
    checked = checked_parameters(parameters)
    Path(path).write_text(json.dumps(checked, indent=2) + "\n")


def _table(values, shape, source):
    """Frequencies and a matrix of that shape at each, kept as lists so that the file reads back equal."""
    if not isinstance(values, dict):
        raise DataError(f"{source}: missing")
    try:
        frequency = np.array(values["frequency"], dtype=float)
        real = np.array(values["real"], dtype=float)
        imaginary = np.array(values["imaginary"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise DataError(f"{source}: not a table of frequencies and admittances ({error})") from None
    if frequency.ndim != 1 or len(frequency) < 3 or real.shape != (len(frequency), *shape) or imaginary.shape != real.shape:
        raise DataError(f"{source}: needs three or more frequencies, each with a {shape[0]} by {shape[1]} matrix")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(real)) and np.all(np.isfinite(imaginary))):
        raise DataError(f"{source}: holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{source}: frequencies must be positive and rising")
    return {"frequency": frequency.tolist(), "real": real.tolist(), "imaginary": imaginary.tolist()}


def admittance_table(frequency, matrix):
    """Table of measured matrices, as the parameter file holds it."""
    matrix = np.asarray(matrix, dtype=complex)
    return {"frequency": list(map(float, frequency)), "real": matrix.real.tolist(), "imaginary": matrix.imag.tolist()}


def _number(values, key, source):
    if key not in values:
        raise DataError(f"{source}: {key} is missing")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{source}: {key} is not a finite number")
    return float(value)


# SMALL-SIGNAL RESPONSE

@dataclass
class Response:
    frequency: float
    s21: complex
    s11: complex
    input_admittance: complex   # Y_in at X
    gain_y: complex             # A_Y, v_Y = -A_Y v_X with OUT at AC ground
    gain_w: complex             # A_Wsc, v_W = -A_Wsc v_X with OUT at AC ground
    transconductance: complex   # G_m, short-circuit current at OUT over v_X
    cancellation: complex       # 1 when the matching pair's noise leaves OUT
    noise_terms: dict
    noise_factor: float
    iip3_dbm: float

    @property
    def s21_db(self):
        return 20 * math.log10(abs(self.s21))

    @property
    def s11_db(self):
        return 20 * math.log10(abs(self.s11))

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)


def respond(parameters, frequency):
    p = parameters
    omega = 2 * math.pi * frequency
    kelvin = p["temperature_c"] + 273.15

    def shunt(name):
        return p[name]["conductance"] + 1j * omega * p[name]["capacitance"]

    def series(name):
        return 1 / (p[name]["resistance"] + 1 / (1j * omega * p[name]["capacitance"]))

    def transconductance(stage):
        return forward_admittance(p, stage, frequency)

    # BRANCHES AND STAGES
    y_f1, y_f2 = series("rf1"), series("rf2")
    y1 = y_f1 + shunt("x_y")
    y3 = shunt("x_w")
    y5 = shunt("y_out")
    y2 = y_f2 + shunt("w_out")
    g12, g34 = transconductance("matching"), transconductance("cancelling")
    g5, g6 = transconductance("combining_p"), transconductance("combining_n")

    # SOURCE AND LOAD
    z_l1 = p["l1"]["resistance"] + 1j * omega * p["l1"]["inductance"]
    y_source = 1 / (Z0 + z_l1)
    z_co = 1 / (1j * omega * p["output"]["coupling_capacitance"])
    y_termination = p["output"]["termination_conductance"] + 1j * omega * p["output"]["termination_capacitance"] + 1 / Z0
    y_load = 1 / (z_co + 1 / y_termination)

    # PATHS TO OUT, OUT AT AC GROUND
    d_y = shunt("y") + y1 + y5
    d_w = shunt("w") + y3 + y2
    gain_y = (g12 - y1) / d_y
    gain_w = (g34 - y3) / d_w
    g_m = (g5 - y5) * gain_y + (g6 - y2) * gain_w

    # OUTPUT AND INPUT ADMITTANCES
    y_out = shunt("out") + y_load + y2 + y5 + (g5 - y5) * y5 / d_y + (g6 - y2) * y2 / d_w
    y_in_grounded = shunt("x") + y1 * (1 + gain_y) + y3 * (1 + gain_w)
    reverse = y1 * y5 / d_y + y3 * y2 / d_w
    y_in = y_in_grounded - reverse * g_m / y_out

    # S-PARAMETERS
    gain_x = y_source / (y_source + y_in)
    gain_out = g_m / y_out
    s21 = 2 * gain_x * gain_out / (1 + z_co * y_termination)
    z_in = z_l1 + 1 / y_in
    s11 = (z_in - Z0) / (z_in + Z0)

    def referred(x=0, y=0, w=0, out=0):
        """Source EMF that moves OUT as do currents injected into X, Y, W and OUT."""
        at_x = x + y1 * y / d_y + y3 * w / d_w
        at_out = out - (g5 - y5) * y / d_y - (g6 - y2) * w / d_w
        return (at_x + (y_source + y_in_grounded) * at_out / g_m) / y_source

    # CANCELLATION
    # Equal to 1 when (gm6 - y2) A_Wsc = (gm5 - y5) (1 + (Y_S + Y_X + y3 (1 + A_Wsc)) / y1).
    y_source_x = y_source + shunt("x") + y3 * (1 + gain_w)
    path_a = (g5 - y5) * (y_source_x + y1)
    cancellation = (g6 - y2) * gain_w * y1 / path_a if path_a != 0 else complex(math.nan, math.nan)

    # NOISE FACTOR
    source = 4 * BOLTZMANN * T0 * Z0
    thermal = 4 * BOLTZMANN * kelvin

    def term(density, **injected):
        return density * abs(referred(**injected)) ** 2 / source

    def channel(stage):
        return thermal * p[stage]["gamma"] * p[stage]["gm"]

    delta = (y_source + y_in_grounded) * y_out - g_m * reverse
    y_amplifier = delta / (y_source + y_in_grounded) - y_load
    y_rfout = y_termination + 1 / (z_co + 1 / y_amplifier)
    terms = {
        "l1": p["l1"]["resistance"] * kelvin / (Z0 * T0),
        "x_resistor": term(thermal * p["x"]["conductance"], x=1),
        "rf1": term(thermal * y_f1.real, x=-1, y=1),
        "matching": term(channel("matching"), y=1),
        "cancelling": term(channel("cancelling"), w=1),
        "combining": term(channel("combining_p") + channel("combining_n"), out=1),
        "rf2": term(thermal * y_f2.real, w=1, out=-1),
        "gate_bias": term(thermal * p["x_y"]["conductance"], x=-1, y=1)
        + term(thermal * p["x_w"]["conductance"], x=-1, w=1)
        + term(thermal * p["y_out"]["conductance"], y=-1, out=1),
        "termination": thermal * p["output"]["termination_conductance"] / abs(y_rfout * s21 / 2) ** 2 / source,
    }

    # THIRD-ORDER INTERCEPT
    # Each stage draws a3 v^3 + a21 v^2 u + a12 v u^2 from its output node, v being its input
    # and u its output, and as much again with q in place of a as charge. Each of Y, W and OUT
    # draws a3 u^3 and q3 u^3 of its own. The products at 2 f1 - f2 are referred like the
    # noise, so the matching pair's distortion at Y is cancelled exactly as its noise is.
    voltage = {"x": gain_x}
    voltage["out"] = gain_out * gain_x
    voltage["y"] = (-(g12 - y1) * gain_x + y5 * voltage["out"]) / d_y
    voltage["w"] = (-(g34 - y3) * gain_x + y2 * voltage["out"]) / d_w

    def cubic(block, key):
        return p[block]["a" + key] + 1j * omega * p[block]["q" + key]

    drawn = {node: intermodulation(cubic(node, "3"), 0, 0, voltage[node], 0) for node in ("y", "w", "out")}
    for stage, node in STAGE_INPUTS.items():
        output = STAGE_OUTPUTS[stage]
        coefficients = (cubic(stage, key) for key in ("3", "21", "12"))
        drawn[output] += intermodulation(*coefficients, voltage[node], voltage[output])
    distortion = referred(y=-drawn["y"], w=-drawn["w"], out=-drawn["out"])
    if distortion == 0:
        iip3_dbm = math.inf
    else:
        amplitude_squared = 1 / abs(distortion)
        iip3_dbm = 10 * math.log10(amplitude_squared / (8 * Z0) / 1e-3)

    return Response(
        frequency=frequency,
        s21=complex(s21),
        s11=complex(s11),
        input_admittance=complex(y_in),
        gain_y=complex(gain_y),
        gain_w=complex(gain_w),
        transconductance=complex(g_m),
        cancellation=complex(cancellation),
        noise_terms={name: float(value) for name, value in terms.items()},
        noise_factor=float(1 + sum(terms.values())),
        iip3_dbm=iip3_dbm,
    )


def intermodulation(a3, a21, a12, v, u, v_second=None, u_second=None):
    """Phasor at 2 f1 - f2 of a3 v^3 + a21 v^2 u + a12 v u^2, v and u being the phasors at f1.

    v_second and u_second are the phasors at f2, the same as at f1 unless given.
    """
    v, u = complex(v), complex(u)
    v_conjugate = complex(v if v_second is None else v_second).conjugate()
    u_conjugate = complex(u if u_second is None else u_second).conjugate()
    return (0.75 * a3 * v * v * v_conjugate
            + 0.25 * a21 * (v * v * u_conjugate + 2 * v * v_conjugate * u)
            + 0.25 * a12 * (u * u * v_conjugate + 2 * u * u_conjugate * v))


def intercept_amplitude(a1, a3):
    """Input amplitude at which the extrapolated IM3 of a1 x + a3 x^3 meets the fundamental."""
    if a3 == 0:
        raise ValueError("a3 is zero, so there is no intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))


# INTERMODULATION THROUGH THE SECOND-ORDER TERMS
# Each stage draws a2 v^2 + a11 v u from its output node, and each of Y, W and OUT a2 u^2 of
# its own, with q in place of a as charge, as for the third-order terms. Two tones at f1 and f2
# leave second-order currents at f2 - f1 and at 2 f1 and 2 f2. Their voltages at every node come
# from the measured four-port, since the gate networks (corners at 2 to 4 MHz) and the bias cell
# set the node impedances there. Those voltages mix once more with the tones, so that
#   i(2 f1 - f2) = direct third order + S(v(2 f1), v(f2)*) + S(v(f1), v(f2 - f1)*)
# where S is the second-order current of a pair of tones. The upper product takes f1 and f2
# the other way round.

NODES = ("x", "y", "w", "out")


def gate_share(p, stage, frequency):
    """Share of a stage's input that reaches its gate, through the gate corner's high pass."""
    return 1j * frequency / (1j * frequency + p[stage].get("gate_corner", 0.0))


def forward_admittance(p, stage, frequency):
    """gm behind the gate's high pass, less the transcapacitance."""
    return p[stage]["gm"] * gate_share(p, stage, frequency) - 2j * math.pi * frequency * p[stage]["transcapacitance"]


def _shunt(p, name, omega):
    return p[name]["conductance"] + 1j * omega * p[name]["capacitance"]


def _series(p, name, omega):
    return 1 / (p[name]["resistance"] + 1 / (1j * omega * p[name]["capacitance"]))


def _coefficient(p, block, key, frequency):
    return p[block]["a" + key] + 2j * math.pi * frequency * p[block]["q" + key]


def _terminations(p, frequency):
    """Source admittance at X, load admittance at OUT, and the division from OUT to RFOUT."""
    omega = 2 * math.pi * frequency
    y_source = 1 / (Z0 + p["l1"]["resistance"] + 1j * omega * p["l1"]["inductance"])
    z_co = 1 / (1j * omega * p["output"]["coupling_capacitance"])
    y_termination = p["output"]["termination_conductance"] + 1j * omega * p["output"]["termination_capacitance"] + 1 / Z0
    return y_source, 1 / (z_co + 1 / y_termination), 1 / (1 + z_co * y_termination)


def node_admittance(parameters, frequency):
    """Nodal admittance of X, Y, W and OUT with the source and load, from the lumped elements."""
    p = parameters
    omega = 2 * math.pi * frequency
    branches = {
        ("x", "y"): _series(p, "rf1", omega) + _shunt(p, "x_y", omega),
        ("x", "w"): _shunt(p, "x_w", omega),
        ("y", "out"): _shunt(p, "y_out", omega),
        ("w", "out"): _series(p, "rf2", omega) + _shunt(p, "w_out", omega),
    }
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.diag([_shunt(p, node, omega) for node in NODES]).astype(complex)
    for (a, b), value in branches.items():
        matrix[index[a], index[a]] += value
        matrix[index[b], index[b]] += value
        matrix[index[a], index[b]] -= value
        matrix[index[b], index[a]] -= value
    for stage, node in STAGE_INPUTS.items():
        matrix[index[STAGE_OUTPUTS[stage]], index[node]] += forward_admittance(p, stage, frequency)
    y_source, y_load, _ = _terminations(p, frequency)
    matrix[0, 0] += y_source
    matrix[3, 3] += y_load
    return matrix


def _interpolated(table, frequency):
    """A table's matrix at frequency, interpolated linearly between its two nearest points."""
    scale = np.array(table["frequency"])
    matrix = np.array(table["real"]) + 1j * np.array(table["imaginary"])
    flat = matrix.reshape(len(scale), -1)
    values = [np.interp(frequency, scale, flat[:, k].real) + 1j * np.interp(frequency, scale, flat[:, k].imag) for k in range(flat.shape[1])]
    return np.array(values).reshape(matrix.shape[1:])


def core_admittance(parameters, frequency):
    """The core's measured four-port at frequency."""
    for name in ("core_low", "core_high"):
        table = parameters[name]
        if table["frequency"][0] <= frequency <= table["frequency"][-1]:
            return _interpolated(table, frequency)
    raise DataError(f"no measured admittance of the core at {frequency / 1e6:.6g} MHz")


def measured_admittance(parameters, frequency):
    """Nodal admittance from the measured four-port, with the lumped source, output shunt and load."""
    p = parameters
    y_source, y_load, _ = _terminations(p, frequency)
    omega = 2 * math.pi * frequency
    matrix = core_admittance(p, frequency)
    matrix[0, 0] += y_source
    matrix[3, 3] += y_load + p["output"]["shunt_conductance"] + 1j * omega * p["output"]["shunt_capacitance"]
    return matrix


def node_voltages(matrix, injected):
    """Node phasors for currents injected into X, Y, W and OUT (a table of node to current)."""
    currents = np.array([injected.get(node, 0) for node in NODES], dtype=complex)
    return dict(zip(NODES, np.linalg.solve(matrix, currents)))


def drawn_voltages(matrix, drawn):
    return node_voltages(matrix, {node: -current for node, current in drawn.items()})


def tone_voltages(parameters, frequency):
    """Node phasors for a source EMF of 1 V at frequency."""
    y_source, _, _ = _terminations(parameters, frequency)
    return node_voltages(node_admittance(parameters, frequency), {"x": y_source})


def rfout(parameters, frequency, voltages):
    return voltages["out"] * _terminations(parameters, frequency)[2]


def gate_transfer(parameters, frequency):
    """Weight of each node's voltage in each stage's input at the difference frequency.

    A stage's second-order terms are measured on its input node with the gates following it,
    as they do in the band. At the difference frequency M5P and M6N take the voltage that
    their gates carry, from every port, over the share of their input that reaches the gate
    at the top of the table. The pairs have two gates with their own networks, and take
    their input scaled by their forward transadmittance over gm. A gate corner near the top of
    the table lowers the share there, so the top is first referred to the band.
    """
    table = parameters["gates_low"]
    if not table["frequency"][0] <= frequency <= table["frequency"][-1]:
        raise DataError(f"no measured gate voltages at {frequency / 1e6:.6g} MHz")
    gates = _interpolated(table, frequency)
    top = np.array(table["real"][-1]) + 1j * np.array(table["imaginary"][-1])
    matrix = core_admittance(parameters, frequency)
    index = {node: k for k, node in enumerate(NODES)}
    transfer = {}
    for stage, node in STAGE_INPUTS.items():
        if stage in GATES:
            row = GATES[stage]
            band = top[row, index[node]] / gate_share(parameters, stage, table["frequency"][-1])
            transfer[stage] = {name: gates[row, k] / band for k, name in enumerate(NODES)}
        else:
            output = STAGE_OUTPUTS[stage]
            forward = matrix[index[output], index[node]] - matrix[index[node], index[output]]
            transfer[stage] = {node: forward / parameters[stage]["gm"]}
    return transfer


def conjugate(voltages):
    return {node: complex(value).conjugate() for node, value in voltages.items()}


def second_order(parameters, left, right, frequency, transfer=None):
    """Currents drawn from Y, W and OUT at frequency by the second-order terms of two tones.

    left and right hold the node phasors of each tone (conjugated for a difference), and a
    product x_j x_k of two distinct tones has the phasor (left_j right_k + left_k right_j) / 2.
    transfer replaces the stage inputs of right by the weighted sums that gate_transfer gives.
    """
    p = parameters
    drawn = {node: _coefficient(p, node, "2", frequency) * left[node] * right[node] for node in ("y", "w", "out")}
    for stage, node in STAGE_INPUTS.items():
        output = STAGE_OUTPUTS[stage]
        weights = transfer[stage] if transfer else {node: 1}
        v_left, u_left = left[node], left[output]
        v_right, u_right = sum(weight * right[name] for name, weight in weights.items()), right[output]
        drawn[output] += (_coefficient(p, stage, "2", frequency) * v_left * v_right
                          + _coefficient(p, stage, "11", frequency) * (v_left * u_right + u_left * v_right) / 2)
    return drawn


def third_order(parameters, first, second, frequency):
    """Currents drawn from Y, W and OUT at 2 f1 - f2 by the third-order terms, first at f1 and second at f2."""
    p = parameters
    drawn = {node: intermodulation(_coefficient(p, node, "3", frequency), 0, 0, first[node], 0, second[node], 0)
             for node in ("y", "w", "out")}
    for stage, node in STAGE_INPUTS.items():
        output = STAGE_OUTPUTS[stage]
        coefficients = (_coefficient(p, stage, key, frequency) for key in ("3", "21", "12"))
        drawn[output] += intermodulation(*coefficients, first[node], first[output], second[node], second[output])
    return drawn


def _sum(*currents):
    return {node: sum(current[node] for current in currents) for node in currents[0]}


def _harmonic(parameters, voltages, frequency):
    """Node phasors at the second harmonic of one tone, half the product of two distinct tones."""
    drawn = second_order(parameters, voltages, voltages, 2 * frequency)
    return drawn_voltages(measured_admittance(parameters, 2 * frequency), {node: current / 2 for node, current in drawn.items()})


def intermodulation_products(parameters, frequency, spacing):
    """RFOUT phasors of two tones of 1 V EMF at f1 = frequency and f2 = f1 + spacing, and of their
    products at 2 f1 - f2 ("lower") and 2 f2 - f1 ("upper"), which are per V^3 of EMF."""
    if not spacing > 0:
        raise ValueError("the tone spacing must be positive")
    p = parameters
    first, second = frequency, frequency + spacing
    v1, v2 = tone_voltages(p, first), tone_voltages(p, second)

    # DIFFERENCE FREQUENCY AND SECOND HARMONICS
    difference = drawn_voltages(measured_admittance(p, spacing), second_order(p, v2, conjugate(v1), spacing))
    harmonic1, harmonic2 = _harmonic(p, v1, first), _harmonic(p, v2, second)
    transfer = gate_transfer(p, spacing)
    transfer_conjugate = {stage: conjugate(weights) for stage, weights in transfer.items()}

    # PRODUCTS
    lower, upper = 2 * first - second, 2 * second - first
    drawn_lower = _sum(third_order(p, v1, v2, lower),
                       second_order(p, harmonic1, conjugate(v2), lower),
                       second_order(p, v1, conjugate(difference), lower, transfer_conjugate))
    drawn_upper = _sum(third_order(p, v2, v1, upper),
                       second_order(p, harmonic2, conjugate(v1), upper),
                       second_order(p, v2, difference, upper, transfer))
    return {
        "first": rfout(p, first, v1),
        "second": rfout(p, second, v2),
        "lower": rfout(p, lower, drawn_voltages(node_admittance(p, lower), drawn_lower)),
        "upper": rfout(p, upper, drawn_voltages(node_admittance(p, upper), drawn_upper)),
    }


def iip3_dbm(parameters, frequency, spacing):
    """Input IIP3 (dBm of available power a tone) for tones at frequency and frequency + spacing.

    It is the mean in dB of the intercepts of the lower and upper products, each against the
    mean in dB of the two tones at the output, as the two-tone transistor runs read it.
    """
    products = intermodulation_products(parameters, frequency, spacing)
    fundamental = math.sqrt(abs(products["first"]) * abs(products["second"]))
    intercepts = []
    for name in ("lower", "upper"):
        if products[name] == 0:
            return math.inf
        intercepts.append(10 * math.log10(fundamental / abs(products[name]) / (8 * Z0) / 1e-3))
    return sum(intercepts) / 2


def second_harmonic_dbc(parameters, frequency, available_dbm):
    """Second harmonic at RFOUT against the fundamental (dBc), for one tone of that available power."""
    amplitude = math.sqrt(8 * Z0 * 1e-3 * 10 ** (available_dbm / 10))
    tone = {node: amplitude * value for node, value in tone_voltages(parameters, frequency).items()}
    harmonic = _harmonic(parameters, tone, frequency)
    return 20 * math.log10(abs(rfout(parameters, 2 * frequency, harmonic)) / abs(rfout(parameters, frequency, tone)))


# FITS TO THE BLOCK BENCHES

def fit_shunt(omega, admittance):
    """Conductance and capacitance of G + j omega C, by least squares."""
    return _fit_real_and_reactive(omega, admittance, "shunt")


def fit_stage(omega, forward):
    """gm, transcapacitance and gate corner (Hz) of gm j f / (j f + fc) - j omega Ct, by least squares."""
    omega, forward = _sweep(omega, forward)
    gm, capacitance = _real_and_reactive(omega, forward)
    scale = np.array([abs(gm) or 1e-3, abs(capacitance) or 1e-15, 1e6])

    def model(x):
        g, c, corner = x * scale
        return g * 1j * omega / (1j * omega + 2 * math.pi * corner) + 1j * omega * c

    def residual(x):
        error = (model(x) - forward) / np.abs(forward)
        return np.concatenate([error.real, error.imag])

    start = np.array([gm, capacitance, 0.0]) / scale
    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0], np.inf), x_scale="jac")
    if not result.success:
        raise DataError(f"stage fit failed: {result.message}")
    _check_fit(forward, model(result.x), "stage")
    gm, capacitance, corner = (float(value) for value in result.x * scale)
    return gm, -capacitance, corner


def fit_feedback(omega, admittance):
    """R and C in series, in parallel with G + j omega Cp: (R, C, G, Cp) by least squares."""
    omega, admittance = _sweep(omega, admittance)
    scale = np.array([1e3, 1e-12, 1e-3, 1e-15])

    def model(x):
        r, c, g, cp = x * scale
        return 1 / (r + 1 / (1j * omega * c)) + g + 1j * omega * cp

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    resistance = 1 / admittance[-1].real
    start = np.array([resistance, 1 / (omega[0] * resistance), 0, 0]) / scale
    result = least_squares(residual, start, bounds=([0, 0, -np.inf, -np.inf], np.inf), x_scale="jac")
    if not result.success:
        raise DataError(f"feedback branch fit failed: {result.message}")
    _check_fit(admittance, model(result.x), "feedback branch")
    return tuple(float(value) for value in result.x * scale)


def fit_series(omega, impedance):
    """Resistance and inductance of R + j omega L, by least squares."""
    return _fit_real_and_reactive(omega, impedance, "series")


def _fit_real_and_reactive(omega, values, what):
    """a and b of a + j omega b, by least squares, checked against the sweep."""
    omega, values = _sweep(omega, values)
    real, reactive = _real_and_reactive(omega, values)
    _check_fit(values, real + 1j * omega * reactive, what)
    return real, reactive


def _real_and_reactive(omega, values):
    real = float(np.mean(values.real))
    reactive = float(np.sum(omega * values.imag) / np.sum(omega ** 2))
    return real, reactive


def _sweep(omega, values):
    omega = np.asarray(omega, dtype=float)
    values = np.asarray(values, dtype=complex)
    if omega.ndim != 1 or omega.shape != values.shape or len(omega) < 3:
        raise DataError("a fit needs three or more points of one sweep")
    if not (np.all(np.isfinite(omega)) and np.all(np.isfinite(values))) or np.any(omega <= 0):
        raise DataError("a fit needs finite values at positive frequencies")
    return omega, values


def _check_fit(measured, fitted, what, tolerance=0.03, floor=1e-9):
    """A lumped element that misses its sweep by more than 3% is not the element that we model.

    Values below the floor (1 nS or 1 nohm) count as nothing, so an absent element passes.
    """
    scale = max(np.sqrt(np.mean(np.abs(measured) ** 2)), floor)
    error = np.sqrt(np.mean(np.abs(fitted - measured) ** 2)) / scale
    if not error <= tolerance:
        raise DataError(f"{what} fit misses the sweep by {100 * error:.1f}%")


def core_elements(frequency, matrix):
    """Blocks of lna_core from its four-port admittance, ports in the order X, Y, W, OUT.

    Branches come from the transfer terms, each stage's transconductance from the difference
    of its forward and reverse terms, and each node from its diagonal less the branches.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(omega), 4, 4):
        raise DataError(f"the four-port admittance has shape {matrix.shape}")
    x, y, w, out = range(4)
    y_xy, y_xw, y_yout, y_wout = -matrix[:, x, y], -matrix[:, x, w], -matrix[:, y, out], -matrix[:, w, out]

    elements = {}
    r1, c1, g1, cp1 = fit_feedback(omega, y_xy)
    r2, c2, g2, cp2 = fit_feedback(omega, y_wout)
    elements["rf1"] = {"resistance": r1, "capacitance": c1}
    elements["rf2"] = {"resistance": r2, "capacitance": c2}
    elements["x_y"] = {"conductance": g1, "capacitance": cp1}
    elements["w_out"] = {"conductance": g2, "capacitance": cp2}
    for name, branch in (("x_w", y_xw), ("y_out", y_yout)):
        conductance, capacitance = fit_shunt(omega, branch)
        elements[name] = {"conductance": conductance, "capacitance": capacitance}

    nodes = {
        "x": matrix[:, x, x] - y_xy - y_xw,
        "y": matrix[:, y, y] - y_xy - y_yout,
        "w": matrix[:, w, w] - y_xw - y_wout,
        "out": matrix[:, out, out] - y_wout - y_yout,
    }
    for name, admittance in nodes.items():
        conductance, capacitance = fit_shunt(omega, admittance)
        elements[name] = {"conductance": conductance, "capacitance": capacitance}

    stages = {
        "matching": matrix[:, y, x] + y_xy,
        "cancelling": matrix[:, w, x] + y_xw,
        "combining_p": matrix[:, out, y] + y_yout,
        "combining_n": matrix[:, out, w] + y_wout,
    }
    for name, forward in stages.items():
        gm, transcapacitance, corner = fit_stage(omega, forward)
        elements[name] = {"gm": gm, "transcapacitance": transcapacitance, "gate_corner": corner}
    return elements


# STAGE COEFFICIENTS FROM A TONE

def phasors(time, signal, frequencies):
    """Phasors of a signal at the given frequencies, by least squares on its own time points.

    The points need not be evenly spaced, so no resampling adds distortion. A phasor P stands
    for Re(P exp(j omega t)), and a constant is fitted beside them.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4 * len(frequencies) + 2:
        raise DataError("too few time points for the phasors")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return np.array([solution[2 * k - 1] - 1j * solution[2 * k] for k in range(1, len(frequencies) + 1)])


def harmonics(time, signal, frequency, count=5):
    """Phasors of harmonics 1 to count of a periodic signal."""
    return phasors(time, signal, [k * frequency for k in range(1, count + 1)])


def stage_coefficients(tones, frequency):
    """a1 and a3 of i = a1 v + a3 v^3 + ... from tones of two amplitudes.

    tones holds (time, drive, current) of each run, current being the current that the stage
    draws from its output node. Each run gives a3 + (5/4) a5 A^2, so the two amplitudes are
    extrapolated to zero.
    """
    if len(tones) != 2:
        raise DataError("the coefficients need tones of exactly two amplitudes")
    amplitudes, first, third = [], [], []
    for time, drive, current in tones:
        drive_phasor = harmonics(time, drive, frequency)[0]
        amplitude = abs(drive_phasor)
        if amplitude == 0:
            raise DataError("a tone run has no drive")
        rotation = drive_phasor / amplitude
        current_phasors = harmonics(time, current, frequency)
        a3 = 4 * (current_phasors[2] / rotation ** 3).real / amplitude ** 3
        a1 = (current_phasors[0] / rotation).real / amplitude - 0.75 * a3 * amplitude ** 2
        amplitudes.append(amplitude)
        first.append(a1)
        third.append(a3)
    small, large = np.array(amplitudes) ** 2
    if not large > 1.5 * small and not small > 1.5 * large:
        raise DataError("the two tone amplitudes are too close to extrapolate")
    a3 = (third[0] * large - third[1] * small) / (large - small)
    a1 = first[int(np.argmin(amplitudes))]
    return float(a1), float(a3)


def product_terms(patterns, terms, frequency):
    """Second- or third-order part of a current, as a sum of products of node voltages, from tones.

    Each product draws a conductive current a m(v) and a charge current d(q m(v))/dt, and the
    result is (a, q) for each product, named by its nodes (as "xxy" for v_x^2 v_y). Every term
    has the same order n, two or three. patterns holds, for each way of driving the ports, two
    runs at two amplitudes, each run being (time, voltages, current) with voltages a table of
    node name to samples. A product of n tones of phasors V1 to Vn has the n-th harmonic
    V1 ... Vn / 2^(n - 1), which the charge turns by j n omega. Each pattern is scaled by its
    largest drive and extrapolated to zero amplitude, as in stage_coefficients, and (a, q) are
    solved over every pattern by least squares. The result is refused where the patterns do
    not separate every term.
    """
    orders = {len(term) for term in terms}
    if not terms or len(orders) != 1 or not orders <= {2, 3}:
        raise DataError("every term is a product of two, or of three, node voltages")
    order = orders.pop()
    omega = 2 * math.pi * frequency
    rows, targets = [], []
    for pattern in patterns:
        if len(pattern) != 2:
            raise DataError("each drive pattern needs tones of exactly two amplitudes")
        scaled = []
        for time, voltages, current in pattern:
            missing = {node for term in terms for node in term} - set(voltages)
            if missing:
                raise DataError(f"a tone run lacks the voltages of {sorted(missing)}")
            drive = {node: harmonics(time, voltages[node], frequency)[0] for node in voltages}
            scale = max(abs(value) for value in drive.values())
            if scale == 0:
                raise DataError("a tone run has no drive")
            harmonic = harmonics(time, current, frequency)[order - 1]
            scaled.append((scale, {node: value / scale for node, value in drive.items()}, harmonic / scale ** order))
        (small, drive, low), (large, _, high) = sorted(scaled, key=lambda run: run[0])
        if not large ** 2 > 1.5 * small ** 2:
            raise DataError("the two tone amplitudes are too close to extrapolate")
        products = [np.prod([drive[node] for node in term]) / 2 ** (order - 1) for term in terms]
        rows.append(products + [1j * product for product in products])
        targets.append((low * large ** 2 - high * small ** 2) / (large ** 2 - small ** 2))
    rows, targets = np.array(rows), np.array(targets)
    system = np.concatenate([rows.real, rows.imag])
    target = np.concatenate([targets.real, targets.imag])
    if np.linalg.matrix_rank(system, tol=1e-3 * np.abs(system).max()) < 2 * len(terms):
        raise DataError("the drive patterns do not separate every term")
    solution, *_ = np.linalg.lstsq(system, target, rcond=None)
    count = len(terms)
    return {term: (float(solution[k]), float(solution[count + k] / (order * omega))) for k, term in enumerate(terms)}
