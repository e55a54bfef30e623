import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lna_wake_seq.sv"
BENCH = ROOT / "tests" / "cases" / "lna_wake_seq_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.M)
    assert len(values) == 1, f"expected one '{name} = N' line in the log:\n{log}"
    return int(values[0])


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    work = tmp_path_factory.mktemp("sequencer")
    image = work / "lna_wake_seq_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    str(RTL), str(BENCH)], check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    return log


def test_sequence_timing_and_resets(bench_log):
    assert figure(bench_log, "failures") == 0, bench_log


def test_no_unknown_output_after_reset(bench_log):
    assert figure(bench_log, "reset_unknowns") == 0, bench_log
