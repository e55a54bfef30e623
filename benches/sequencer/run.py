#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = "lna_wake_seq"
BENCH = ["lna_wake_seq_model.sv", "lna_wake_seq_tb.sv"]
RESET = ["lna_wake_seq_reset_tb.sv"]

# The functional cell models with a 1 ns unit delay are used. Icarus leaves the specify blocks of
# the timing models at zero delay, and zero-delay flip-flops on one clock can race each other.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

COMPILE_SECONDS = 120
RUN_SECONDS = 120
SYNTH_SECONDS = 300


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(command, log, seconds, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {seconds} s, see {log}")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n"
                         + text[-2000:])
    return text


def figure(text, name, where):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{where}: expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def synthesise(root, work):
    build = work / "rtl"
    netlist = build / f"{TOP}.v"
    run([tool("make"), "-C", str(root / "rtl"), str(netlist), f"BUILD={build}"],
        work / "synth.log", SYNTH_SECONDS)
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")
    return netlist


def simulate(name, sources, defines, work):
    image = work / f"{name}.vvp"
    run([tool("iverilog"), "-g2012", "-Wno-timescale", *defines, "-o", str(image),
         *map(str, sources)], work / f"{name}.compile.log", COMPILE_SECONDS)
    text = run([tool("vvp"), "-n", str(image)], work / f"{name}.log", RUN_SECONDS, cwd=work)
    if "$finish called" not in text:
        raise BenchError(f"{name} did not reach $finish, see {work / (name + '.log')}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=HERE.parents[1])
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.work is None:
        raise BenchError("no run folder, set SIGNOFF_DIR or give --work")

    root = args.root.resolve()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = root / "rtl" / f"{TOP}.sv"
    if not rtl.is_file():
        raise BenchError(f"{rtl} not found")

    # GATE-LEVEL SOURCES
    # The netlist is made here from the same RTL, so a stale build can never be tested.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"{path} not found")
    netlist = synthesise(root, work)

    # SIMULATIONS
    runs = [
        ("rtl_bench", [rtl], [], BENCH),
        ("rtl_reset", [rtl], [], RESET),
        ("gate_bench", cells + [netlist], GATE_DEFINES, BENCH),
        ("gate_reset", cells + [netlist], GATE_DEFINES, RESET),
    ]
    failures = 0
    unknowns = 0
    for name, design, defines, bench in runs:
        text = simulate(name, design + [HERE / file for file in bench], defines, work)
        count = figure(text, "failures", name)
        failures += count
        summary = f"{name}: {count} failures"
        if bench is RESET:
            unknown = figure(text, "reset_unknowns", name)
            unknowns += unknown
            summary += f", {unknown} unknown outputs"
        for line in text.splitlines():
            if " cases, " in line:
                summary += f"\n  {line}"
        print(summary)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
