import importlib.util
import math
import threading
import time as clock
from pathlib import Path

import numpy as np
import pytest

from hayloft import linearity, model, spice, tones
from hayloft.rf import Z0
from hayloft.wrdata import DataError
from tests.test_model import cascade

ROOT = Path(__file__).resolve().parents[1]
CASE = linearity.TwoToneCase("2g4_50mhz", 2.4e9, 50e6, 20e-9, 200e-9, 10e-12)


def amplitude(level_dbm):
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(level_dbm) / 10))


def fake_deck(monkeypatch, write):
    """Stands in for ngspice: write(values) gives the time and v(rfout) of the run."""
    runs = []

    def run_deck(path, folder, header, cells, values=None, run_name=None, reuse=False):
        runs.append((path.name, values))
        written = write(values)
        if written is not None:
            time, signal = written
            lines = ["time v(rfout)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, signal)]
            (folder / values["OUTPUT"]).write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return runs


def amplifier(values, gain_db=13.5, iip3_dbm=-11.0, drift_db=0.0, stop=None):
    """Two tones through a gain and a cubic, with an IM3 that can move by drift_db over the run."""
    stop = float(values["STOP"]) if stop is None else stop
    first, second = float(values["FIRST"]), float(values["SECOND"])
    level = tones.dbm(float(values["AMPLITUDE"]) / 2)
    time = np.arange(0, stop, 10e-12)
    output = level + gain_db
    product = output - 2 * (iip3_dbm - level) + drift_db * (1 - time / stop)
    signal = np.zeros_like(time)
    for frequency, power in ((first, output), (second, output), (2 * first - second, product), (2 * second - first, product)):
        signal += amplitude(power) * np.cos(2 * math.pi * frequency * time + 0.4)
    return time, signal


def test_two_tone_run_reads_its_products(monkeypatch, tmp_path):
    runs = fake_deck(monkeypatch, amplifier)
    rows = []
    for level in (-45.0, -40.0):
        found = linearity.two_tone(tmp_path, "header.spice", "cells.spice", CASE, level)
        assert found.fundamental == pytest.approx(level + 13.5, abs=1e-3)
        rows.append((level, found))
    assert tones.intercept(linearity.intercept_rows(rows))[0] == pytest.approx(-11.0, abs=1e-3)
    name, values = runs[0]
    assert name == "two_tone.sp"
    assert float(values["SECOND"]) - float(values["FIRST"]) == pytest.approx(50e6)
    assert float(values["STOP"]) == pytest.approx(220e-9)
    assert tones.dbm(float(values["AMPLITUDE"]) / 2) == pytest.approx(-45.0, abs=1e-4)


def test_two_tone_run_that_has_not_settled_fails(monkeypatch, tmp_path):
    fake_deck(monkeypatch, lambda values: amplifier(values, drift_db=3.0))
    with pytest.raises(DataError, match="not settled"):
        linearity.two_tone(tmp_path, "header.spice", "cells.spice", CASE, -45.0)


def test_two_tone_run_that_stops_early_fails(monkeypatch, tmp_path):
    fake_deck(monkeypatch, lambda values: amplifier(values, stop=210e-9))
    with pytest.raises(DataError, match="cover"):
        linearity.two_tone(tmp_path, "header.spice", "cells.spice", CASE, -45.0)


def test_two_tone_run_without_output_fails(monkeypatch, tmp_path):
    fake_deck(monkeypatch, lambda values: None)
    with pytest.raises(DataError, match="missing"):
        linearity.two_tone(tmp_path, "header.spice", "cells.spice", CASE, -45.0)


def test_two_tone_run_with_a_garbled_output_fails(monkeypatch, tmp_path):
    def garbled(values):
        (tmp_path / values["OUTPUT"]).write_text("time v(rfout)\n0 0\n1e-12 nan?\n")

    fake_deck(monkeypatch, garbled)
    with pytest.raises(DataError, match="not numeric"):
        linearity.two_tone(tmp_path, "header.spice", "cells.spice", CASE, -45.0)


def single_tone(drift=0.0):
    """A deck's output with 12 dB of gain and a second harmonic at -24 dBc that grows by drift every second."""
    def write(values):
        frequency = float(values["FREQUENCY"])
        level = tones.dbm(float(values["AMPLITUDE"]) / 2)
        time = np.arange(0, float(values["STOP"]), 10e-12)
        signal = amplitude(level + 12.0) * np.cos(2 * math.pi * frequency * time)
        signal += amplitude(level + 12.0 - 24.0) * (1 + drift * time) * np.cos(4 * math.pi * frequency * time + 1.0)
        return time, signal

    return write


def test_one_tone_run_reads_gain_and_second_harmonic(monkeypatch, tmp_path):
    fake_deck(monkeypatch, single_tone())
    length = tones.whole_cycles(0.915e9, 20e-9)
    gain, harmonic = linearity.one_tone(tmp_path, "header.spice", "cells.spice", 0.915e9, -30.0, 300e-9, length, 20e-12)
    assert gain == pytest.approx(12.0, abs=1e-3)
    assert harmonic == pytest.approx(-24.0, abs=0.01)


def test_one_tone_holds_only_a_harmonic_that_it_gives_to_the_settling_check(monkeypatch, tmp_path):
    fake_deck(monkeypatch, single_tone(drift=1 / 300e-9))
    length = tones.whole_cycles(2.4e9, 20e-9)
    gain, harmonic = linearity.one_tone(tmp_path, "header.spice", "cells.spice", 2.4e9, -4.0, 300e-9, length, 10e-12, harmonic=False)
    assert gain == pytest.approx(12.0, abs=1e-3)
    assert harmonic is None
    with pytest.raises(DataError, match="second harmonic moves"):
        linearity.one_tone(tmp_path, "header.spice", "cells.spice", 2.4e9, -4.0, 300e-9, length, 10e-12)


def test_every_case_window_lies_on_its_bins():
    for case in linearity.TWO_TONE.values():
        tones.check_bins([case.first, case.spacing], case.length)
        assert case.settle >= max(linearity.EARLIER)


# POOL

def test_jobs_default_setting_and_limits(monkeypatch):
    monkeypatch.delenv(linearity.JOBS_VARIABLE, raising=False)
    assert linearity.jobs() == 2
    monkeypatch.setenv(linearity.JOBS_VARIABLE, "3")
    assert linearity.jobs() == 3
    assert linearity.jobs(1) == 1
    for wrong in ("5", "0", "two"):
        monkeypatch.setenv(linearity.JOBS_VARIABLE, wrong)
        with pytest.raises(DataError):
            linearity.jobs()


def test_pool_runs_the_longest_first_and_keeps_the_order():
    started = []
    lock = threading.Lock()

    def task(name):
        with lock:
            started.append(name)
        return name.upper()

    calls = [(50e-9, task, "short"), (1e-6, task, "long"), (200e-9, task, "middle")]
    assert linearity.run_all(calls, 1) == ["SHORT", "LONG", "MIDDLE"]
    assert started == ["long", "middle", "short"]


def test_pool_raises_the_first_failure():
    def task(seconds):
        clock.sleep(seconds)
        if seconds:
            raise DataError("ngspice exited with 1")
        return seconds

    with pytest.raises(DataError, match="exited"):
        linearity.run_all([(1, task, 0.01), (2, task, 0.0), (3, task, 0.0)], 2)


# BENCH

def load_bench():
    spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches" / "linearity" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_environment(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", linearity.JOBS_VARIABLE: "2"}.items():
        monkeypatch.setenv(name, str(value))


def spacing_intercept(values):
    """A different IIP3 for each case, so that a figure under the wrong name is caught."""
    first, spacing = float(values["FIRST"]), float(values["SECOND"]) - float(values["FIRST"])
    return -6.0 - spacing / 1e7 - (4.0 if first < 1e9 else 0.0)


def test_bench_prints_each_case_under_its_own_name(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    bench_environment(monkeypatch, tmp_path)
    fake_deck(monkeypatch, lambda values: amplifier(values, iip3_dbm=spacing_intercept(values)))
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"2g4_5mhz": -6.5, "2g4_20mhz": -8.0, "2g4_50mhz": -11.0, "0g915_20mhz": -12.0}
    for name, iip3 in expected.items():
        assert float(figures[f"iip3_{name}_dbm"]) == pytest.approx(iip3, abs=2e-3)
        assert float(figures[f"im3_slope_{name}"]) == pytest.approx(3.0, abs=1e-3)
        assert float(figures[f"im3_asymmetry_{name}_db"]) == pytest.approx(0.0, abs=1e-3)
    assert len(figures) == 12


def test_bench_with_a_slope_off_prints_no_figure(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    bench_environment(monkeypatch, tmp_path)

    def flattened(values):
        level = tones.dbm(float(values["AMPLITUDE"]) / 2)
        return amplifier(values, iip3_dbm=-11.0 + 0.4 * (level + 45))

    fake_deck(monkeypatch, flattened)
    with pytest.raises(DataError, match="slopes"):
        bench.main()
    assert capsys.readouterr().out == ""


# MAKE IIP3

def load_sweep():
    spec = importlib.util.spec_from_file_location("make_iip3", ROOT / "benches" / "model" / "linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_runs(tmp_path, corners):
    """Folders as the model bench leaves them, with a parameter file of a plain amplifier."""
    runs = tmp_path / "model" / "spec" / "model"
    for corner in corners:
        (runs / corner).mkdir(parents=True)
        (runs / corner / "header.spice").write_text("* tt\n")
        (runs / corner / "cells.spice").write_text("* The cells of bench model\n* lna_core, extracted by Magic\n")
        model.write_parameters(runs / corner / "model_parameters.json", cascade())
    (tmp_path / "model" / "spice").mkdir()
    (tmp_path / "model" / "spice" / ".spiceinit").write_text(spice.SPICEINIT)
    return runs


def sweep_deck(values):
    """Two tones with IIP3 of -11 dBm and IIP2 of 20 dBm, or one tone that compresses 1 dB at -9 dBm."""
    level = tones.dbm(float(values["AMPLITUDE"]) / 2)
    time = np.arange(0, float(values["STOP"]), 10e-12)
    if "FREQUENCY" in values:
        frequency = float(values["FREQUENCY"])
        knee = -9.0 - 10 * math.log10(math.sqrt(10 ** 0.1 - 1))
        output = level + 12.0 - 10 * math.log10(1 + 10 ** ((level - knee) / 5))
        signal = amplitude(output) * np.cos(2 * math.pi * frequency * time)
        return time, signal + amplitude(output - 24.0) * np.cos(4 * math.pi * frequency * time)
    time, signal = amplifier(values, gain_db=12.0, iip3_dbm=-11.0)
    first, second = float(values["FIRST"]), float(values["SECOND"])
    for frequency in (second - first, first + second):
        signal += amplitude(2 * level + 12.0 - 20.0) * np.cos(2 * math.pi * frequency * time)
    return time, signal


def test_make_iip3_table_of_known_signals(monkeypatch, tmp_path):
    sweep = load_sweep()
    runs = model_runs(tmp_path, ["tt", "ss_cold"])
    fake_deck(monkeypatch, sweep_deck)
    monkeypatch.setattr(sweep, "TWO_TONE", ("2g4_20mhz", "0g915_20mhz"))
    monkeypatch.setattr(sweep, "COMPRESSION_DBM", {frequency: (-30.0, -20.0, -14.0, -10.0, -8.0, -6.0) for frequency in (2.4e9, 0.915e9)})
    table = tmp_path / "linearity.rst"
    monkeypatch.setattr("sys.argv", ["linearity.py", "--jobs", "2", "--compression-corners", "ss_cold", str(table), str(runs), "tt"])
    assert sweep.main() == 0

    rows = {}
    lines = table.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("   * - ") and not line.endswith("Figure"):
            rows[line[7:]] = [cell.strip()[2:] for cell in lines[index + 1:index + 3]]
    assert float(rows["IIP3 at 2.4 GHz, tones 20 MHz apart, transistors (dBm)"][0]) == pytest.approx(-11.0, abs=0.01)
    assert rows["IIP3 at 0.915 GHz, tones 20 MHz apart, transistors (dBm)"][1] == "not run"
    assert float(rows["IIP2 at 2.4 GHz, tones 20 MHz apart, difference product at 20 MHz (dBm)"][0]) == pytest.approx(20.0, abs=0.01)
    assert float(rows["IIP2 at 2.4 GHz, tones 20 MHz apart, sum product at 4.82 GHz (dBm)"][0]) == pytest.approx(20.0, abs=0.01)
    for corner in range(2):
        assert float(rows["Input P1dB at 2.4 GHz (dBm)"][corner]) == pytest.approx(-9.0, abs=0.05)
        assert float(rows["Input P1dB at 0.915 GHz (dBm)"][corner]) == pytest.approx(-9.0, abs=0.05)
        assert float(rows["Second harmonic of a -30 dBm tone at 0.915 GHz, at 1.83 GHz, transistors (dBc)"][corner]) == pytest.approx(-24.0, abs=0.01)
    parameters = cascade()
    assert float(rows["IIP3 at 2.4 GHz, tones 20 MHz apart, model (dBm)"][0]) == pytest.approx(model.iip3_dbm(parameters, 2.4e9, 20e6), abs=0.006)
    harmonic = model.second_harmonic_dbc(parameters, 0.915e9, -30.0)
    assert float(rows["Second harmonic of a -30 dBm tone at 0.915 GHz, at 1.83 GHz, model (dBc)"][1]) == pytest.approx(harmonic, abs=0.006)
