import math
from pathlib import Path

import numpy as np
import pytest

from hayloft import transient, wrdata
from hayloft.wrdata import DataError

CASES = Path(__file__).parent / "cases"


# RC STEP

def rc_step(tau=100e-9, final=3e-3, stop=2e-6, points=20001):
    time = np.linspace(0.0, stop, points)
    return time, final * (1.0 - np.exp(-time / tau))


def test_rc_step_error_at_three_tau():
    tau = 100e-9
    time, current = rc_step(tau)
    value = np.interp(3 * tau, time, current)
    final = transient.window_mean(time, current, 1.8e-6, 2e-6)
    assert transient.settling_error_pct(value, final) == pytest.approx(100 * math.exp(-3), rel=1e-3)


def test_rc_step_with_sine_read_before_tones():
    # A tone that starts after the final window must not move the final value,
    # while one that overlaps it would shift the mean through its offset.
    tau = 100e-9
    time, current = rc_step(tau, stop=3e-6, points=300001)
    tone = 0.2e-3 * (1 + np.sin(2 * np.pi * 2.4e9 * time)) * (time > 2.5e-6)
    value = np.interp(5 * tau, time, current)
    clean = transient.window_mean(time, current + tone, 2.0e-6, 2.4e-6)
    assert transient.settling_error_pct(value, clean) == pytest.approx(100 * math.exp(-5), rel=1e-3)
    during = transient.window_mean(time, current + tone, 2.6e-6, 3e-6)
    assert transient.settling_error_pct(value, during) > 3 * 100 * math.exp(-5)


def test_settling_error_catches_factor_of_two():
    assert transient.settling_error_pct(1.0, 2.0) == pytest.approx(50.0)
    assert transient.settling_error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_settling_error_rejects_zero_final():
    with pytest.raises(DataError):
        transient.settling_error_pct(1.0, 0.0)


def test_worst_in_both_orders():
    assert transient.worst({"stage1": 0.4, "stage2": 1.7}) == ("stage2", 1.7)
    assert transient.worst({"stage2": 1.7, "stage1": 0.4}) == ("stage2", 1.7)
    with pytest.raises(DataError):
        transient.worst({})


# EDGES

def test_crossing_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert transient.crossing(time, values, 0.9) == pytest.approx(1.5)
    assert transient.crossing(time, values, 0.9, rising=False) == pytest.approx(3.5)
    assert transient.crossing(time, values, 0.45) == pytest.approx(1.25)


def test_crossing_after_and_missing():
    time = np.linspace(0, 10, 11)
    values = (np.arange(11) % 4 >= 2).astype(float)
    assert transient.crossing(time, values, 0.5) == pytest.approx(1.5)
    assert transient.crossing(time, values, 0.5, after=2.0) == pytest.approx(5.5)
    with pytest.raises(DataError):
        transient.crossing(time, values, 2.0)


def test_count_crossings():
    time = np.linspace(0, 10, 11)
    values = (np.arange(11) % 4 >= 2).astype(float)
    assert transient.count_crossings(time, values, 0.5) == 3
    assert transient.count_crossings(time, values, 0.5, rising=False) == 2
    assert transient.count_crossings(time, values, 0.5, rising=False, after=4.0) == 1
    assert transient.count_crossings(time, values, 2.0) == 0


# TONES

def test_two_tone_gain():
    # Source EMF of 3.556 mV at each tone, output of 10.0 mV and 6.0 mV: gains of
    # 20 log10(2 * 10 / 3.556) and 20 log10(2 * 6 / 3.556).
    frequency_low, frequency_high = 0.9e9, 2.4e9
    start, stop = 10e-9, 20e-9
    time = np.linspace(0, 20e-9, 40001)
    source = 3.556e-3 * (np.sin(2 * np.pi * frequency_low * time) + np.sin(2 * np.pi * frequency_high * time))
    output = 10e-3 * np.sin(2 * np.pi * frequency_low * time + 1.0) + 6e-3 * np.cos(2 * np.pi * frequency_high * time)
    for frequency, expected in ((frequency_low, 10e-3), (frequency_high, 6e-3)):
        out = transient.tone_phasor(time, output, frequency, start, stop)
        emf = transient.tone_phasor(time, source, frequency, start, stop)
        assert abs(out) == pytest.approx(expected, rel=1e-3)
        assert transient.gain_db(out, emf) == pytest.approx(20 * math.log10(2 * expected / 3.556e-3), abs=0.01)


def test_tone_window_must_hold_whole_cycles():
    time = np.linspace(0, 20e-9, 4001)
    values = np.sin(2 * np.pi * 0.9e9 * time)
    with pytest.raises(DataError):
        transient.tone_phasor(time, values, 0.9e9, 0.0, 10.5e-9)
    with pytest.raises(DataError):
        transient.tone_phasor(time, values, 0.9e9, 10e-9, 30e-9)


# GARBLED INPUT

def test_nan_and_short_waveforms_fail():
    with pytest.raises(DataError):
        transient.crossing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(DataError):
        transient.window_mean([0.0], [1.0], 0.0, 1.0)
    with pytest.raises(DataError):
        transient.crossing([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_read_real_vectors(tmp_path):
    good = CASES / "wrdata_two_vectors.txt"
    time, vectors = wrdata.read_wrdata(good, ["v(en)|real", "v(ready)|real"])
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["v(en)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["v(ready)"].tolist() == [1.8, 1.8, 0.0]
    with pytest.raises(DataError):
        wrdata.read_wrdata(good, ["v(ready)|real", "v(en)|real"])
    with pytest.raises(DataError):
        wrdata.read_wrdata(good, ["v(en)|real"])
    with pytest.raises(DataError):
        wrdata.read_wrdata(tmp_path / "missing.txt", ["v(en)|real", "v(ready)|real"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(en) v(ready)\n 0 0 1.8\n 1e-9 oops 1.8\n")
    with pytest.raises(DataError):
        wrdata.read_wrdata(garbled, ["v(en)|real", "v(ready)|real"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(DataError):
        wrdata.read_wrdata(empty, ["v(en)|real", "v(ready)|real"])
