#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import model, netlist, rf, spice, wrdata  # noqa: E402
from hayloft.spice import environment  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREQUENCY = 2.4e9
TONE = 200e6
PORTS = ("x", "y", "w", "o")
PORT_CURRENTS = [f"i(vport_{port})" for port in PORTS]
TONE_NODES = {"x": "v(x)", "y": "v(y)", "w": "v(w)", "o": "v(out)"}
TONE_COLUMNS = [f"{name}|real" for name in (*TONE_NODES.values(), "i(vport_y)", "i(vport_w)", "i(vport_o)")]
GATE_VOLTAGES = ["v(xcore.g5p)", "v(xcore.g6n)"]
PASSIVE_CURRENTS = ["i(vl1_a)", "i(vl1_b)", "i(vout_a)", "i(vout_b)"]
# Stage, the port that holds its output, the port that drives its input, and its devices.
STAGES = {
    "matching": ("y", "x", "input", None),
    "cancelling": ("w", "x", "cancel", None),
    "combining_p": ("o", "y", "combine", "pfet"),
    "combining_n": ("o", "w", "combine", "nfet"),
}
# Third-order terms of the current drawn from each held port, as products of port voltages,
# the tone patterns of core.sp that separate them, and the parameter that each term becomes.
THIRD_ORDER = {
    "y": (("x", "y", "xq", "xi"), {"xxx": ("matching", "3"), "xxy": ("matching", "21"), "xyy": ("matching", "12"), "yyy": ("y", "3")}),
    "w": (("x", "w", "xq", "xi"), {"xxx": ("cancelling", "3"), "xxw": ("cancelling", "21"), "xww": ("cancelling", "12"), "www": ("w", "3")}),
    "o": (("y", "w", "o", "yq", "wq", "yi", "wi"), {
        "yyy": ("combining_p", "3"), "yyo": ("combining_p", "21"), "yoo": ("combining_p", "12"),
        "www": ("combining_n", "3"), "wwo": ("combining_n", "21"), "woo": ("combining_n", "12"),
        "ooo": ("out", "3")}),
}
# Second-order terms, from the second harmonic of the same tone patterns.
SECOND_ORDER = {
    "y": (("x", "y", "xq", "xi"), {"xx": ("matching", "2"), "xy": ("matching", "11"), "yy": ("y", "2")}),
    "w": (("x", "w", "xq", "xi"), {"xx": ("cancelling", "2"), "xw": ("cancelling", "11"), "ww": ("w", "2")}),
    "o": (("y", "w", "o", "yq", "wq", "yi", "wi"), {
        "yy": ("combining_p", "2"), "yo": ("combining_p", "11"),
        "ww": ("combining_n", "2"), "wo": ("combining_n", "11"), "oo": ("out", "2")}),
}
# Tones 1 to 50 MHz apart at 2.4 GHz, on a log scale, for the lowest IIP3.
SPACINGS = np.geomspace(1e6, 50e6, 18)
REPORTED_SPACINGS = {"1mhz": 1e6, "5mhz": 5e6, "20mhz": 20e6, "50mhz": 50e6}
LOW_BAND = 0.915e9
# Linear branches between the same two ports as each stage.
BRANCHES = {"matching": ("x_y", "rf1"), "cancelling": ("x_w", None), "combining_p": ("y_out", None), "combining_n": ("w_out", "rf2")}


# SIMULATION

def simulate(name, folder, header, cells, values=None, run_name=None):
    """Runs benches/model/NAME.sp on the given header and cells, in folder, and returns its log."""
    return spice.run_deck(BENCHES / f"{name}.sp", folder, header, cells, values, run_name)


# BLOCK PARAMETERS

def four_port(folder, sweep="admittance"):
    """Frequency and the (n, 4, 4) admittance of the core, column j from the run that drove port j."""
    columns = []
    frequency = None
    for port in PORTS:
        scale, currents = wrdata.read_wrdata(folder / f"{sweep}_{port}", PORT_CURRENTS)
        if frequency is not None and not np.array_equal(scale, frequency):
            raise DataError("the admittance runs have different sweeps")
        frequency = scale
        # A port source's current flows out of the core, so the core takes its negative.
        columns.append(np.array([-currents[name] for name in PORT_CURRENTS]).T)
    return frequency, np.stack(columns, axis=2)


def gate_voltages(folder):
    """Frequency and the (n, 2, 4) voltages at the gates of M5P and M6N, column j from the run that drove port j."""
    columns = []
    frequency = None
    for port in PORTS:
        scale, voltages = wrdata.read_wrdata(folder / f"gates_low_{port}", GATE_VOLTAGES)
        if frequency is not None and not np.array_equal(scale, frequency):
            raise DataError("the gate voltage runs have different sweeps")
        frequency = scale
        columns.append(np.array([voltages[name] for name in GATE_VOLTAGES]).T)
    return frequency, np.stack(columns, axis=2)


def passives(folder):
    """L1, the input shunt and the output network from their two-port runs."""
    scales, runs = [], []
    for side in ("a", "b"):
        scale, currents = wrdata.read_wrdata(folder / f"passive_{side}", PASSIVE_CURRENTS)
        scales.append(scale)
        runs.append({name: -value for name, value in currents.items()})
    if not np.array_equal(*scales):
        raise DataError("the passive runs have different sweeps")
    omega = 2 * math.pi * scales[0]
    resistance, inductance = model.fit_series(omega, -1 / runs[1]["i(vl1_a)"])
    in_side = model.fit_shunt(omega, runs[1]["i(vl1_b)"] + runs[1]["i(vl1_a)"])
    coupling = -runs[1]["i(vout_a)"]
    _, coupling_capacitance = model.fit_shunt(omega, coupling)
    out_side = model.fit_shunt(omega, runs[0]["i(vout_a)"] - coupling)
    termination = model.fit_shunt(omega, runs[1]["i(vout_b)"] - coupling)
    return {
        "l1": {"inductance": inductance, "resistance": resistance},
        "output": {
            "coupling_capacitance": coupling_capacitance,
            "termination_conductance": termination[0],
            "termination_capacitance": termination[1],
        },
    }, in_side, out_side


def stage_noise(folder, cells, temperature_c):
    """Channel noise of each stage at its own shorted output, as gamma over its gm, at 2.4 GHz."""
    text = Path(cells).read_text()
    stages = netlist.core_stages(cells)
    models = {name: device for name, (_, device) in netlist.instance_nets(text, "lna_core").items()}
    densities = {}
    for stage, (port, _, group, kind) in STAGES.items():
        names, data = wrdata.read_table(folder / f"noise_{port}")
        frequency = data[:, 0]
        total = np.zeros_like(frequency)
        found = 0
        for column, name in enumerate(names):
            match = re.fullmatch(r"onoise\.m\.xcore\.([^.]+)\.m[^.]+", name)
            if not match or stages.get(match[1]) != group:
                continue
            if not models[match[1]].endswith("fet_01v8") or kind and kind not in models[match[1]]:
                continue
            total += data[:, column]
            found += 1
        if not found:
            raise DataError(f"noise_{port} holds no transistor of the {stage} stage")
        densities[stage] = rf.value_at(frequency, total, FREQUENCY)
    thermal = 4 * rf.BOLTZMANN * (temperature_c + 273.15)
    return densities, thermal


def tone_runs(folder, port, pattern):
    """Both amplitudes of a tone pattern, as (time, port voltages, current drawn from the port)."""
    runs = []
    for level in (1, 2):
        time, columns = wrdata.read_wrdata(folder / f"tone_{pattern}{level}", TONE_COLUMNS)
        # Only the last four of eight periods are read, once the ports have settled.
        keep = time >= time[-1] - 4 / TONE * (1 + 1e-9)
        voltages = {node: columns[name][keep] for node, name in TONE_NODES.items()}
        runs.append((time[keep], voltages, -columns[f"i(vport_{port})"][keep]))
    return runs


def single_drive(runs, node):
    return [(time, voltages[node], current) for time, voltages, current in runs]


def branch_conductance(elements, stage, frequency):
    branch, feedback = BRANCHES[stage]
    conductance = elements[branch]["conductance"]
    if feedback:
        omega = 2 * math.pi * frequency
        resistor = elements[feedback]
        conductance += (1 / (resistor["resistance"] + 1 / (1j * omega * resistor["capacitance"]))).real
    return conductance


def parameters(folder, header, cells, temperature_c):
    simulate("core", folder, header, cells)
    simulate("passives", folder, header, cells)

    frequency, matrix = four_port(folder)
    elements = model.core_elements(frequency, matrix)
    outer, in_side, out_side = passives(folder)
    elements.update(outer)
    elements["x"]["conductance"] += in_side[0]
    elements["x"]["capacitance"] += in_side[1]
    elements["out"]["conductance"] += out_side[0]
    elements["out"]["capacitance"] += out_side[1]
    elements["output"]["shunt_conductance"], elements["output"]["shunt_capacitance"] = out_side
    for name, sweep in (("core_low", "admittance_low"), ("core_high", "admittance_high")):
        elements[name] = model.admittance_table(*four_port(folder, sweep))
    elements["gates_low"] = model.admittance_table(*gate_voltages(folder))

    densities, thermal = stage_noise(folder, cells, temperature_c)
    for stage, (port, drive, _, _) in STAGES.items():
        elements[stage]["gamma"] = densities[stage] / (thermal * elements[stage]["gm"])
        a1, _ = model.stage_coefficients(single_drive(tone_runs(folder, port, drive), drive), TONE)
        # The held port also carries the linear branch beside the stage, which is added back.
        a1 += branch_conductance(elements, stage, TONE)
        # A gate corner turns the forward term at the tone, and a1 is its in-phase part.
        in_phase = model.forward_admittance(elements, stage, TONE).real
        if abs(a1 - in_phase) > 0.05 * in_phase:
            raise DataError(f"{stage}: a1 of {a1 * 1e3:.2f} mS from the tones is not the in-phase forward term of "
                            f"{in_phase * 1e3:.2f} mS at {TONE / 1e6:g} MHz")
        elements[stage]["a1"] = a1
    for port, (patterns, terms) in THIRD_ORDER.items():
        found = model.product_terms([tone_runs(folder, port, pattern) for pattern in patterns], list(terms), TONE)
        for term, (block, order) in terms.items():
            elements[block]["a" + order], elements[block]["q" + order] = found[term]
    for port, (patterns, terms) in SECOND_ORDER.items():
        found = model.product_terms([tone_runs(folder, port, pattern) for pattern in patterns], list(terms), TONE)
        for term, (block, order) in terms.items():
            elements[block]["a" + order], elements[block]["q" + order] = found[term]
    elements["temperature_c"] = temperature_c
    return elements


# TRANSISTORS

def transistors(folder, header, cells):
    simulate("amplifier", folder, header, cells)
    frequency, ports = wrdata.read_wrdata(folder / "amplifier", ["v(rfin)", "v(rfout)"])
    names, noise = wrdata.read_table(folder / "amplifier_noise")
    if names != ["frequency", "inoise_spectrum"]:
        raise DataError(f"amplifier_noise holds {names}")
    s21 = 2 * rf.value_at(frequency, ports["v(rfout)"], FREQUENCY)
    s11 = 2 * rf.value_at(frequency, ports["v(rfin)"], FREQUENCY) - 1
    nf_db = rf.value_at(noise[:, 0], rf.noise_figure_db(noise[:, 1]), FREQUENCY)
    return {"s21_db": float(rf.db20(s21)), "s11_db": float(rf.db20(s11)), "nf_db": float(nf_db)}


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    cells = Path(environment("SIGNOFF_NETLIST")).resolve()
    temperature_c = float(environment("SIGNOFF_TEMP"))

    path = folder / "model_parameters.json"
    model.write_parameters(path, parameters(folder, header, cells, temperature_c))
    found = model.load_parameters(path)
    response = model.respond(found, FREQUENCY)
    measured = transistors(folder, header, cells)
    spacing_iip3 = {name: model.iip3_dbm(found, FREQUENCY, spacing) for name, spacing in REPORTED_SPACINGS.items()}
    lowest = min(model.iip3_dbm(found, FREQUENCY, spacing) for spacing in SPACINGS)

    wrdata.print_figures({
        "s21_error_db": abs(response.s21_db - measured["s21_db"]),
        "iip3_dbm": min(lowest, *spacing_iip3.values()),
        **{f"iip3_{name}_dbm": value for name, value in spacing_iip3.items()},
        "iip3_0g915_20mhz_dbm": model.iip3_dbm(found, LOW_BAND, 20e6),
        "h2_0g915_dbc": model.second_harmonic_dbc(found, LOW_BAND, -30.0),
        "iip3_quasi_static_dbm": response.iip3_dbm,
        "s21_db": response.s21_db,
        "nf_db": response.nf_db,
        "s11_db": response.s11_db,
        "s21_transistor_db": measured["s21_db"],
        "nf_transistor_db": measured["nf_db"],
        "s11_transistor_db": measured["s11_db"],
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
