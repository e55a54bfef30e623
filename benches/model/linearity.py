#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import model, netlist, wrdata  # noqa: E402
from hayloft.rf import Z0  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

import run  # noqa: E402

FREQUENCY = 2.400e9
# Available power of each tone, from its EMF behind 50 ohm. A beat at 1 MHz is 1 us long, so
# that spacing runs only the two levels that the slopes need.
TWO_TONE_DBM = {1e6: (-45.0, -40.0), 5e6: (-45.0, -40.0, -35.0)}
COMPRESSION_DBM = (-30.0, *np.arange(-20.0, -3.0, 2.0))
# The gate-bias networks (tau of 40 to 73 ns) take up the rectified current of the tones. The
# first 300 ns are dropped, and two beats are compared at 5 MHz to show that this is enough,
# since the bias settles alike at either spacing.
SETTLE = 300e-9
BEATS = {1e6: 1, 5e6: 2}
SETTLED_DB = 0.1
COMPRESSION_WINDOW = 20e-9
REUSE = False


# SIGNALS

def dbm(amplitude):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * Z0) / 1e-3)


def emf(available_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (available_dbm / 10))


def two_tone_products(time, signal, spacing, start):
    """Fundamental and IM3 (dBm, each the mean of its two tones) over one beat from start."""
    keep = (time >= start) & (time <= start + 1 / spacing * (1 + 1e-9))
    time, signal = time[keep], signal[keep]
    if len(time) < 100 or time[-1] - time[0] < 0.999 / spacing:
        raise DataError("the run is shorter than one beat after the settling time")
    carrier = round(FREQUENCY / spacing)
    # Products near DC, the carrier and its second harmonic, in steps of the spacing.
    steps = [1, 2, *range(carrier - 1, carrier + 3), *range(2 * carrier - 1, 2 * carrier + 3)]
    found = dict(zip(steps, model.phasors(time, signal, [step * spacing for step in steps])))
    fundamental = (dbm(found[carrier]) + dbm(found[carrier + 1])) / 2
    intermodulation = (dbm(found[carrier - 1]) + dbm(found[carrier + 2])) / 2
    return fundamental, intermodulation


def intercept(rows):
    """IIP3 at the lowest level, from rows of (input, fundamental, IM3), after the slope checks."""
    rows = np.array(sorted(rows))
    if len(rows) < 2:
        raise DataError("an intercept needs two or more levels")
    rise = rows[1, 0] - rows[0, 0]
    fundamental_slope = (rows[1, 1] - rows[0, 1]) / rise
    intermodulation_slope = (rows[1, 2] - rows[0, 2]) / rise
    # The lowest levels sit deepest in the cubic region, so their slopes must be 1 and 3.
    if not (0.9 < fundamental_slope < 1.1 and 2.7 < intermodulation_slope < 3.3):
        raise DataError(f"slopes of {fundamental_slope:.2f} and {intermodulation_slope:.2f} between the two lowest "
                        "levels are not 1 and 3, so no intercept is read")
    return rows[0, 0] + (rows[0, 1] - rows[0, 2]) / 2, fundamental_slope, intermodulation_slope


def fundamental_dbm(time, signal, start, length):
    keep = (time >= start) & (time <= start + length)
    if np.count_nonzero(keep) < 100:
        raise DataError("too few points in the gain window")
    return dbm(model.phasors(time[keep], signal[keep], [FREQUENCY, 2 * FREQUENCY, 3 * FREQUENCY])[0])


def compression_point(rows):
    """Input P1dB (dBm) from rows of (input, gain in dB), the lowest level as the small-signal gain."""
    rows = np.array(sorted(rows))
    if len(rows) < 3:
        raise DataError("a compression sweep needs three or more levels")
    compression = rows[:, 1] - rows[0, 1]
    curve = PchipInterpolator(rows[:, 0], compression + 1)
    for index in range(1, len(rows)):
        if compression[index] <= -1:
            return brentq(curve, rows[index - 1, 0], rows[index, 0])
    raise DataError(f"the gain falls by only {-compression.min():.2f} dB up to {rows[-1, 0]:.1f} dBm, so no P1dB is read")


# RUNS

def two_tone(folder, header, cells, spacing, level):
    name = f"two_tone_{spacing / 1e6:g}MHz_{-level:g}dBm"
    beats = BEATS[spacing]
    if not (REUSE and (folder / name).exists()):
        run.simulate("two_tone", folder, header, cells, run_name=name, values={
            "AMPLITUDE": f"{emf(level):.6g}", "SECOND": f"{FREQUENCY + spacing:.10g}",
            "STOP": f"{SETTLE + beats / spacing:.6g}", "OUTPUT": name})
    time, columns = wrdata.read_wrdata(folder / name, ["v(rfout)|real"])
    windows = [two_tone_products(time, columns["v(rfout)"], spacing, SETTLE + beat / spacing) for beat in range(beats)]
    if beats == 2 and abs(windows[1][1] - windows[0][1]) > SETTLED_DB:
        raise DataError(f"{name}: IM3 moves by {windows[1][1] - windows[0][1]:.2f} dB from one beat to the next, "
                        f"so {SETTLE * 1e9:.0f} ns do not settle the bias")
    return (level, *windows[-1])


def compression(folder, header, cells, level):
    name = f"compression_{-level:g}dBm"
    if not (REUSE and (folder / name).exists()):
        run.simulate("compression", folder, header, cells, run_name=name, values={
            "AMPLITUDE": f"{emf(level):.6g}", "STOP": f"{SETTLE + COMPRESSION_WINDOW:.6g}", "OUTPUT": name})
    time, columns = wrdata.read_wrdata(folder / name, ["v(rfout)|real"])
    early = fundamental_dbm(time, columns["v(rfout)"], SETTLE - COMPRESSION_WINDOW, COMPRESSION_WINDOW)
    late = fundamental_dbm(time, columns["v(rfout)"], SETTLE, COMPRESSION_WINDOW)
    if abs(late - early) > SETTLED_DB / 4:
        raise DataError(f"{name}: the gain moves by {late - early:.3f} dB over {COMPRESSION_WINDOW * 1e9:.0f} ns, "
                        "so the bias has not settled")
    return level, late - level


def netlist_kind(cells):
    return netlist.describe(Path(cells).read_text())


def corner(folder):
    folder = Path(folder).resolve()
    header, cells, parameters = folder / "header.spice", folder / "cells.spice", folder / "model_parameters.json"
    spiceinit = folder.parents[2] / "spice" / ".spiceinit"
    for path in (header, cells, parameters, spiceinit):
        if not path.exists():
            raise DataError(f"{path} is missing; run the model bench through signoff sim first")
    return folder, header, cells, parameters, spiceinit


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DataError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def write_table(path, results, source, netlist):
    lines = [
        f"Linearity at 2.4 GHz from ``make iip3`` at commit {source}, on the {netlist}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        *[f"     - IIP3, tones {spacing / 1e6:g} MHz apart, transistors and model (dBm)" for spacing in TWO_TONE_DBM],
        "     - Input P1dB, transistors (dBm)",
    ]
    keys = [f"{spacing / 1e6:g}MHz" for spacing in TWO_TONE_DBM] + ["p1db"]
    for result in results:
        lines += [f"   * - {result['corner']}"]
        lines += [f"     - {result[key]:.2f} and {result['model_' + key]:.2f}" if "model_" + key in result else f"     - {result[key]:.2f}" for key in keys]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Two-tone IIP3 and P1dB of the whole amplifier against the model")
    parser.add_argument("table", help="table file to write")
    parser.add_argument("runs", help="folder that holds the model bench's run of each corner")
    parser.add_argument("corners", help="corners, separated by commas")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folders instead of simulating them again")
    arguments = parser.parse_args()
    global REUSE
    REUSE = arguments.reuse

    corners = [corner(Path(arguments.runs) / name) for name in arguments.corners.split(",")]
    source = commit()
    kinds = {netlist_kind(cells) for _, _, cells, _, _ in corners}
    spiceinits = {spiceinit for *_, spiceinit in corners}
    if len(kinds) != 1 or len(spiceinits) != 1:
        raise DataError("the corners come from different runs of the model bench")
    netlist = kinds.pop()
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinits.pop().parent)

    # RUNS
    # The longest runs go first, so that the pool empties evenly.
    tasks = []
    for folder, header, cells, _, _ in corners:
        for spacing, levels in TWO_TONE_DBM.items():
            for level in levels:
                tasks.append((SETTLE + BEATS[spacing] / spacing, folder, spacing, (two_tone, folder, header, cells, spacing, level)))
        for level in COMPRESSION_DBM:
            tasks.append((SETTLE + COMPRESSION_WINDOW, folder, None, (compression, folder, header, cells, level)))
    tasks.sort(key=lambda task: -task[0])
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        pending = [(folder, spacing, pool.submit(*call)) for _, folder, spacing, call in tasks]
        finished = [(folder, spacing, job.result()) for folder, spacing, job in pending]

    # FIGURES
    results = []
    for folder, _, _, parameters, _ in corners:
        result = {"corner": folder.name}
        print(f"== {folder.name}")
        for spacing in TWO_TONE_DBM:
            rows = [row for where, step, row in finished if where == folder and step == spacing]
            print(f"tones {spacing / 1e6:g} MHz apart: input (dBm), fundamental out (dBm), IM3 out (dBm), IIP3 from this level (dBm)")
            for available, fundamental, intermodulation in sorted(rows):
                print(f"  {available:7.2f}  {fundamental:8.2f}  {intermodulation:8.2f}  {available + (fundamental - intermodulation) / 2:7.2f}")
            found, fundamental_slope, intermodulation_slope = intercept(rows)
            print(f"  slopes {fundamental_slope:.2f} and {intermodulation_slope:.2f}, IIP3 {found:.2f} dBm")
            result[f"{spacing / 1e6:g}MHz"] = found
            result[f"model_{spacing / 1e6:g}MHz"] = model.iip3_dbm(model.load_parameters(parameters), FREQUENCY, spacing)
            print(f"  model IIP3 {result[f'model_{spacing / 1e6:g}MHz']:.2f} dBm")
        gains = [row for where, step, row in finished if where == folder and step is None]
        result["p1db"] = compression_point(gains)
        print("single tone: input (dBm), gain (dB)")
        for available, gain in sorted(gains):
            print(f"  {available:7.2f}  {gain:7.3f}")
        print(f"input P1dB at 2.4 GHz, transistors: {result['p1db']:.2f} dBm")
        results.append(result)
    write_table(arguments.table, results, source, netlist)
    print(f"table written to {arguments.table}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
