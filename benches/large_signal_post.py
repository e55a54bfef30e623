import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import transient, wrdata  # noqa: E402

CURRENTS = ["i(vsense1)", "i(vsense2)", "i(vsense3)"]


def waveforms(path, names):
    """Time and the named real vectors of a transient wrdata file, in the order given."""
    time, vectors = wrdata.read_wrdata(path, [f"{name}|real" for name in names])
    return time, [vectors[name] for name in names]


def before(time, values, stop):
    keep = time < stop
    return time[keep], values[keep]


def print_figure(name, value):
    wrdata.print_figures({name: value})


# BLOCKER
BLOCKER_FREQUENCY = 2.45e9
BLOCKER_EMF = 0.6325
BLOCKER_SPAN = (2.0e-6, 3.0e-6)
TONE_FREQUENCY = 2.4e9
IDLE_WINDOW = (1.7e-6, 1.9e-6)
TONE_BEFORE = (1.92e-6, 1.95e-6)
TONE_AFTER = (4.52e-6, 4.55e-6)
RECOVERY_END = 4.5e-6
RECOVERY_PCT = 2.0

# Ten blocker periods, so the mean holds whole periods while the blocker is on.
BLOCKER_WINDOW = 10 / BLOCKER_FREQUENCY


def blocker(run, vdd):
    names = [*CURRENTS, "v(rf_emf)", "v(rfout)", "v(bias_ok)"]
    time, (*currents, emf, output, bias_ok) = waveforms(run / "blocker_wave.txt", names)

    # The deck's timing must match the windows read here. The tolerance allows for the
    # interpolation between the 15 to 20 time points of each blocker period.
    start, end = BLOCKER_SPAN
    drive = abs(transient.tone_phasor(time, emf, BLOCKER_FREQUENCY, start + 0.5e-6, end))
    if abs(drive - BLOCKER_EMF) > 0.05 * BLOCKER_EMF:
        raise wrdata.DataError(f"blocker EMF of {drive:.4f} V over its window, expected {BLOCKER_EMF} V")
    if transient.window_mean(time, bias_ok, *IDLE_WINDOW) < vdd / 2:
        raise wrdata.DataError("BIAS_OK is low before the blocker")

    recoveries = {}
    for stage, current in enumerate(currents, start=1):
        idle = transient.window_mean(time, current, *IDLE_WINDOW)
        during = transient.window_mean(time, current, start + 0.5e-6, end)
        recoveries[f"stage{stage}"] = transient.time_to_settle(
            *before(time, current, RECOVERY_END), idle, RECOVERY_PCT, end, BLOCKER_WINDOW)
        print_figure(f"stage{stage}_idle_ma", idle * 1e3)
        print_figure(f"stage{stage}_blocker_ma", during * 1e3)
        print_figure(f"stage{stage}_recovery_ns", recoveries[f"stage{stage}"] * 1e9)
    print_figure("recovery_ns", transient.worst(recoveries)[1] * 1e9)

    gains = []
    for window in (TONE_BEFORE, TONE_AFTER):
        out = transient.tone_phasor(time, output, TONE_FREQUENCY, *window)
        source = transient.tone_phasor(time, emf, TONE_FREQUENCY, *window)
        gains.append(transient.gain_db(out, source))
    print_figure("gain_before_db", gains[0])
    print_figure("gain_after_db", gains[1])
    print_figure("gain_change_db", gains[1] - gains[0])
    print_figure("bias_ok_falls", transient.count_crossings(time, bias_ok, vdd / 2, rising=False, after=IDLE_WINDOW[0]))


# SUPPLY RIPPLE AND STEP
RIPPLE_AMPLITUDE = 10e-3
DC_WINDOW = (1.8e-6, 2.0e-6)
RIPPLE_WINDOWS = {
    "1mhz": (1e6, 3.0e-6, 5.0e-6),
    "10mhz": (10e6, 5.2e-6, 5.6e-6),
    "100mhz": (100e6, 5.8e-6, 6.0e-6),
}
STEADY_PCT = 2.0
STEP_UP = 6.5e-6
STEP_DOWN = 8.0e-6
FINAL_WIDTH = 0.2e-6
STEP_SETTLE_PCT = 1.0
STEP_WINDOW = 1e-9


def step_response(time, current, reference, edge, stop):
    """Largest excursion from reference in %, the settled value and the settling time after the edge."""
    excursion = transient.largest_excursion_pct(time, current, reference, edge, stop)
    final = transient.window_mean(time, current, stop - FINAL_WIDTH, stop)
    settle = transient.time_to_settle(*before(time, current, stop), final, STEP_SETTLE_PCT, edge, STEP_WINDOW)
    return excursion, final, settle


def ripple(run, vdd):
    time, (supply, *currents) = waveforms(run / "ripple_wave.txt", ["v(vdda)", *CURRENTS])

    # A step too coarse for 100 MHz reads the supply's own ripple low, so it is checked first.
    for name, (frequency, start, stop) in RIPPLE_WINDOWS.items():
        amplitude = transient.steady_amplitude(time, supply, frequency, start, stop, STEADY_PCT)
        if abs(amplitude - RIPPLE_AMPLITUDE) > 0.01 * RIPPLE_AMPLITUDE:
            raise wrdata.DataError(f"VDDA ripple at {name} reads {amplitude * 1e3:.3f} mV, not 10 mV")

    for stage, current in enumerate(currents, start=1):
        dc = transient.window_mean(time, current, *DC_WINDOW)
        print_figure(f"stage{stage}_dc_ma", dc * 1e3)
        figures = {}
        for name, (frequency, start, stop) in RIPPLE_WINDOWS.items():
            amplitude = transient.steady_amplitude(time, current, frequency, start, stop, STEADY_PCT)
            figures[name] = 100 * amplitude / dc
            print_figure(f"stage{stage}_ripple_{name}_pct", figures[name])
        print_figure(f"stage{stage}_peak_ratio",
                     transient.peak_ratio(figures["1mhz"], figures["10mhz"], figures["100mhz"]))

        settled = transient.window_mean(time, current, STEP_UP - FINAL_WIDTH, STEP_UP)
        up, high, up_settle = step_response(time, current, settled, STEP_UP, STEP_DOWN)
        down, _, down_settle = step_response(time, current, high, STEP_DOWN, time[-1])
        print_figure(f"stage{stage}_step_up_pct", up)
        print_figure(f"stage{stage}_step_down_pct", down)
        print_figure(f"stage{stage}_step_up_settle_ns", up_settle * 1e9)
        print_figure(f"stage{stage}_step_down_settle_ns", down_settle * 1e9)


# TIME TO POWER-DOWN CURRENT
CLOCK_PERIOD = 31.25e-9
POWERDOWN_LIMIT = 5e-6
ENABLED_WINDOW = (1.9e-6, 2.0e-6)


def shutdown(run, vddd):
    names = ["v(en)", "i(vdda)", "i(vddd)"]
    time, (enable, analog, digital) = waveforms(run / "shutdown_wave.txt", names)
    total = -(analog + digital)
    t_low = transient.crossing(time, enable, vddd / 2, rising=False)

    # The mean over one clock period hides the clock gate's charge spikes.
    print_figure("idd_enabled_ma", transient.window_mean(time, total, *ENABLED_WINDOW) * 1e3)
    print_figure("below_5ua_us", transient.time_to_stay_below(time, total, POWERDOWN_LIMIT, t_low, CLOCK_PERIOD) * 1e6)
    print_figure("idd_final_ua", transient.window_mean(time, total, time[-1] - 8 * CLOCK_PERIOD, time[-1]) * 1e6)


BENCHES = {"blocker": blocker, "ripple": ripple, "shutdown": shutdown}
SUPPLY = {"blocker": "SIGNOFF_VDD", "ripple": "SIGNOFF_VDD", "shutdown": "SIGNOFF_VDDD"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[args.bench](run, float(os.environ[SUPPLY[args.bench]]))
    except (wrdata.DataError, KeyError, ValueError) as error:
        print(f"large_signal_post {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
