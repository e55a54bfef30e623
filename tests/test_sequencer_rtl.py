import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lna_wake_seq.sv"
SMOKE = ROOT / "tests" / "cases" / "lna_wake_seq_tb.sv"
SCRIPT = ROOT / "benches" / "sequencer" / "run.py"
FAULT = ROOT / "tests" / "faults" / "count_holds_on_bias_loss.patch"


def load_script():
    spec = importlib.util.spec_from_file_location("sequencer_run", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SEQUENCER = load_script()
tool = SEQUENCER.tool
figure = SEQUENCER.figure


# COPIES OF THE DESIGN
def project_copy(base):
    copy = base / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "sequencer", copy / "benches" / "sequencer")
    return copy


def bench(root, work):
    return subprocess.run([sys.executable, str(root / "benches" / "sequencer" / "run.py"),
                           "--work", str(work)], capture_output=True, text=True, timeout=600)


def edit_rtl(root, old, new):
    path = root / "rtl" / "lna_wake_seq.sv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# DIRECTED SMOKE TEST
@pytest.fixture(scope="module")
def smoke_log(tmp_path_factory):
    work = tmp_path_factory.mktemp("sequencer_smoke")
    image = work / "lna_wake_seq_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    str(RTL), str(SMOKE)], check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    return log


def test_sequence_timing_and_resets(smoke_log):
    assert figure(smoke_log, "failures", "smoke test") == 0, smoke_log


def test_no_unknown_output_after_reset(smoke_log):
    assert figure(smoke_log, "reset_unknowns", "smoke test") == 0, smoke_log


# COMMAND BENCH
def test_clean_design_passes(tmp_path):
    run = bench(ROOT, tmp_path / "work")
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert figure(run.stdout, "failures", "bench") == 0, log
    assert figure(run.stdout, "reset_unknowns", "bench") == 0, log
    for name in ("rtl_bench", "rtl_reset", "gate_bench", "gate_reset"):
        assert re.search(rf"^{name}: 0 failures", run.stdout, re.M), log
    assert " 0 with ready" not in run.stdout, log


def test_planted_fault_is_caught(tmp_path):
    root = project_copy(tmp_path)
    subprocess.run([tool("patch"), "-p1", "-i", str(FAULT)], cwd=root, check=True,
                   capture_output=True, text=True)
    run = bench(root, tmp_path / "work")
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert figure(run.stdout, "failures", "bench") > 0, log
    assert not re.search(r"^(rtl|gate)_bench: 0 failures", run.stdout, re.M), log


def test_unreset_counter_leaves_unknowns(tmp_path):
    root = project_copy(tmp_path)
    edit_rtl(root, "always_ff @(posedge gated_clk or negedge ena) begin\n        if (!ena)\n"
                   "            count <= '0;",
             "always_ff @(posedge gated_clk) begin\n        if (!ena)\n            count <= '0;")
    run = bench(root, tmp_path / "work")
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert figure(run.stdout, "reset_unknowns", "bench") > 0, log
    assert re.search(r"^gate_reset: \d+ failures, [1-9]\d* unknown outputs", run.stdout, re.M), log


def test_rtl_that_does_not_compile_fails(tmp_path):
    root = project_copy(tmp_path)
    edit_rtl(root, "assign counting = ena_sync[1] & bias_sync[1];",
             "assign counting = ena_sync[1] & ;")
    run = bench(root, tmp_path / "work")
    assert run.returncode != 0
    assert "failures =" not in run.stdout
    assert "reset_unknowns =" not in run.stdout


def test_testbench_that_does_not_compile_fails(tmp_path):
    root = project_copy(tmp_path)
    model = root / "benches" / "sequencer" / "lna_wake_seq_model.sv"
    model.write_text(model.read_text().replace("endmodule", ""))
    run = bench(root, tmp_path / "work")
    assert run.returncode != 0
    assert "iverilog exited" in run.stderr
    assert "failures =" not in run.stdout


def test_missing_rtl_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "rtl" / "lna_wake_seq.sv").unlink()
    run = bench(root, tmp_path / "work")
    assert run.returncode != 0
    assert "failures =" not in run.stdout


# FIGURE LINES
def test_figure_reading():
    script = SEQUENCER
    assert script.figure("x\nfailures = 12\n", "failures", "log") == 12
    assert script.figure("reset_unknowns = 3\nfailures = 0\n", "reset_unknowns", "log") == 3
    with pytest.raises(script.BenchError):
        script.figure("reset_unknowns = 3\n", "failures", "log")
    with pytest.raises(script.BenchError):
        script.figure("failures = 1\nfailures = 0\n", "failures", "log")
    with pytest.raises(script.BenchError):
        script.figure("failures = many\n", "failures", "log")
