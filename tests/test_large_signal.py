import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hayloft import transient
from hayloft.wrdata import DataError

SPEC = importlib.util.spec_from_file_location(
    "large_signal_post", Path(__file__).resolve().parents[1] / "benches/large_signal_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def write_wave(path, time, columns):
    header = " time " + " ".join(columns)
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.12e", header=header, comments="")


def grid(*spans):
    """Sorted time points from (start, stop, step) spans, without repeats."""
    points = np.concatenate([np.arange(start, stop, step) for start, stop, step in spans])
    return np.unique(np.round(points, 15))


# SLIDING MEAN AND SETTLING

def test_sliding_mean_of_a_ramp_on_uneven_samples():
    time = np.array([0.0, 0.1, 0.15, 0.5, 0.9, 1.3, 2.0])
    centres, means = transient.sliding_mean(time, 3.0 * time + 1.0, 0.4, 0.3, 1.7, 0.2)
    assert np.allclose(centres, [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7])
    assert np.allclose(means, 3.0 * centres + 1.0)


def test_sliding_mean_removes_whole_periods():
    time = np.linspace(0, 100e-9, 100001)
    values = 2e-3 + 5e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    _, means = transient.sliding_mean(time, values, 10 / 2.45e9, 10e-9, 90e-9, 1e-9)
    assert np.allclose(means, 2e-3, rtol=1e-4)


def test_sliding_mean_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(DataError):
        transient.sliding_mean(time, time, 0.4, 0.1, 0.9, 0.1)


@pytest.mark.parametrize("tau, size", [(50e-9, 0.5), (100e-9, 0.5), (50e-9, -0.5)])
def test_settling_of_an_exponential_under_a_blocker_tone(tau, size):
    # A 2.45 GHz ripple of 30% rides on the recovery, and ten whole periods remove it.
    time = np.linspace(0, 1e-6, 400001)
    recovery = 1.68e-3 * (1 + size * np.exp(-time / tau))
    current = recovery + 0.5e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    settle = transient.time_to_settle(time, current, 1.68e-3, 2.0, 10e-9, 10 / 2.45e9)
    assert settle + 10e-9 == pytest.approx(tau * math.log(abs(size) / 0.02), abs=1.5e-9)


def test_settling_already_inside_the_band_is_zero():
    time = np.linspace(0, 1e-6, 1001)
    assert transient.time_to_settle(time, np.full(time.size, 1.01), 1.0, 2.0, 0.1e-6, 5e-9) == 0.0


def test_waveform_that_ends_unsettled_fails():
    time = np.linspace(0, 1e-6, 1001)
    current = 1.0 + np.exp(-time / 0.5e-6)
    with pytest.raises(DataError):
        transient.time_to_settle(time, current, 1.0, 2.0, 0.0, 5e-9)


def test_time_to_stay_below_with_clock_spikes():
    # 6 mA decaying with tau = 100 ns, plus 1 ns spikes of 9.375 uA every 31.25 ns (0.3 uA mean),
    # falls below 5 uA after tau ln(6 mA / 4.7 uA), although every spike stays above it.
    period = 31.25e-9
    time = np.arange(0, 2e-6, 0.05e-9)
    spikes = np.where(np.mod(time, period) < 1e-9, 0.3e-6 * period / 1e-9, 0.0)
    current = 6e-3 * np.exp(-time / 100e-9) + spikes
    below = transient.time_to_stay_below(time, current, 5e-6, 0.0 + period, period)
    assert below + period == pytest.approx(100e-9 * math.log(6e-3 / 4.7e-6), abs=8e-9)


def test_current_still_above_at_the_end_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError):
        transient.time_to_stay_below(time, np.full(time.size, 6e-6), 5e-6, 0.1e-6, 10e-9)


# EXCURSION, TONES AND PEAKS

@pytest.mark.parametrize("first, second, expected", [
    (-0.99, 1.79, 179.0), (1.79, -0.99, 179.0), (-0.99, 0.5, -99.0), (0.5, -0.99, -99.0)])
def test_largest_excursion_in_both_orders(first, second, expected):
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(time.size, 2e-3)
    current[200] = 2e-3 * (1 + first)
    current[400] = 2e-3 * (1 + second)
    assert transient.largest_excursion_pct(time, current, 2e-3, 0.1e-6, 0.9e-6) == pytest.approx(expected)


def test_steady_amplitude_reads_the_tone_and_refuses_a_ring_up():
    time = np.linspace(0, 1e-6, 100001)
    steady = 1.68e-3 + 0.3e-3 * np.sin(2 * np.pi * 10e6 * time + 0.4)
    assert transient.steady_amplitude(time, steady, 10e6, 0.6e-6, 1.0e-6, 2.0) == pytest.approx(0.3e-3, rel=1e-4)
    growing = 1.68e-3 + 0.3e-3 * (1 - np.exp(-time / 0.2e-6)) * np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(DataError):
        transient.steady_amplitude(time, growing, 10e6, 0.6e-6, 1.0e-6, 2.0)


@pytest.mark.parametrize("low, middle, high, expected", [
    (3.3, 12.9, 3.3, 12.9 / 3.3), (2.0, 6.0, 4.0, 1.5), (4.0, 6.0, 2.0, 1.5), (4.0, 2.0, 8.0, 0.25)])
def test_peak_ratio_takes_the_larger_neighbour(low, middle, high, expected):
    assert transient.peak_ratio(low, middle, high) == pytest.approx(expected)


def test_peak_ratio_refuses_bad_figures():
    with pytest.raises(DataError):
        transient.peak_ratio(0.0, 1.0, 0.0)
    with pytest.raises(DataError):
        transient.peak_ratio(1.0, float("nan"), 1.0)


# BLOCKER BENCH

def blocker_wave(path, slow_stage, bias_dip=False):
    time = grid((0, 1.9e-6, 1e-9), (1.9e-6, 1.96e-6, 20e-12), (1.96e-6, 2.0e-6, 1e-9),
                (2.0e-6, 3.0e-6, 20e-12), (3.0e-6, 4.5e-6, 0.25e-9), (4.5e-6, 4.55e-6 + 1e-12, 20e-12))
    during = (time >= 2.0e-6) & (time <= 3.0e-6)
    after = time > 3.0e-6
    blocker = np.where(during, 0.6325 * np.sin(2 * np.pi * 2.45e9 * (time - 2.0e-6)), 0.0)
    tone = 3.556e-3 * (np.where((time >= 1.9e-6) & (time <= 1.95e-6), np.sin(2 * np.pi * 2.4e9 * (time - 1.9e-6)), 0.0)
                       + np.where(time >= 4.5e-6, np.sin(2 * np.pi * 2.4e9 * (time - 4.5e-6)), 0.0))
    output = np.where(time < 4.5e-6, 2.0, 1.9) * tone + 0.1 * blocker

    # Stage currents of 1.74, 2.50 and 1.68 mA, each rectified during the blocker. After it, the
    # slow stage recovers from 3 times its current with tau = 40 ns, the others from 1.1 with 20 ns.
    columns = {}
    for stage, idle in enumerate([1.74e-3, 2.50e-3, 1.68e-3], start=1):
        size, tau = (3.0, 40e-9) if stage == slow_stage else (0.1, 20e-9)
        current = np.full(time.size, idle)
        current[during] = idle * (1 + size) + idle * np.sin(2 * np.pi * 2.45e9 * (time[during] - 2.0e-6))
        current[after] = idle * (1 + size * np.exp(-(time[after] - 3.0e-6) / tau))
        columns[f"i(vsense{stage})"] = current
    bias_ok = np.full(time.size, 1.8)
    if bias_dip:
        bias_ok[(time > 3.1e-6) & (time < 3.2e-6)] = 0.0
    columns.update({"v(rf_emf)": blocker + tone, "v(rfout)": output, "v(bias_ok)": bias_ok})
    write_wave(path / "blocker_wave.txt", time, columns)


@pytest.mark.parametrize("slow_stage", [1, 3])
def test_blocker_recovery_of_the_slowest_stage(tmp_path, printed, slow_stage):
    blocker_wave(tmp_path, slow_stage)
    post.blocker(tmp_path, 1.8)
    figures = printed()
    slow = 40 * math.log(3.0 / 0.02)
    assert figures["recovery_ns"] == pytest.approx(slow, abs=1.5)
    assert figures[f"stage{slow_stage}_recovery_ns"] == pytest.approx(slow, abs=1.5)
    fast = 1 if slow_stage == 3 else 3
    assert figures[f"stage{fast}_recovery_ns"] == pytest.approx(20 * math.log(0.1 / 0.02), abs=1.5)
    assert figures["stage2_idle_ma"] == pytest.approx(2.5, rel=1e-4)
    assert figures[f"stage{slow_stage}_blocker_ma"] == pytest.approx(4 * [1.74, 2.5, 1.68][slow_stage - 1], rel=1e-3)
    assert figures["gain_before_db"] == pytest.approx(20 * math.log10(4.0), abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(20 * math.log10(0.95), abs=0.01)
    assert figures["bias_ok_falls"] == 0


def test_blocker_counts_a_fall_of_bias_ok(tmp_path, printed):
    blocker_wave(tmp_path, 3, bias_dip=True)
    post.blocker(tmp_path, 1.8)
    assert printed()["bias_ok_falls"] == 1


def test_blocker_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(DataError):
        post.blocker(tmp_path, 1.8)
    blocker_wave(tmp_path, 3)
    lines = (tmp_path / "blocker_wave.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "blocker_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        post.blocker(tmp_path, 1.8)


def test_blocker_post_exits_non_zero_without_its_wave(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr("sys.argv", ["large_signal_post.py", "blocker"])
    with pytest.raises(SystemExit) as exit_code:
        post.main()
    assert exit_code.value.code == 1


# RIPPLE BENCH

RIPPLE_PCT = {1: (2.0, 6.0, 4.0), 2: (4.0, 6.0, 2.0), 3: (3.3, 12.9, 3.3)}


def ripple_wave(path, supply_ripple=10e-3):
    time = grid((0, 5.6e-6, 1e-9), (5.6e-6, 6.0e-6, 0.05e-9), (6.0e-6, 9.5e-6 + 1e-12, 0.25e-9))
    bursts = [(1e6, 2.0e-6, 5.0e-6), (10e6, 5.0e-6, 5.6e-6), (100e6, 5.6e-6, 6.0e-6)]
    supply = np.interp(time, [0, 6.5e-6, 6.501e-6, 8.0e-6, 8.001e-6, 9.5e-6], [1.8, 1.8, 1.98, 1.98, 1.8, 1.8])
    columns = {}
    for stage, dc in enumerate([1.74e-3, 2.50e-3, 1.68e-3], start=1):
        current = np.full(time.size, dc)
        for (frequency, start, stop), pct in zip(bursts, RIPPLE_PCT[stage]):
            inside = (time >= start) & (time < stop)
            current[inside] += dc * pct / 100 * np.sin(2 * np.pi * frequency * (time[inside] - start) - 0.3)
        # Up: overshoot of 1.79 at the end of the 1 ns edge, decaying with 30 ns to 1% above the
        # old value. Down: a dip of 0.99, back to the old value with 50 ns.
        up = (time >= 6.501e-6) & (time <= 8.0e-6)
        current[up] = dc * 1.01 * (1 + 1.79 * np.exp(-(time[up] - 6.501e-6) / 30e-9))
        down = time >= 8.001e-6
        current[down] = dc * (1 - 0.99 * np.exp(-(time[down] - 8.001e-6) / 50e-9))
        columns[f"i(vsense{stage})"] = current
    for frequency, start, stop in bursts:
        inside = (time >= start) & (time < stop)
        supply[inside] += supply_ripple * np.sin(2 * np.pi * frequency * (time[inside] - start))
    write_wave(path / "ripple_wave.txt", time, {"v(vdda)": supply, **columns})


def test_ripple_figures_and_peak_ratios(tmp_path, printed):
    ripple_wave(tmp_path)
    post.ripple(tmp_path, 1.8)
    figures = printed()
    for stage, (low, middle, high) in RIPPLE_PCT.items():
        assert figures[f"stage{stage}_ripple_1mhz_pct"] == pytest.approx(low, rel=2e-3)
        assert figures[f"stage{stage}_ripple_10mhz_pct"] == pytest.approx(middle, rel=2e-3)
        assert figures[f"stage{stage}_ripple_100mhz_pct"] == pytest.approx(high, rel=2e-3)
        assert figures[f"stage{stage}_peak_ratio"] == pytest.approx(middle / max(low, high), rel=4e-3)
        assert figures[f"stage{stage}_step_up_pct"] == pytest.approx(100 * (1.01 * 2.79 - 1), rel=1e-3)
        assert figures[f"stage{stage}_step_down_pct"] == pytest.approx(100 * (0.01 / 1.01 - 1), rel=1e-3)
        assert figures[f"stage{stage}_step_up_settle_ns"] == pytest.approx(1 + 30 * math.log(179), abs=1.0)
        assert figures[f"stage{stage}_step_down_settle_ns"] == pytest.approx(1 + 50 * math.log(99), abs=1.0)


def test_ripple_refuses_a_supply_ripple_read_low(tmp_path):
    ripple_wave(tmp_path, supply_ripple=9.7e-3)
    with pytest.raises(DataError):
        post.ripple(tmp_path, 1.8)


def test_ripple_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(DataError):
        post.ripple(tmp_path, 1.8)
    ripple_wave(tmp_path)
    text = (tmp_path / "ripple_wave.txt").read_text()
    (tmp_path / "ripple_wave.txt").write_text(text.replace("i(vsense3)", "i(vsense2)"))
    with pytest.raises(DataError):
        post.ripple(tmp_path, 1.8)


# SHUTDOWN BENCH

def shutdown_wave(path, tau=100e-9):
    time = np.arange(0, 3.5e-6, 0.1e-9)
    enable = np.interp(time, [0, 100e-9, 100.2e-9, 2.0e-6, 2.0002e-6, 3.5e-6], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    after = np.clip(time - 2.0001e-6, 0, None)
    analog = np.where(time < 2.0001e-6, 6e-3, 6e-3 * np.exp(-after / tau))
    spikes = np.where(np.mod(time, 31.25e-9) < 1e-9, 0.3e-6 * 31.25, 0.0)
    write_wave(path / "shutdown_wave.txt", time, {"v(en)": enable, "i(vdda)": -analog, "i(vddd)": -spikes})


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_time_from_en_low_to_power_down_current(tmp_path, printed, tau):
    shutdown_wave(tmp_path, tau)
    post.shutdown(tmp_path, 1.8)
    figures = printed()
    assert figures["below_5ua_us"] == pytest.approx(tau * 1e6 * math.log(6e-3 / 4.7e-6), abs=0.01)
    assert figures["idd_enabled_ma"] == pytest.approx(6.0 + 0.3e-3, rel=1e-3)


def test_shutdown_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(DataError):
        post.shutdown(tmp_path, 1.8)
    shutdown_wave(tmp_path)
    with (tmp_path / "shutdown_wave.txt").open("a") as wave:
        wave.write(" 3.5e-06 0.0\n")
    with pytest.raises(DataError):
        post.shutdown(tmp_path, 1.8)
