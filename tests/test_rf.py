import math

import numpy as np
import pytest

from hayloft import rf, wrdata

FREQUENCY = np.linspace(0.5e9, 3e9, 11)


# MATCHED ATTENUATOR

def tee_pad(power_loss, z0=50.0):
    """Series and shunt arms of a matched tee attenuator of the given power loss."""
    ratio = math.sqrt(power_loss)
    series = z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * z0 * ratio / (ratio ** 2 - 1)
    return series, shunt


def solve_tee(power_loss, source1, source2, z0=50.0):
    """Port voltages of a tee pad between two z0 ports with EMFs source1 and source2."""
    series, shunt = tee_pad(power_loss, z0)
    arm = z0 + series
    middle = (source1 / arm + source2 / arm) / (2 / arm + 1 / shunt)
    v1 = source1 - (source1 - middle) * z0 / arm
    v2 = source2 - (source2 - middle) * z0 / arm
    return v1, v2


def tee_input_noise(power_loss, temperature, z0=50.0):
    """Input-referred noise density of a tee pad at one temperature, by nodal analysis.

    Nodes are port 1, the middle and port 2; the port resistors are noiseless.
    """
    series, shunt = tee_pad(power_loss, z0)
    resistors = [(0, None, z0, False), (0, 1, series, True), (1, None, shunt, True),
                 (1, 2, series, True), (2, None, z0, False)]
    admittance = np.zeros((3, 3))
    for a, b, value, _ in resistors:
        for node in (a, b):
            if node is not None:
                admittance[node, node] += 1 / value
        if b is not None:
            admittance[a, b] -= 1 / value
            admittance[b, a] -= 1 / value
    impedance = np.linalg.inv(admittance)

    # A noise EMF in series with a resistor acts as a current e/R from one end to the other.
    output = 0.0
    for a, b, value, noisy in resistors:
        if not noisy:
            continue
        transfer = impedance[2, a] - (impedance[2, b] if b is not None else 0.0)
        output += 4 * rf.BOLTZMANN * temperature * value * (transfer / value) ** 2
    gain = impedance[2, 0] / z0
    return output / gain ** 2


def tee_network(power_loss):
    count = len(FREQUENCY)
    drive1 = solve_tee(power_loss, 1.0, 0.0)
    drive2 = solve_tee(power_loss, 0.0, 1.0)
    return rf.sparameters(
        FREQUENCY,
        [np.full(count, drive1[0]), np.full(count, drive1[1])],
        [np.full(count, drive2[0]), np.full(count, drive2[1])],
    )


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_attenuator_sparameters(loss_db):
    power_loss = 10 ** (loss_db / 10)
    network = tee_network(power_loss)
    assert np.allclose(np.abs(network.s[:, 1, 0]), 1 / math.sqrt(power_loss), rtol=1e-9)
    assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0])
    assert np.allclose(network.s[:, 0, 0], 0, atol=1e-12)
    assert np.allclose(network.s[:, 1, 1], 0, atol=1e-12)
    assert np.allclose(rf.db20(network.s[:, 1, 0]), -loss_db)


def test_open_and_short_ports_give_opposite_reflections():
    # Port 1 open (v1 equals the EMF) and port 2 shorted, nothing between them.
    count = len(FREQUENCY)
    ones, zeros = np.ones(count), np.zeros(count)
    network = rf.sparameters(FREQUENCY, [ones, zeros], [zeros, zeros])
    assert np.allclose(network.s[:, 0, 0], 1)
    assert np.allclose(network.s[:, 1, 1], -1)
    assert np.allclose(network.s[:, 1, 0], 0)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_attenuator_noise_figure_equals_loss_at_t0(loss_db):
    power_loss = 10 ** (loss_db / 10)
    density = tee_input_noise(power_loss, rf.T0)
    assert rf.noise_figure_db(density) == pytest.approx(loss_db, abs=1e-9)


@pytest.mark.parametrize("celsius", [27.0, -40.0, 105.0])
def test_attenuator_noise_factor_at_corner_temperatures(celsius):
    power_loss = 10 ** (6.0 / 10)
    temperature = celsius + 273.15
    density = tee_input_noise(power_loss, temperature)
    expected = 1 + (power_loss - 1) * temperature / rf.T0
    assert rf.noise_factor(density) == pytest.approx(expected, rel=1e-9)


def test_noise_factor_of_a_noiseless_two_port_is_one():
    assert rf.noise_factor(0.0) == 1.0


# STABILITY

def test_mu_of_matched_attenuator_is_its_power_loss():
    # S11 = S22 = 0 and S21 = S12 = s leave mu = 1 / |s|^2, the power loss.
    power_loss = 10 ** (6.0 / 10)
    assert np.allclose(rf.mu_factor(tee_network(power_loss)), power_loss, rtol=1e-9)


def test_mu_known_values():
    # Worked by hand: delta = -0.2 + 0.15j, |S22 - conj(S11) delta| = |0.225 - 0.1j|.
    stable = np.array([[[0.5j, 0.1], [2.0, 0.3]]])
    expected = 0.75 / (math.hypot(0.225, 0.1) + 0.2)
    assert rf.mu_factor(stable)[0] == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.681, abs=1e-3)

    # Matched ports with loop gain |S12 S21| = 1.2 give mu = 1 / 1.2.
    unstable = np.array([[[0.0, 0.6], [2.0, 0.0]]])
    assert rf.mu_factor(unstable)[0] == pytest.approx(1 / 1.2, rel=1e-12)
    assert rf.mu_factor(unstable)[0] < 1


def test_mu_rejects_nan():
    with pytest.raises(rf.DataError):
        rf.mu_factor(np.array([[[np.nan, 0], [1, 0]]]))


# BAND HELPERS

def test_band_worst_picks_the_right_sense_in_both_orders():
    frequency = np.array([0.5e9, 0.8e9, 1.5e9, 2.5e9, 3e9])
    rising = np.array([-5.0, 1.0, 2.0, 3.0, 9.0])
    falling = np.array([9.0, 3.0, 2.0, 1.0, -5.0])
    assert rf.band_worst(frequency, rising, 0.8e9, 2.5e9, "min") == 1.0
    assert rf.band_worst(frequency, rising, 0.8e9, 2.5e9, "max") == 3.0
    assert rf.band_worst(frequency, falling, 0.8e9, 2.5e9, "min") == 1.0
    assert rf.band_worst(frequency, falling, 0.8e9, 2.5e9, "max") == 3.0


def test_band_worst_interpolates_the_edges():
    frequency = np.array([0e9, 1e9, 2e9, 3e9])
    values = np.array([10.0, 0.0, 0.0, 10.0])
    assert rf.band_worst(frequency, values, 0.5e9, 2.0e9, "max") == pytest.approx(5.0)


def test_band_worst_raises_when_band_is_not_covered():
    with pytest.raises(rf.DataError):
        rf.band_worst(FREQUENCY, np.zeros(len(FREQUENCY)), 0.1e9, 2.5e9, "min")
    with pytest.raises(ValueError):
        rf.band_worst(FREQUENCY, np.zeros(len(FREQUENCY)), 0.8e9, 2.5e9, "worst")


def test_band_worst_raises_on_nan():
    values = np.zeros(len(FREQUENCY))
    values[3] = np.nan
    with pytest.raises(rf.DataError):
        rf.band_worst(FREQUENCY, values, 0.8e9, 2.5e9, "max")


def test_value_at_outside_sweep_raises():
    with pytest.raises(rf.DataError):
        rf.value_at(FREQUENCY, np.zeros(len(FREQUENCY)), 5e9)


# WRDATA FILES

HEADER = " frequency v(rfin) v(rfin) v(rfout) v(rfout)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_complex(tmp_path):
    path = write(tmp_path / "port1.txt", HEADER + " 1e9 0.5 0.0 1.0 -2.0\n 2e9 0.4 0.1 0.9 -1.5\n")
    scale, vectors = wrdata.read_wrdata(path, ["v(rfin)", "v(rfout)"])
    assert list(scale) == [1e9, 2e9]
    assert vectors["v(rfout)"][0] == complex(1.0, -2.0)
    assert vectors["v(rfin)"][1] == complex(0.4, 0.1)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(tmp_path / "absent.txt", ["v(rfin)", "v(rfout)"])


def test_read_wrdata_empty_file(tmp_path):
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(write(tmp_path / "empty.txt", ""), ["v(rfin)", "v(rfout)"])


def test_read_wrdata_garbled_line(tmp_path):
    path = write(tmp_path / "bad.txt", HEADER + " 1e9 0.5 0.0 1.0 -2.0\n 2e9 0.4 oops 0.9 -1.5\n")
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(path, ["v(rfin)", "v(rfout)"])


def test_read_wrdata_wrong_column_count(tmp_path):
    path = write(tmp_path / "short.txt", HEADER + " 1e9 0.5 0.0 1.0 -2.0\n 2e9 0.4 0.1 0.9\n")
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(path, ["v(rfin)", "v(rfout)"])


def test_read_wrdata_nan(tmp_path):
    path = write(tmp_path / "nan.txt", HEADER + " 1e9 0.5 0.0 nan -2.0\n 2e9 0.4 0.1 0.9 -1.5\n")
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(path, ["v(rfin)", "v(rfout)"])


def test_read_wrdata_wrong_vectors(tmp_path):
    path = write(tmp_path / "port1.txt", HEADER + " 1e9 0.5 0.0 1.0 -2.0\n 2e9 0.4 0.1 0.9 -1.5\n")
    with pytest.raises(rf.DataError):
        wrdata.read_wrdata(path, ["v(rfout)", "v(rfin)"])


def test_read_table_drops_the_repeated_scale(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency frequency inoise_spectrum\n 1e9 1e9 2e-18\n 2e9 2e9 3e-18\n")
    names, data = wrdata.read_table(path)
    assert names == ["frequency", "inoise_spectrum"]
    assert data[:, 1].tolist() == [2e-18, 3e-18]


def test_read_table_garbled(tmp_path):
    with pytest.raises(rf.DataError):
        wrdata.read_table(write(tmp_path / "noise.txt", " frequency inoise_spectrum\n 1e9 2e-18\n 2e9\n"))


def test_read_two_port(tmp_path):
    # A matched 6 dB pad: each driven port sits at half the EMF and the far port at 0.5/2.
    half, far = 0.5, 0.25
    write(tmp_path / "port1.txt", " frequency v(rfin) v(rfin) v(rfout) v(rfout) v(x) v(x)\n"
          f" 1e9 {half} 0 {far} 0 0.1 0.2\n 2e9 {half} 0 {far} 0 0.3 0.4\n")
    write(tmp_path / "port2.txt", HEADER + f" 1e9 {far} 0 {half} 0\n 2e9 {far} 0 {half} 0\n")
    network, probes = rf.read_two_port(tmp_path, ["v(x)"])
    assert np.allclose(network.s[:, 1, 0], 0.5)
    assert np.allclose(network.s[:, 0, 0], 0.0)
    assert probes["v(x)"].tolist() == [complex(0.1, 0.2), complex(0.3, 0.4)]

    write(tmp_path / "port2.txt", HEADER + f" 1e9 {far} 0 {half} 0\n 3e9 {far} 0 {half} 0\n")
    with pytest.raises(rf.DataError):
        rf.read_two_port(tmp_path, ["v(x)"])


def test_read_two_port_with_a_prefix(tmp_path):
    # A 6 dB pad under the prefix beside a 0 dB through without one.
    write(tmp_path / "muted_port1.txt", HEADER + " 1e9 0.5 0 0.25 0\n 2e9 0.5 0 0.25 0\n")
    write(tmp_path / "muted_port2.txt", HEADER + " 1e9 0.25 0 0.5 0\n 2e9 0.25 0 0.5 0\n")
    write(tmp_path / "port1.txt", HEADER + " 1e9 0.5 0 0.5 0\n 2e9 0.5 0 0.5 0\n")
    write(tmp_path / "port2.txt", HEADER + " 1e9 0.5 0 0.5 0\n 2e9 0.5 0 0.5 0\n")
    network, probes = rf.read_two_port(tmp_path, (), prefix="muted_")
    assert np.allclose(network.s[:, 1, 0], 0.5)
    assert probes == {}
    with pytest.raises(rf.DataError, match="missing"):
        rf.read_two_port(tmp_path, (), prefix="open_")


# FIGURE PRINTING

def test_print_figures_writes_every_figure(capsys):
    wrdata.print_figures({"s21_min_db": 13.375, "mu_min": 2.80847})
    assert capsys.readouterr().out == "s21_min_db = 13.375\nmu_min = 2.80847\n"


def test_print_figures_refuses_a_nan_before_printing(capsys):
    with pytest.raises(wrdata.DataError, match="mu_min is not finite"):
        wrdata.print_figures({"s21_min_db": 13.375, "mu_min": float("nan")})
    assert capsys.readouterr().out == ""
