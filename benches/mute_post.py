#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import rf, wrdata  # noqa: E402

BAND = (0.8e9, 2.5e9)

# MUTE must sit within a tenth of VDDA of its rail in each run.
RAIL_FRACTION = 0.1


def read_state(path):
    """MUTE and VDDA from the line that the deck writes after each operating point."""
    path = Path(path)
    if not path.exists():
        raise wrdata.DataError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 4 or fields[0] != "mute_v" or fields[2] != "vdda_v":
        raise wrdata.DataError(f"{path}: expected 'mute_v V vdda_v V', got {' '.join(fields)!r}")
    try:
        mute, vdda = float(fields[1]), float(fields[3])
    except ValueError:
        raise wrdata.DataError(f"{path}: not numeric") from None
    if not (np.isfinite(mute) and np.isfinite(vdda)) or vdda <= 0:
        raise wrdata.DataError(f"{path}: MUTE {mute} V with VDDA {vdda} V")
    return mute, vdda


def check_state(path, muted):
    mute, vdda = read_state(path)
    target = vdda if muted else 0.0
    if abs(mute - target) > RAIL_FRACTION * vdda:
        state = "high" if muted else "low"
        raise wrdata.DataError(f"{path}: MUTE is {mute:.3f} V with VDDA at {vdda:.3f} V, expected {state}")


def read_state_network(run, state):
    network, _ = rf.read_two_port(run, probes=(), prefix=f"{state}_")
    return network


def mute_figures(muted, unmuted):
    """Worst muted S21 and the least mute depth over the band, from two networks on one sweep."""
    if not np.array_equal(muted.f, unmuted.f):
        raise wrdata.DataError("the muted and unmuted runs have different sweeps")
    frequency = muted.f
    s21_muted = rf.db20(muted.s[:, 1, 0])
    s21_open = rf.db20(unmuted.s[:, 1, 0])
    return {
        "s21_max_db": rf.band_worst(frequency, s21_muted, *BAND, "max"),
        "depth_min_db": rf.band_worst(frequency, s21_open - s21_muted, *BAND, "min"),
        "s21_open_min_db": rf.band_worst(frequency, s21_open, *BAND, "min"),
        "s11_max_db": rf.band_worst(frequency, rf.db20(muted.s[:, 0, 0]), *BAND, "max"),
        "s22_max_db": rf.band_worst(frequency, rf.db20(muted.s[:, 1, 1]), *BAND, "max"),
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_state(run / "muted_state.txt", muted=True)
    check_state(run / "open_state.txt", muted=False)
    figures = mute_figures(read_state_network(run, "muted"), read_state_network(run, "open"))
    wrdata.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (wrdata.DataError, OSError, ValueError) as error:
        print(f"mute_post: {error}", file=sys.stderr)
        sys.exit(1)
