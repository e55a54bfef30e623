import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import transient, wrdata  # noqa: E402

CLOCK_PERIOD = 31.25e-9
CURRENTS = ["i(vsense1)", "i(vsense2)", "i(vsense3)"]
TONES = {"0g9": 0.9e9, "2g4": 2.4e9}


def waveforms(path, names):
    """Time and the named real vectors of a transient wrdata file, in the order given."""
    time, vectors = wrdata.read_wrdata(path, [f"{name}|real" for name in names])
    return time, [vectors[name] for name in names]


def stage_settling(time, ready_time, currents, final_window):
    """Prints each stage's current error at ready against its final value, and returns the worst."""
    errors = {}
    for stage, current in enumerate(currents, start=1):
        final = transient.window_mean(time, current, *final_window)
        at_ready = transient.window_mean(time, current, ready_time - CLOCK_PERIOD, ready_time)
        errors[f"stage{stage}"] = transient.settling_error_pct(at_ready, final)
        print(f"stage{stage}_final_ma = {final * 1e3:.4f}")
        print(f"stage{stage}_settle_error_pct = {errors[f'stage{stage}']:.4f}")
    return transient.worst(errors)[1]


# BENCHES

def enable_to_ready(time, enable, ready, currents, vddd, final_window):
    t_enable = transient.crossing(time, enable, vddd / 2)
    t_ready = transient.crossing(time, ready, vddd / 2, after=t_enable)
    print(f"ready_us = {(t_ready - t_enable) * 1e6:.4f}")
    print(f"settle_error_pct = {stage_settling(time, t_ready, currents, final_window):.4f}")


def system(run, vddd):
    names = ["v(en)", "v(ready)", *CURRENTS, "v(rf_emf)", "v(rfout)", "v(mute_req)", "v(xlna.mute)"]
    time, (enable, ready, *currents, emf, output, _, _) = waveforms(run / "system_wave.txt", names)

    # Final currents are taken before the tones start, so rectified RF cannot move them.
    enable_to_ready(time, enable, ready, currents, vddd, (3.2e-6, 3.4e-6))

    gains = []
    for name, frequency in TONES.items():
        out = transient.tone_phasor(time, output, frequency, 3.41e-6, 3.43e-6)
        source = transient.tone_phasor(time, emf, frequency, 3.41e-6, 3.43e-6)
        gains.append(transient.gain_db(out, source))
        print(f"gain_{name}_db = {gains[-1]:.3f}")
    print(f"gain_db = {min(gains):.3f}")


def poweron(run, vddd):
    time, (clock, ready, *currents) = waveforms(run / "poweron_wave.txt", ["v(clk)", "v(ready)", *CURRENTS])
    t_clock = transient.crossing(time, clock, vddd / 2)
    t_ready = transient.crossing(time, ready, vddd / 2)
    print(f"ready_cycles = {(t_ready - t_clock) / CLOCK_PERIOD:.3f}")
    error = stage_settling(time, t_ready, currents, (time[-1] - 200e-9, time[-1]))
    print(f"settle_error_pct = {error:.4f}")


def ramp(run, vddd):
    time, (enable, ready, *currents) = waveforms(run / "ramp_wave.txt", ["v(en)", "v(ready)", *CURRENTS])
    enable_to_ready(time, enable, ready, currents, vddd, (time[-1] - 200e-9, time[-1]))


def glitch(run, vddd):
    time, (enable, ready, *currents) = waveforms(run / "glitch_wave.txt", ["v(en)", "v(ready)", *CURRENTS])
    t_ready = transient.crossing(time, ready, vddd / 2)
    t_first_pulse = transient.crossing(time, enable, vddd / 2, rising=False, after=t_ready)
    print(f"ready_falls = {transient.count_crossings(time, ready, vddd / 2, rising=False, after=t_ready)}")

    # Each stage's current is compared in 10 ns windows after the pulses with its mean
    # over the 100 ns before them.
    worst = {}
    for stage, current in enumerate(currents, start=1):
        before = transient.window_mean(time, current, t_first_pulse - 100e-9, t_first_pulse)
        errors = [
            transient.settling_error_pct(transient.window_mean(time, current, start, start + 10e-9), before)
            for start in [t_first_pulse + 10e-9 * k for k in range(int((time[-1] - t_first_pulse) / 10e-9))]
        ]
        if not errors:
            raise wrdata.DataError("no window after the pulses")
        worst[f"stage{stage}"] = max(errors)
        print(f"stage{stage}_disturb_pct = {worst[f'stage{stage}']:.4f}")
    print(f"disturb_pct = {transient.worst(worst)[1]:.4f}")


BENCHES = {"system": system, "poweron": poweron, "ramp": ramp, "glitch": glitch}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[args.bench](run, float(os.environ["SIGNOFF_VDDD"]))
    except (wrdata.DataError, KeyError, ValueError) as error:
        print(f"wakeup_post {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
