import copy
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hayloft import model
from hayloft.rf import BOLTZMANN, T0, Z0
from hayloft.spice import SPICEINIT
from hayloft.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELSIUS_T0 = T0 - 273.15
CUBIC = {"a3": 0.0, "a21": 0.0, "a12": 0.0, "q3": 0.0, "q21": 0.0, "q12": 0.0, "a2": 0.0, "a11": 0.0, "q2": 0.0, "q11": 0.0}
QUIET = {"a2": 0.0, "q2": 0.0, "a3": 0.0, "q3": 0.0}
LOW_BAND = np.geomspace(0.5e6, 100e6, 12)
HIGH_BAND = np.linspace(1.6e9, 5e9, 18)


def load_linearity_script():
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    try:
        spec = importlib.util.spec_from_file_location("model_linearity", ROOT / "benches" / "model" / "linearity.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "benches" / "model"))
    return module


def load_run_script():
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_tables(parameters, low=None):
    """Measured four-port tables built from the lumped elements, low replacing some of them at low frequency."""
    low_elements = copy.deepcopy(parameters)
    for block, values in (low or {}).items():
        low_elements[block].update(values)
    parameters["core_low"] = model.admittance_table(LOW_BAND, synthetic_core(LOW_BAND, low_elements))
    parameters["core_high"] = model.admittance_table(HIGH_BAND, synthetic_core(HIGH_BAND, parameters))
    parameters["gates_low"] = model.admittance_table(LOW_BAND, following_gates())
    return parameters


def following_gates(combining_p=1.0, combining_n=1.0):
    """Gates of M5P and M6N at the difference frequencies, each following its input node by the given factor."""
    gates = np.zeros((len(LOW_BAND), 2, 4), dtype=complex)
    gates[:, 0, 1] = combining_p
    gates[:, 1, 2] = combining_n
    return gates


def single_stage(gm=0.06, output_resistance=1000.0, feedback=700.0, gamma=1.0):
    """The matching pair alone, a common-source stage with RF1, read at Y through an ideal M5P."""
    idle = {"conductance": 0.0, "capacitance": 0.0}
    silent = {"gm": 0.0, "transcapacitance": 0.0, "gamma": 0.0, "a1": 0.0, **CUBIC}
    return with_tables({
        "temperature_c": CELSIUS_T0,
        "l1": {"inductance": 0.0, "resistance": 0.0},
        "x": dict(idle),
        "y": {"conductance": 1 / output_resistance, "capacitance": 0.0, **QUIET},
        "w": {"conductance": 1e-3, "capacitance": 0.0, **QUIET},
        "out": {**idle, **QUIET},
        "x_y": dict(idle),
        "x_w": dict(idle),
        "y_out": dict(idle),
        "w_out": dict(idle),
        "rf1": {"resistance": feedback, "capacitance": 1.0},
        "rf2": {"resistance": 1e15, "capacitance": 1.0},
        "matching": {"gm": gm, "transcapacitance": 0.0, "gamma": gamma, "a1": gm, **CUBIC},
        "cancelling": dict(silent),
        "combining_p": {"gm": 0.02, "transcapacitance": 0.0, "gamma": 0.0, "a1": 0.02, **CUBIC},
        "combining_n": dict(silent),
        "output": {"coupling_capacitance": 1.0, "termination_conductance": 0.0, "termination_capacitance": 0.0,
                   "shunt_conductance": 0.0, "shunt_capacitance": 0.0},
    })


# SINGLE STAGE WITH FEEDBACK

@pytest.mark.parametrize("gm, output_resistance, feedback", [(0.06, 1000.0, 700.0), (0.03, 3000.0, 400.0)])
def test_feedback_stage_closed_forms(gm, output_resistance, feedback):
    parameters = single_stage(gm, output_resistance, feedback, gamma=1.2)
    response = model.respond(model.checked_parameters(parameters), 1e9)
    g_source, g_feedback, g_output = 1 / Z0, 1 / feedback, 1 / output_resistance

    input_resistance = (feedback + output_resistance) / (1 + gm * output_resistance)
    assert 1 / response.input_admittance.real == pytest.approx(input_resistance, rel=1e-6)
    assert abs(response.input_admittance.imag) < 1e-9

    gain = (gm - g_feedback) / (g_output + g_feedback)
    assert response.gain_y == pytest.approx(gain, rel=1e-6)

    # S21 through the ideal M5P into the 50 ohm load
    s21 = 2 * g_source / (g_source + 1 / input_resistance) * 0.02 * gain * Z0
    assert response.s21 == pytest.approx(s21, rel=1e-6)

    excess = (1.2 * gm * (g_source + g_feedback) ** 2 + g_feedback * (g_source + gm) ** 2) / (g_source * (gm - g_feedback) ** 2)
    assert response.noise_factor == pytest.approx(1 + excess, rel=1e-6)
    assert response.noise_terms["rf1"] == pytest.approx(g_feedback * (g_source + gm) ** 2 / (g_source * (gm - g_feedback) ** 2), rel=1e-6)


def test_feedback_noise_tends_to_source_over_feedback():
    response = model.respond(model.checked_parameters(single_stage(gm=1e3, gamma=0.0)), 1e9)
    assert response.noise_factor == pytest.approx(1 + Z0 / 700.0, rel=1e-3)


def test_l1_loss_term_follows_its_temperature():
    parameters = single_stage()
    parameters["l1"]["resistance"] = 5.0
    parameters["temperature_c"] = 105.0
    response = model.respond(model.checked_parameters(parameters), 1e9)
    assert response.noise_terms["l1"] == pytest.approx(5.0 * (105.0 + 273.15) / (Z0 * T0), rel=1e-9)


# CANCELLATION

def cancelling_amplifier(inductance):
    parameters = single_stage(gm=0.03, output_resistance=1500.0, feedback=700.0, gamma=1.5)
    parameters["l1"] = {"inductance": inductance, "resistance": 2.0}
    parameters["x"]["conductance"] = 2e-4
    parameters["w"]["conductance"] = 4e-3
    parameters["rf2"] = {"resistance": 1300.0, "capacitance": 1.0}
    parameters["cancelling"] = {"gm": 0.04, "transcapacitance": 0.0, "gamma": 1.5, "a1": 0.04, **CUBIC}
    parameters["combining_p"]["gm"] = 0.009
    return parameters


def set_cancelling_gm6(parameters, frequency):
    """gm6 from (gm6 - 1/RF2) A_Wsc = gm5 (1 + RF1 (Y_S + Y_X)), with a transcapacitance for its phase."""
    omega = 2 * math.pi * frequency
    y_source = 1 / (Z0 + parameters["l1"]["resistance"] + 1j * omega * parameters["l1"]["inductance"])
    y_f2 = 1 / parameters["rf2"]["resistance"]
    gain_w = parameters["cancelling"]["gm"] / (parameters["w"]["conductance"] + y_f2)
    rf1 = parameters["rf1"]["resistance"]
    gm6 = y_f2 + parameters["combining_p"]["gm"] * (1 + rf1 * (y_source + parameters["x"]["conductance"])) / gain_w
    parameters["combining_n"].update(gm=gm6.real, transcapacitance=-gm6.imag / omega, gamma=1.0)


@pytest.mark.parametrize("inductance", [0.0, 3.3e-9])
def test_cancellation_removes_the_matching_pair_noise(inductance):
    parameters = cancelling_amplifier(inductance)
    set_cancelling_gm6(parameters, 2.4e9)
    response = model.respond(model.checked_parameters(parameters), 2.4e9)
    assert response.cancellation == pytest.approx(1, abs=1e-9)
    assert response.noise_terms["matching"] < 1e-12
    assert response.noise_terms["cancelling"] > 0.01


def test_cancellation_off_by_a_tenth_leaves_noise():
    parameters = cancelling_amplifier(3.3e-9)
    set_cancelling_gm6(parameters, 2.4e9)
    parameters["combining_n"]["gm"] *= 1.1
    response = model.respond(model.checked_parameters(parameters), 2.4e9)
    assert abs(response.cancellation - 1) > 0.05
    assert response.noise_terms["matching"] > 1e-4


def test_real_source_admittance_misses_with_l1():
    parameters = cancelling_amplifier(3.3e-9)
    parameters["l1"]["inductance"] = 0.0
    set_cancelling_gm6(parameters, 2.4e9)
    parameters["l1"]["inductance"] = 3.3e-9
    response = model.respond(model.checked_parameters(parameters), 2.4e9)
    assert response.noise_terms["matching"] > 1e-3


# THIRD-ORDER INTERCEPT

@pytest.mark.parametrize("a1, a3", [(0.04, -0.05), (0.01, 0.3)])
def test_intercept_of_a_pure_cubic(a1, a3):
    assert model.intercept_amplitude(a1, a3) ** 2 == pytest.approx(4 / 3 * abs(a1 / a3), rel=1e-12)


def test_intercept_without_a_cubic_fails():
    with pytest.raises(ValueError):
        model.intercept_amplitude(0.04, 0.0)


def cubic_path(a3):
    """Only the cancelling pair reaches OUT, and only it distorts."""
    parameters = cancelling_amplifier(0.0)
    parameters["combining_p"]["gm"] = 0.0
    parameters["combining_n"].update(gm=0.016, a1=0.016)
    parameters["cancelling"]["a3"] = a3
    return model.checked_parameters(parameters)


@pytest.mark.parametrize("a3", [-0.05, 0.12])
def test_amplifier_intercept_of_a_single_cubic_stage(a3):
    parameters = cubic_path(a3)
    response = model.respond(parameters, 1e9)
    y_source = 1 / (Z0 + parameters["l1"]["resistance"])
    at_x = model.intercept_amplitude(parameters["cancelling"]["gm"], a3)
    at_source = at_x * abs(y_source + response.input_admittance) / y_source
    expected = 10 * math.log10(at_source ** 2 / (8 * Z0) / 1e-3)
    assert response.iip3_dbm == pytest.approx(expected, abs=1e-6)


def test_doubled_cubic_lowers_the_intercept_by_3_db():
    once = model.respond(cubic_path(-0.05), 1e9).iip3_dbm
    twice = model.respond(cubic_path(-0.1), 1e9).iip3_dbm
    assert once - twice == pytest.approx(10 * math.log10(2), abs=1e-9)


# COEFFICIENT EXTRACTION

def polynomial_tone(amplitude, a1, a2, a3, a5, frequency=200e6, phase=0.7, seed=3):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0, 4 / frequency, 700))
    drive = amplitude * np.cos(2 * math.pi * frequency * time + phase)
    slope = -amplitude * 2 * math.pi * frequency * np.sin(2 * math.pi * frequency * time + phase)
    current = 1e-3 + a1 * drive + a2 * drive ** 2 + a3 * drive ** 3 + a5 * drive ** 5 + 0.2e-12 * slope
    return time, drive, current


@pytest.mark.parametrize("a1, a3", [(0.027, -0.019), (0.009, 0.0007)])
def test_coefficients_of_a_known_polynomial(a1, a3):
    tones = [polynomial_tone(amplitude, a1, 0.3, a3, 2.0) for amplitude in (0.02, 0.04)]
    found_a1, found_a3 = model.stage_coefficients(tones, 200e6)
    assert found_a1 == pytest.approx(a1, rel=1e-3)
    assert found_a3 == pytest.approx(a3, abs=2e-3 * abs(a3) + 1e-6)


def test_coefficients_need_two_distinct_amplitudes():
    tones = [polynomial_tone(0.02, 0.02, 0.0, -0.5, 0.0) for _ in range(2)]
    with pytest.raises(DataError):
        model.stage_coefficients(tones, 200e6)


def test_harmonics_of_a_known_signal():
    time = np.linspace(0, 20e-9, 401)
    signal = 0.5 + 2 * np.cos(2 * math.pi * 200e6 * time - 0.3) + 0.1 * np.sin(3 * 2 * math.pi * 200e6 * time)
    phasors = model.harmonics(time, signal, 200e6)
    assert phasors[0] == pytest.approx(2 * np.exp(-0.3j), abs=1e-9)
    assert phasors[2] == pytest.approx(-0.1j, abs=1e-9)
    assert abs(phasors[1]) < 1e-9


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text((CASES / "cubic_stage.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Compatibility modes selected: hs a" in result.stdout
    return folder


def test_tone_bench_recovers_a_known_cubic_stage(cubic_run):
    run = load_run_script()
    a1, a3 = model.stage_coefficients(run.single_drive(run.tone_runs(cubic_run, "y", "x"), "x"), run.TONE)
    assert a1 == pytest.approx(0.02, rel=2e-3)
    assert a3 == pytest.approx(-0.5, rel=0.02)


def test_tone_bench_recovers_the_output_terms(cubic_run):
    run = load_run_script()
    patterns = [run.tone_runs(cubic_run, "y", pattern) for pattern in ("x", "y", "xq", "xi")]
    found = model.product_terms(patterns, ["xxx", "xxy", "xyy", "yyy"], run.TONE)
    assert found["xxx"][0] == pytest.approx(-0.5, rel=0.01)
    assert found["xxx"][1] == pytest.approx(50e-12, rel=0.02)
    assert found["xxy"][0] == pytest.approx(0.3, rel=0.05)
    assert found["xyy"][0] == pytest.approx(-0.2, rel=0.05)
    assert found["yyy"][0] == pytest.approx(0.1, rel=0.01)
    assert abs(found["yyy"][1]) < 1e-12


def test_missing_tone_file_fails(cubic_run, tmp_path):
    run = load_run_script()
    (tmp_path / "tone_x1").write_text((cubic_run / "tone_x1").read_text())
    with pytest.raises(DataError):
        run.tone_runs(tmp_path, "y", "x")


# THIRD-ORDER TERMS WITH THE OUTPUT SWINGING

def two_tone_product(function, v, u, samples=4096):
    """Phasor at 2 f1 - f2 of function(v(t), u(t)) for two equal tones, by a discrete Fourier sum."""
    time = np.arange(samples) / samples
    first, second = 40, 41
    carrier = np.exp(2j * math.pi * first * time) + np.exp(2j * math.pi * second * time)
    signal = function((v * carrier).real, (u * carrier).real)
    return 2 * np.mean(signal * np.exp(-2j * math.pi * (2 * first - second) * time))


@pytest.mark.parametrize("a3, a21, a12, v, u", [
    (-0.05, 0.0, 0.0, 0.3 - 0.1j, 0.0),
    (0.0, 0.2, 0.0, 0.1 + 0.2j, -0.5 + 0.9j),
    (0.0, 0.0, -0.7, 0.25j, 1.1 - 0.4j),
    (0.03, -0.1, 0.4, -0.2 + 0.05j, 0.3 + 0.7j),
])
def test_intermodulation_of_a_known_cubic(a3, a21, a12, v, u):
    def cubic(input, output):
        return a3 * input ** 3 + a21 * input ** 2 * output + a12 * input * output ** 2
    assert model.intermodulation(a3, a21, a12, v, u) == pytest.approx(two_tone_product(cubic, v, u), abs=1e-12)


def pattern_runs(coefficients, charges, drives, frequency=200e6, fifth=1.5, seed=5):
    """Runs at 20 and 40 mV of i = sum of a m(v) + d(q m(v))/dt over the products m, with a fifth-order term."""
    generator = np.random.default_rng(seed)
    omega = 2 * math.pi * frequency
    runs = []
    for amplitude in (0.02, 0.04):
        time = np.sort(generator.uniform(0, 4 / frequency, 900))
        phasors = {node: amplitude * drives.get(node, 0) for node in "xy"}
        voltages = {node: (phasor * np.exp(1j * omega * time)).real for node, phasor in phasors.items()}
        slopes = {node: (1j * omega * phasor * np.exp(1j * omega * time)).real for node, phasor in phasors.items()}
        current = 0.02 * voltages["x"] + 3e-3 * voltages["y"] + fifth * voltages["x"] ** 5
        for term in coefficients:
            product = np.prod([voltages[node] for node in term], axis=0)
            slope = sum(slopes[node] * np.prod([voltages[other] for other in term[:k] + term[k + 1:]], axis=0)
                        for k, node in enumerate(term))
            current = current + coefficients[term] * product + charges[term] * slope
        runs.append((time, voltages, current))
    return runs


STAGE_TERMS = {"xxx": -0.02, "xxy": 0.01, "xyy": -0.3, "yyy": 0.008}
STAGE_CHARGES = {"xxx": -1e-11, "xxy": 2e-11, "xyy": 0.0, "yyy": -4e-12}
STAGE_PATTERNS = ({"x": 1}, {"y": 1}, {"x": 1, "y": -1j}, {"x": 1, "y": 1})


@pytest.mark.parametrize("sign", [1, -1])
def test_third_order_terms_of_a_known_stage(sign):
    terms = {term: sign * value for term, value in STAGE_TERMS.items()}
    charges = {term: -sign * value for term, value in STAGE_CHARGES.items()}
    patterns = [pattern_runs(terms, charges, drives) for drives in STAGE_PATTERNS]
    found = model.product_terms(patterns, list(terms), 200e6)
    for term in terms:
        assert found[term][0] == pytest.approx(terms[term], abs=1e-3 * abs(terms[term]) + 1e-5), term
        assert found[term][1] == pytest.approx(charges[term], abs=1e-3 * abs(charges[term]) + 2e-14), term


def test_third_order_terms_need_a_pattern_that_separates_them():
    patterns = [pattern_runs(STAGE_TERMS, STAGE_CHARGES, drives) for drives in STAGE_PATTERNS[:3]]
    with pytest.raises(DataError, match="separate"):
        model.product_terms(patterns, list(STAGE_TERMS), 200e6)


def test_third_order_terms_need_two_amplitudes():
    patterns = [pattern_runs(STAGE_TERMS, STAGE_CHARGES, drives)[:1] for drives in STAGE_PATTERNS]
    with pytest.raises(DataError, match="two amplitudes"):
        model.product_terms(patterns, list(STAGE_TERMS), 200e6)


def test_third_order_terms_need_every_voltage():
    patterns = [pattern_runs(STAGE_TERMS, STAGE_CHARGES, drives) for drives in STAGE_PATTERNS]
    patterns[2] = [(time, {"x": voltages["x"]}, current) for time, voltages, current in patterns[2]]
    with pytest.raises(DataError, match="lacks"):
        model.product_terms(patterns, list(STAGE_TERMS), 200e6)


def output_cubic_path(**coefficients):
    """The cubic path, its third-order terms set by coefficients of the cancelling stage and node W."""
    parameters = cubic_path(0.0)
    parameters["rf2"]["resistance"] = 1e15
    for key, value in coefficients.items():
        block, name = key.split("_")
        parameters["w" if block == "w" else "cancelling"][name] = value
    return model.checked_parameters(parameters)


def test_charge_term_reads_as_its_conductance_times_omega():
    frequency = 1e9
    conductive = model.respond(output_cubic_path(stage_a3=-0.05), frequency).iip3_dbm
    charge = model.respond(output_cubic_path(stage_q3=-0.05 / (2 * math.pi * frequency)), frequency).iip3_dbm
    assert charge == pytest.approx(conductive, abs=1e-9)


def test_output_terms_follow_the_phasors_at_x_and_w():
    """With a12 and W's own a3 only, and no RF2, the intercept follows the phasors at X and W."""
    frequency = 1e9
    parameters = output_cubic_path(stage_a12=0.4, w_a3=-0.02)
    response = model.respond(parameters, frequency)
    reference = model.respond(output_cubic_path(stage_a3=-0.05), frequency)
    y_source = 1 / (Z0 + parameters["l1"]["resistance"])
    v_x = y_source / (y_source + response.input_admittance)
    ratio = 10 ** ((reference.iip3_dbm - response.iip3_dbm) / 10)
    v_w = -response.gain_w * v_x
    drawn = model.intermodulation(0, 0, 0.4, v_x, v_w) + model.intermodulation(-0.02, 0, 0, v_w, 0)
    assert ratio == pytest.approx(abs(drawn) / abs(model.intermodulation(-0.05, 0, 0, v_x, 0)), rel=1e-6)


# SECOND-ORDER TERMS AND THE TONE SPACING

G_W, G_OUT = 4e-3, 1 / Z0   # W alone in the band, OUT loaded by the 50 ohm termination


def cascade(a2=0.03, a3=-0.05, a2_next=0.04, low_conductance=G_W):
    """The cancelling pair (a2, a3) into W, read at OUT through M6N (a2_next), with nothing else.

    X sees the source alone, so v_X is the source EMF, and W is a conductance that is
    low_conductance at the difference frequency and G_W elsewhere.
    """
    parameters = single_stage()
    parameters["rf1"]["resistance"] = 1e15
    parameters["matching"].update(gm=1e-12, a1=1e-12)
    parameters["combining_p"].update(gm=1e-12, a1=1e-12)
    parameters["w"]["conductance"] = G_W
    parameters["cancelling"].update(gm=0.04, a1=0.04, a2=a2, a3=a3)
    parameters["combining_n"].update(gm=0.016, a1=0.016, a2=a2_next)
    return model.checked_parameters(with_tables(parameters, {"w": {"conductance": low_conductance}}))


def cascade_intercept(a2, a3, a2_next, low_conductance=G_W):
    """IIP3 (dBm) by hand: W carries -(gm v + a2 v^2 + a3 v^3) / G, and M6N adds a2_next v_W^2 at OUT.

    The product at 2 f1 - f2 has v_W(2 f1) v_W(f2)* and v_W(f1) v_W(f2 - f1)*, with v_W(2 f1)
    half of a2 v^2 and v_W(f2 - f1) all of it, each over the conductance at its own frequency.
    """
    gm, gm6 = 0.04, 0.016
    mixed = a2_next * gm * a2 / G_W * (1 / (2 * G_W) + 1 / low_conductance)
    product = abs(-0.75 * gm6 * a3 / G_W + mixed)
    fundamental = gm6 * gm / G_W
    return 10 * math.log10(fundamental / product / (8 * Z0) / 1e-3)


@pytest.mark.parametrize("a2, a3, a2_next", [(0.03, -0.05, 0.04), (-0.02, -0.05, 0.04), (0.03, 0.02, -0.06), (0.0, -0.05, 0.04)])
def test_cascade_intercept_by_hand(a2, a3, a2_next):
    parameters = cascade(a2, a3, a2_next)
    for spacing in (1e6, 20e6):
        assert model.iip3_dbm(parameters, 1e9, spacing) == pytest.approx(cascade_intercept(a2, a3, a2_next), abs=1e-4)


def test_cascade_with_flat_impedances_is_the_composed_polynomial():
    """With W flat in frequency, the cubic of the composition is g6 a3 / G - 2 a2_next gm a2 / G^2."""
    a2, a3, a2_next = 0.03, -0.05, 0.04
    cubic = -0.016 * a3 / G_W + 2 * a2_next * 0.04 * a2 / G_W ** 2
    amplitude_squared = 4 / 3 * (0.016 * 0.04 / G_W) / abs(cubic)
    expected = 10 * math.log10(amplitude_squared / (8 * Z0) / 1e-3)
    assert model.iip3_dbm(cascade(a2, a3, a2_next), 1e9, 5e6) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("low_conductance", [G_W / 5, G_W * 3])
def test_difference_frequency_term_follows_its_own_impedance(low_conductance):
    parameters = cascade(low_conductance=low_conductance)
    expected = cascade_intercept(0.03, -0.05, 0.04, low_conductance)
    assert model.iip3_dbm(parameters, 1e9, 20e6) == pytest.approx(expected, abs=1e-4)
    # a slip of a factor of 2 or a sign in either mixed term moves the intercept by far more
    for wrong in (cascade_intercept(0.03, -0.05, 0.04, low_conductance / 2), cascade_intercept(0.03, -0.05, 0.04, -low_conductance),
                  cascade_intercept(0.03, -0.05, 0.04, 2 * low_conductance)):
        assert abs(model.iip3_dbm(parameters, 1e9, 20e6) - wrong) > 0.3


@pytest.mark.parametrize("corner", [None, 30e6])
def test_products_of_a_cascade_with_phase_by_hand(corner):
    """The same cascade behind a resonant input and with a capacitance at W, product by product.

    Every phasor is complex and differs between f1 and f2, so a conjugate on the wrong side, a
    swapped tone or a lost half moves a product. With a corner, M6N's gate follows W at the
    difference frequency through a high pass at that corner.
    """
    a2, a3, a2_next, gm, gm6 = 0.03, -0.05, 0.04, 0.04, 0.016
    parameters = single_stage()
    parameters["rf1"]["resistance"] = 1e15
    parameters["l1"]["inductance"] = 33e-9
    parameters["x"]["capacitance"] = 0.77e-12
    parameters["matching"].update(gm=1e-12, a1=1e-12)
    parameters["combining_p"].update(gm=1e-12, a1=1e-12)
    parameters["w"].update(conductance=G_W, capacitance=0.4e-12)
    parameters["cancelling"].update(gm=gm, a1=gm, a2=a2, a3=a3)
    parameters["combining_n"].update(gm=gm6, a1=gm6, a2=a2_next)
    parameters = model.checked_parameters(with_tables(parameters, {"w": {"conductance": G_W / 5}}))
    first, spacing = 1e9, float(LOW_BAND[10])  # on the table's own points, where it holds no interpolation error
    gate = 1
    if corner:
        ratio = 1j * LOW_BAND / corner
        follows = ratio / (1 + ratio)
        parameters["gates_low"] = model.admittance_table(LOW_BAND, following_gates(combining_n=0.9 * follows / follows[-1]))
        gate = follows[10] / follows[-1]

    def at_x(frequency):
        omega = 2 * math.pi * frequency
        return 1 / (1 + (Z0 + 1j * omega * 33e-9) * 1j * omega * 0.77e-12)

    def y_w(frequency):
        return (G_W / 5 if frequency < 1e8 else G_W) + 2j * math.pi * frequency * 0.4e-12

    def at_out(frequency, drawn):
        z_co = 1 / (2j * math.pi * frequency)
        return -drawn * (z_co + Z0) / (1 + z_co / Z0)

    second = first + spacing
    products = model.intermodulation_products(parameters, first, spacing)
    difference = -a2 * at_x(second) * at_x(first).conjugate() / y_w(spacing) * gate
    intercepts = []
    for tone_a, tone_b, name, beat in ((first, second, "lower", difference.conjugate()), (second, first, "upper", difference)):
        v_xa, v_xb = at_x(tone_a), at_x(tone_b)
        v_wa, v_wb = -gm * v_xa / y_w(tone_a), -gm * v_xb / y_w(tone_b)
        product = 2 * tone_a - tone_b
        harmonic = -a2 * v_xa ** 2 / 2 / y_w(2 * tone_a)
        v_w = -0.75 * a3 * v_xa ** 2 * v_xb.conjugate() / y_w(product)
        drawn = gm6 * v_w + a2_next * (harmonic * v_wb.conjugate() + v_wa * beat)
        assert products[name] == pytest.approx(at_out(product, drawn), rel=1e-6), name
        intercepts.append(10 * math.log10(abs(products["first"] * products["second"]) ** 0.5 / abs(at_out(product, drawn)) / (8 * Z0) / 1e-3))
    assert abs(intercepts[0] - intercepts[1]) > 0.2
    assert model.iip3_dbm(parameters, first, spacing) == pytest.approx(sum(intercepts) / 2, abs=1e-5)
    assert products["first"] == pytest.approx(at_out(first, gm6 * (-gm * at_x(first) / y_w(first))), rel=1e-6)


@pytest.mark.parametrize("stage, node", [("combining_n", "w"), ("matching", "x")])
def test_second_order_currents_of_known_phasors(stage, node):
    """second_order against a discrete Fourier sum of a2 v^2 + a11 v u and a node's a2 u^2, at the sum and difference."""
    output = model.STAGE_OUTPUTS[stage]
    parameters = cascade(a2=0.0, a2_next=0.0)
    parameters[stage].update(a2=0.07, a11=-0.4)
    parameters[output]["a2"] = 0.03
    first = {"x": 0.3 - 0.2j, "y": -0.5 + 1.1j, "w": 0.8 + 0.4j, "out": -1.3 - 0.6j}
    second = {"x": -0.1 + 0.4j, "y": 0.9 - 0.3j, "w": -0.2 + 0.7j, "out": 0.5 + 1.2j}
    time = np.arange(4096) / 4096

    def wave(phasors, name, bins):
        return (phasors[name] * np.exp(2j * math.pi * bins * time)).real

    v = wave(first, node, 40) + wave(second, node, 47)
    u = wave(first, output, 40) + wave(second, output, 47)
    current = 0.07 * v ** 2 - 0.4 * v * u + 0.03 * u ** 2

    def phasor(bins):
        return 2 * np.mean(current * np.exp(-2j * math.pi * bins * time))

    sum_found = model.second_order(parameters, first, second, 0.0)[output]
    difference_found = model.second_order(parameters, second, model.conjugate(first), 0.0)[output]
    assert sum_found == pytest.approx(phasor(87), abs=1e-12)
    assert difference_found == pytest.approx(phasor(7), abs=1e-12)


def test_second_order_terms_leave_the_quasi_static_intercept_alone():
    parameters = cascade()
    static = cascade(a2=0.0)
    assert model.respond(parameters, 1e9).iip3_dbm == pytest.approx(model.respond(static, 1e9).iip3_dbm, abs=1e-9)
    assert model.iip3_dbm(static, 1e9, 1e6) == pytest.approx(model.respond(static, 1e9).iip3_dbm, abs=1e-4)


@pytest.mark.parametrize("a2, a2_next", [(0.03, 0.0), (0.0, 0.04), (0.03, 0.04), (-0.03, 0.04)])
def test_second_harmonic_by_hand(a2, a2_next):
    """OUT at 2f draws gm6 v_W(2f) + a2_next v_W^2 / 2, with v_W(2f) = -a2 E^2 / (2 G_W)."""
    gm, gm6, available = 0.04, 0.016, -30.0
    amplitude = math.sqrt(8 * Z0 * 1e-3 * 10 ** (available / 10))
    v_w = -gm * amplitude / G_W
    harmonic = abs(-gm6 * a2 * amplitude ** 2 / (2 * G_W) + a2_next * v_w ** 2 / 2)
    expected = 20 * math.log10(harmonic / (gm6 * abs(v_w)))
    found = model.second_harmonic_dbc(cascade(a2, -0.05, a2_next), 1e9, available)
    assert found == pytest.approx(expected, abs=1e-4)
    assert model.second_harmonic_dbc(cascade(a2, -0.05, a2_next), 1e9, available + 6) == pytest.approx(expected + 6, abs=1e-4)


def test_second_harmonic_follows_the_impedance_at_2f():
    parameters = cascade(a2=0.03, a2_next=0.0)
    raised = copy.deepcopy(parameters)
    matrix = np.array(raised["core_high"]["real"])
    matrix[:, 2, 2] -= G_W / 2
    raised["core_high"]["real"] = matrix.tolist()
    moved = model.second_harmonic_dbc(raised, 1e9, -30.0) - model.second_harmonic_dbc(parameters, 1e9, -30.0)
    assert moved == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_tone_voltages_give_the_s21_of_respond():
    parameters = cancelling_amplifier(3.3e-9)
    parameters["y"]["capacitance"] = 0.3e-12
    parameters["rf2"]["capacitance"] = 5e-12
    parameters["combining_n"].update(gm=0.016, transcapacitance=13e-15)
    parameters = model.checked_parameters(with_tables(parameters))
    for frequency in (0.915e9, 2.4e9):
        s21 = 2 * model.rfout(parameters, frequency, model.tone_voltages(parameters, frequency))
        assert s21 == pytest.approx(model.respond(parameters, frequency).s21, rel=1e-9)


def test_gate_transfer_of_a_high_pass_gate():
    """A stage whose forward term is gm j w tau / (1 + j w tau) follows its input above 1 / (2 pi tau)."""
    parameters = cascade()
    tau = 70e-9
    omega = 2 * math.pi * LOW_BAND
    matrix = np.array(parameters["core_low"]["real"]) + 1j * np.array(parameters["core_low"]["imaginary"])
    matrix[:, 2, 0] += 0.04 * (1j * omega * tau / (1 + 1j * omega * tau) - 1)
    parameters["core_low"] = model.admittance_table(LOW_BAND, matrix)
    transfer = model.gate_transfer(parameters, LOW_BAND[4])
    expected = 1j * omega[4] * tau / (1 + 1j * omega[4] * tau)
    assert transfer["cancelling"] == {"x": pytest.approx(expected, rel=1e-6)}
    assert transfer["combining_n"] == pytest.approx({"x": 0, "y": 0, "w": 1, "out": 0}, abs=1e-12)


def test_gate_of_m5p_that_follows_out_adds_out_to_its_input():
    """Half of OUT and 0.9 of Y at M5P's gate, against 0.9 of Y at the top of the table."""
    parameters = cascade()
    gates = following_gates(combining_p=0.9)
    gates[:, 0, 3] = np.linspace(0.5, 0.01, len(LOW_BAND))
    parameters["gates_low"] = model.admittance_table(LOW_BAND, gates)
    transfer = model.gate_transfer(parameters, LOW_BAND[0])
    assert transfer["combining_p"] == pytest.approx({"x": 0, "y": 1, "w": 0, "out": 0.5 / 0.9}, abs=1e-12)
    parameters["combining_p"]["a2"] = 0.05
    drawn = model.second_order(parameters, {"x": 0, "y": 2.0, "w": 0, "out": 0}, {"x": 0, "y": 0.1, "w": 0, "out": 3.0}, 0.0, transfer)
    assert drawn["out"] == pytest.approx(0.05 * 2.0 * (0.1 + 0.5 / 0.9 * 3.0), rel=1e-12)


# GATE CORNERS

@pytest.mark.parametrize("corner", [0.0, 2.5e6, 40e6])
def test_stage_fit_recovers_a_gate_corner(corner):
    frequency = np.linspace(0.2e9, 2.8e9, 14)
    forward = 0.0157 * 1j * frequency / (1j * frequency + corner) - 2j * math.pi * frequency * 16e-15
    gm, transcapacitance, found = model.fit_stage(2 * math.pi * frequency, forward)
    assert gm == pytest.approx(0.0157, rel=1e-4)
    assert transcapacitance == pytest.approx(16e-15, rel=1e-2)
    assert found == pytest.approx(corner, abs=0.01e6)


def test_stage_fit_refuses_a_forward_term_of_another_shape():
    frequency = np.linspace(0.2e9, 2.8e9, 14)
    resonant = 0.0157 / (1 - (frequency / 1.4e9) ** 2 + 0.3j * frequency / 1.4e9)
    with pytest.raises(DataError, match="stage fit"):
        model.fit_stage(2 * math.pi * frequency, resonant)


def test_gate_corner_defaults_to_none_and_shapes_the_forward_term():
    parameters = cascade()
    assert parameters["combining_n"]["gate_corner"] == 0.0
    parameters["combining_n"]["gate_corner"] = 40e6
    checked = model.checked_parameters(parameters)
    assert checked["combining_n"]["gate_corner"] == 40e6
    for frequency in (20e6, 0.8e9):
        moved = model.node_admittance(checked, frequency)[3, 2] - model.node_admittance(cascade(), frequency)[3, 2]
        assert moved == pytest.approx(0.016 * (1j * frequency / (1j * frequency + 40e6) - 1), rel=1e-9)
        assert model.forward_admittance(checked, "combining_n", frequency) == pytest.approx(
            0.016 * 1j * frequency / (1j * frequency + 40e6) - 2j * math.pi * frequency * checked["combining_n"]["transcapacitance"], rel=1e-12)


def test_gate_behind_a_corner_is_referred_to_the_band():
    """M6N's gate follows W by 0.9 through a high pass at 40 MHz, so at 100 MHz it is not yet 0.9."""
    parameters = cascade()
    parameters["combining_n"]["gate_corner"] = 40e6
    high_pass = 1j * LOW_BAND / (1j * LOW_BAND + 40e6)
    parameters["gates_low"] = model.admittance_table(LOW_BAND, following_gates(combining_n=0.9 * high_pass))
    for point in (2, 6, 11):
        transfer = model.gate_transfer(parameters, LOW_BAND[point])
        assert transfer["combining_n"]["w"] == pytest.approx(high_pass[point], rel=1e-9)


def test_spacing_outside_the_measured_table_fails():
    parameters = cascade()
    with pytest.raises(DataError, match="no measured admittance"):
        model.iip3_dbm(parameters, 1e9, 0.2e6)
    with pytest.raises(DataError, match="no measured admittance"):
        model.second_harmonic_dbc(parameters, 3e9, -30.0)


@pytest.mark.parametrize("damage", ["shape", "order", "missing", "nan"])
def test_garbled_admittance_table_fails(damage):
    parameters = copy.deepcopy(cascade())
    table = parameters["core_low"]
    if damage == "shape":
        table["real"] = table["real"][:-1]
    elif damage == "order":
        table["frequency"] = table["frequency"][::-1]
    elif damage == "missing":
        del table["imaginary"]
    else:
        table["real"][3][1][2] = float("nan")
    with pytest.raises(DataError):
        model.checked_parameters(parameters)


def second_order_runs(coefficients, charges, drives, fourth=0.8):
    """pattern_runs with products of two voltages, and a fourth-order term that the extrapolation removes."""
    runs = pattern_runs(coefficients, charges, drives, fifth=0.0)
    return [(time, voltages, current + fourth * voltages["x"] ** 4) for time, voltages, current in runs]


@pytest.mark.parametrize("sign", [1, -1])
def test_second_order_terms_of_a_known_stage(sign):
    terms = {"xx": sign * 0.021, "xy": -sign * 0.002, "yy": sign * 4e-4}
    charges = {"xx": 1.2e-13, "xy": -sign * 3e-13, "yy": 0.0}
    patterns = [second_order_runs(terms, charges, drives) for drives in STAGE_PATTERNS]
    found = model.product_terms(patterns, list(terms), 200e6)
    for term in terms:
        assert found[term][0] == pytest.approx(terms[term], abs=1e-3 * abs(terms[term]) + 1e-6), term
        assert found[term][1] == pytest.approx(charges[term], abs=1e-3 * abs(charges[term]) + 2e-15), term


def test_terms_of_mixed_orders_fail():
    patterns = [second_order_runs({"xx": 0.02}, {"xx": 0.0}, drives) for drives in STAGE_PATTERNS]
    with pytest.raises(DataError, match="two, or of three"):
        model.product_terms(patterns, ["xx", "xxy"], 200e6)


# RUN FOLDERS OF MAKE IIP3

def test_netlist_kind_reads_the_extraction_line(tmp_path):
    linearity = load_linearity_script()
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench model\n* lna_core, extracted by Magic\n.subckt lna_core X\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench model\n.subckt lna_core X\n")
    both = tmp_path / "both.spice"
    both.write_text("* The cells of bench model\n* lna_bias, extracted by Magic\n.subckt lna_bias A\n.ends\n"
                    "* lna_core, extracted by Magic\n.subckt lna_core X\n")
    assert linearity.netlist_kind(extracted) == "extracted core"
    assert linearity.netlist_kind(schematic) == "schematic"
    assert linearity.netlist_kind(both) == "extracted core and bias"


def test_linearity_needs_the_model_run(tmp_path):
    linearity = load_linearity_script()
    with pytest.raises(DataError, match="missing"):
        linearity.corner(tmp_path / "model" / "spec" / "model" / "tt")


# ELEMENT FITS

def test_feedback_branch_fit():
    omega = 2 * math.pi * np.linspace(0.2e9, 2.8e9, 14)
    branch = 1 / (700 + 1 / (1j * omega * 5e-12)) + 3e-5 + 1j * omega * 28e-15
    resistance, capacitance, conductance, parallel = model.fit_feedback(omega, branch)
    assert resistance == pytest.approx(700, rel=1e-4)
    assert capacitance == pytest.approx(5e-12, rel=1e-4)
    assert conductance == pytest.approx(3e-5, rel=1e-3)
    assert parallel == pytest.approx(28e-15, rel=1e-3)


def synthetic_core(frequency, elements):
    """Four-port admittance of the core's topology, X, Y, W, OUT, built from its elements."""
    omega = 2 * math.pi * frequency

    def shunt(name):
        return elements[name]["conductance"] + 1j * omega * elements[name]["capacitance"]

    def feedback(name):
        return 1 / (elements[name]["resistance"] + 1 / (1j * omega * elements[name]["capacitance"]))

    def stage(name):
        return elements[name]["gm"] - 1j * omega * elements[name]["transcapacitance"]

    branches = {(0, 1): feedback("rf1") + shunt("x_y"), (0, 2): shunt("x_w"), (1, 3): shunt("y_out"),
                (2, 3): feedback("rf2") + shunt("w_out")}
    matrix = np.zeros((len(frequency), 4, 4), dtype=complex)
    for node, name in enumerate(("x", "y", "w", "out")):
        matrix[:, node, node] += shunt(name)
    for (a, b), value in branches.items():
        matrix[:, a, a] += value
        matrix[:, b, b] += value
        matrix[:, a, b] -= value
        matrix[:, b, a] -= value
    for name, (output, control) in {"matching": (1, 0), "cancelling": (2, 0), "combining_p": (3, 1), "combining_n": (3, 2)}.items():
        matrix[:, output, control] += stage(name)
    return matrix


def test_core_elements_from_a_known_four_port():
    elements = {
        "x": {"conductance": 2.6e-4, "capacitance": 0.8e-12},
        "y": {"conductance": 2.7e-3, "capacitance": 0.28e-12},
        "w": {"conductance": 3.7e-3, "capacitance": 0.35e-12},
        "out": {"conductance": 2.3e-3, "capacitance": 0.085e-12},
        "x_y": {"conductance": 2.3e-5, "capacitance": 29e-15},
        "x_w": {"conductance": 4.4e-5, "capacitance": 46e-15},
        "y_out": {"conductance": 4.2e-5, "capacitance": 4.5e-15},
        "w_out": {"conductance": 1e-6, "capacitance": 21e-15},
        "rf1": {"resistance": 690.0, "capacitance": 5.3e-12},
        "rf2": {"resistance": 1330.0, "capacitance": 5.2e-12},
        "matching": {"gm": 0.027, "transcapacitance": 59e-15},
        "cancelling": {"gm": 0.040, "transcapacitance": 84e-15},
        "combining_p": {"gm": 0.009, "transcapacitance": 30e-15},
        "combining_n": {"gm": 0.016, "transcapacitance": 13e-15},
    }
    frequency = np.linspace(0.2e9, 2.8e9, 14)
    found = model.core_elements(frequency, synthetic_core(frequency, elements))
    for block, values in elements.items():
        for key, value in values.items():
            assert found[block][key] == pytest.approx(value, rel=1e-3, abs=1e-8 if key == "conductance" else 0), (block, key)


def test_fit_that_misses_its_sweep_fails():
    omega = 2 * math.pi * np.linspace(0.2e9, 2.8e9, 14)
    with pytest.raises(DataError):
        model.fit_shunt(omega, 1e-3 + 1 / (1j * omega * 2e-9))


# PARAMETER FILE

def typical_parameters():
    return json.loads(json.dumps(single_stage()))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, typical_parameters())
    assert model.load_parameters(path) == model.checked_parameters(typical_parameters())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(DataError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(typical_parameters())[:-40])
    with pytest.raises(DataError):
        model.load_parameters(path)


@pytest.mark.parametrize("block, key", [("rf1", "resistance"), ("combining_n", "a3"), (None, "temperature_c"), ("matching", "a11"),
                                        ("out", "a2"), ("output", "shunt_conductance"), (None, "core_low"), (None, "core_high"),
                                        (None, "gates_low")])
def test_missing_parameter_fails(tmp_path, block, key):
    parameters = typical_parameters()
    del (parameters[block] if block else parameters)[key]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(DataError):
        model.load_parameters(path)


@pytest.mark.parametrize("value", ["0.02", None, float("nan"), True])
def test_parameter_that_is_not_a_number_fails(value):
    parameters = copy.deepcopy(single_stage())
    parameters["matching"]["gm"] = value
    with pytest.raises(DataError):
        model.checked_parameters(parameters)


def test_command_bench_fails_outside_signoff(tmp_path):
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "run.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


def test_linearity_table_marks_corners_that_were_not_run(tmp_path):
    linearity = load_linearity_script()
    path = tmp_path / "linearity.rst"
    rows = [("IIP3 (dBm)", {"tt": -11.72, "ss_hot": -10.5}), ("Input P1dB (dBm)", {"tt": -10.38, "ss_hot": -13.8, "ss_cold": -13.3})]
    linearity.write_table(path, rows, ["tt", "ss_hot", "ss_cold"], "abc1234", "extracted core and bias")
    text = path.read_text()
    assert text.startswith(".. Generated by benches/model/linearity.py (make iip3). Do not edit.\n\n"
                           "Linearity from ``make iip3`` at commit abc1234, on the extracted core and bias.\n")
    assert "   * - IIP3 (dBm)\n     - -11.72\n     - -10.50\n     - not run\n" in text
    assert "   * - Input P1dB (dBm)\n     - -10.38\n     - -13.80\n     - -13.30\n" in text
