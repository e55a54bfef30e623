#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import linearity, model, netlist, tones  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

TWO_TONE = ("2g4_1mhz", "2g4_5mhz", "2g4_20mhz", "2g4_50mhz", "0g915_20mhz")
TWO_TONE_DBM = (-45.0, -40.0)
# At ss_hot the bias still drifts at 300 ns: IM3 with tones 5 MHz apart moved by 0.12 dB between
# the windows at 225 and 300 ns, and by 0.10 dB at 1 MHz, so these two windows start later here.
LATE_SETTLE = {"2g4_1mhz": 500e-9, "2g4_5mhz": 500e-9}
# IIP2 comes from the same runs as IIP3 with tones at 2.400 and 2.420 GHz.
SECOND_ORDER = "2g4_20mhz"
SECOND_ORDER_PRODUCTS = {"difference": "difference product at 20 MHz", "sum": "sum product at 4.82 GHz"}
COMPRESSION_FREQUENCIES = (2.400e9, 0.915e9)
COMPRESSION_DBM = (-30.0, *np.arange(-20.0, -3.0, 2.0))
COMPRESSION_SETTLE = 300e-9
COMPRESSION_WINDOW = 20e-9
COMPRESSION_STEP = 10e-12
# The second harmonic is read from the lowest level of the 0.915 GHz sweep, at 1.83 GHz.
HARMONIC_FREQUENCY = 0.915e9
HARMONIC_DBM = -30.0


# MODEL

def model_iip3(parameters, case):
    """The model's IIP3 for a case, with its second-order terms at the case's spacing."""
    return model.iip3_dbm(parameters, case.first, case.spacing)


def model_harmonic(parameters):
    return model.second_harmonic_dbc(parameters, HARMONIC_FREQUENCY, HARMONIC_DBM)


# RUN FOLDERS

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


# TABLE

def write_table(path, rows, corners, source, netlist):
    lines = [
        f"Linearity from ``make iip3`` at commit {source}, on the {netlist}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        *[f"     - {name}" for name in corners],
    ]
    for label, values in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {values[name]:.2f}" if name in values else "     - not run" for name in corners]
    Path(path).write_text("\n".join(lines) + "\n")


# FIGURES

def two_tone_figures(case, results, parameters, stream):
    linearity.describe_two_tone(case, results, stream)
    figures = {}
    iip3, fundamental_slope, product_slope = tones.intercept(linearity.intercept_rows(results))
    print(f"  slopes {fundamental_slope:.2f} and {product_slope:.2f}, IIP3 {iip3:.2f} dBm", file=stream)
    figures[f"IIP3 at {case.label}, transistors (dBm)"] = iip3
    figures[f"IIP3 at {case.label}, model (dBm)"] = model_iip3(parameters, case)
    if case.name == SECOND_ORDER:
        for product, label in SECOND_ORDER_PRODUCTS.items():
            iip2, _, slope = tones.intercept(linearity.intercept_rows(results, product), order=2)
            print(f"  {label}: slope {slope:.2f}, IIP2 {iip2:.2f} dBm", file=stream)
            figures[f"IIP2 at {case.label}, {label} (dBm)"] = iip2
    return figures


def compression_figures(frequency, results, parameters, stream):
    print(f"single tone at {frequency / 1e9:g} GHz: input (dBm), gain (dB), second harmonic (dBc) where read", file=stream)
    for level, (gain, harmonic) in sorted(results):
        print(f"  {level:7.2f}  {gain:7.3f}" + (f"  {harmonic:7.2f}" if harmonic is not None else ""), file=stream)
    p1db = tones.compression_point([(level, gain) for level, (gain, _) in results])
    print(f"  input P1dB {p1db:.2f} dBm", file=stream)
    figures = {f"Input P1dB at {frequency / 1e9:g} GHz (dBm)": p1db}
    if frequency == HARMONIC_FREQUENCY:
        harmonic = dict(results)[HARMONIC_DBM][1]
        label = f"Second harmonic of a {HARMONIC_DBM:g} dBm tone at {frequency / 1e9:g} GHz, at {2 * frequency / 1e9:g} GHz"
        figures[f"{label}, transistors (dBc)"] = harmonic
        figures[f"{label}, model (dBc)"] = model_harmonic(parameters)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Two-tone, compression and harmonic runs of the whole amplifier against the model")
    parser.add_argument("table", help="table file to write")
    parser.add_argument("runs", help="folder that holds the model bench's run of each corner")
    parser.add_argument("corners", help="corners of every figure, separated by commas")
    parser.add_argument("--compression-corners", default="", help="corners of the P1dB and second harmonic only")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    count = linearity.jobs(arguments.jobs)

    full = [name for name in arguments.corners.split(",") if name]
    extra = [name for name in arguments.compression_corners.split(",") if name and name not in full]
    corners = {name: corner(Path(arguments.runs) / name) for name in full + extra}
    source = commit()
    kinds = {netlist_kind(cells) for _, _, cells, _, _ in corners.values()}
    spiceinits = {spiceinit for *_, spiceinit in corners.values()}
    if len(kinds) != 1 or len(spiceinits) != 1:
        raise DataError("the corners come from different runs of the model bench")
    netlist = kinds.pop()
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinits.pop().parent)

    # RUNS
    cases = [linearity.TWO_TONE[key]._replace(settle=LATE_SETTLE.get(key, linearity.TWO_TONE[key].settle)) for key in TWO_TONE]
    plan, calls = [], []
    for name, (folder, header, cells, _, _) in corners.items():
        if name in full:
            for case in cases:
                products = ("intermodulation", *SECOND_ORDER_PRODUCTS) if case.name == SECOND_ORDER else ("intermodulation",)
                for level in TWO_TONE_DBM:
                    plan.append((name, case, level))
                    calls.append((case.settle + case.length, linearity.two_tone, folder, header, cells, case, level, products))
        for frequency in COMPRESSION_FREQUENCIES:
            length = tones.whole_cycles(frequency, COMPRESSION_WINDOW)
            for level in COMPRESSION_DBM:
                plan.append((name, frequency, level))
                # Only the harmonic that the table gives is held to the settling check, since deep in
                # compression the bias shifts slowly and moves the harmonic, but not the gain, for longer.
                harmonic = frequency == HARMONIC_FREQUENCY and level == HARMONIC_DBM
                calls.append((COMPRESSION_SETTLE + length, linearity.one_tone, folder, header, cells, frequency, level,
                              COMPRESSION_SETTLE, length, COMPRESSION_STEP, harmonic))
    results = linearity.run_all(calls, count)

    # FIGURES
    rows = {}
    for name, (_, _, _, parameters_path, _) in corners.items():
        print(f"== {name}")
        parameters = model.load_parameters(parameters_path)
        figures = {}
        if name in full:
            for case in cases:
                found = [(level, result) for (where, what, level), result in zip(plan, results) if where == name and what is case]
                figures.update(two_tone_figures(case, found, parameters, sys.stdout))
        for frequency in COMPRESSION_FREQUENCIES:
            found = [(level, result) for (where, what, level), result in zip(plan, results) if where == name and what == frequency]
            figures.update(compression_figures(frequency, found, parameters, sys.stdout))
        for label, value in figures.items():
            rows.setdefault(label, {})[name] = value
    write_table(arguments.table, rows.items(), list(corners), source, netlist)
    print(f"table written to {arguments.table}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
