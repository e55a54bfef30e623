import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from hayloft.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SPEC = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow/figures.py")
flow_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_figures)

STAGE = Path("sky130hd/lna_wake_seq/base")
PLACES = {
    "slack": Path("slack.log"),
    "route_log": Path("logs") / STAGE / "5_2_route.log",
    "drc": Path("reports") / STAGE / "5_route_drc.rpt",
    "antennas": Path("reports") / STAGE / "drt_antennas.log",
}


def lay_out(work, slack, route_log, drc=None, antennas=None):
    """A flow work folder from the case files. None stands for the empty report of a clean run."""
    sources = {"slack": slack, "route_log": route_log, "drc": drc, "antennas": antennas}
    for key, place in PLACES.items():
        (work / place).parent.mkdir(parents=True, exist_ok=True)
        name = sources[key]
        (work / place).write_text((CASES / name).read_text() if name else "")
    return work


def clean(work):
    return lay_out(work, "slack_clean.log", "route_clean.log")


def failing(work):
    return lay_out(work, "slack_failing.log", "route_failing.log", "route_drc_two.rpt", "antennas_one.log")


# KNOWN ANSWERS
def test_clean_run_takes_worst_corner(tmp_path):
    figures = flow_figures.figures(clean(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(3.1832)
    assert figures["hold_slack_ns"] == pytest.approx(0.1039)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.5249)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.5903)
    assert figures["route_violations"] == 0


def test_failing_run_keeps_sign_and_adds_violations(tmp_path):
    figures = flow_figures.figures(failing(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.4210)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0625)
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["route_violations"] == 3


# MISSING INPUTS
@pytest.mark.parametrize("key", sorted(PLACES))
def test_missing_file_fails(tmp_path, key):
    (clean(tmp_path) / PLACES[key]).unlink()
    with pytest.raises(DataError, match="missing"):
        flow_figures.figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    work = clean(tmp_path)
    text = (work / PLACES["slack"]).read_text().replace("flow hold fast 0.1039\n", "")
    (work / PLACES["slack"]).write_text(text)
    with pytest.raises(DataError, match="hold at fast"):
        flow_figures.figures(work)


def test_route_log_without_count_fails(tmp_path):
    work = clean(tmp_path)
    (work / PLACES["route_log"]).write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(DataError, match="violation count"):
        flow_figures.figures(work)


# GARBLED INPUTS
def test_garbled_slack_fails(tmp_path):
    work = clean(tmp_path)
    text = (work / PLACES["slack"]).read_text().replace("flow setup slow 3.1832", "flow setup slow INF")
    (work / PLACES["slack"]).write_text(text)
    with pytest.raises(DataError, match="unparsed"):
        flow_figures.figures(work)


def test_garbled_drc_report_fails(tmp_path):
    work = failing(tmp_path)
    (work / PLACES["drc"]).write_text("Total violations: 2\n")
    with pytest.raises(DataError, match="unparsed"):
        flow_figures.figures(work)


def test_violation_without_box_fails(tmp_path):
    work = failing(tmp_path)
    text = (CASES / "route_drc_two.rpt").read_text().split("\n")
    (work / PLACES["drc"]).write_text("\n".join(line for line in text if "bbox" not in line or "met2" in line))
    with pytest.raises(DataError, match="bbox"):
        flow_figures.figures(work)


def test_garbled_antenna_report_fails(tmp_path):
    work = failing(tmp_path)
    (work / PLACES["antennas"]).write_text("antenna check aborted\n")
    with pytest.raises(DataError, match="unparsed"):
        flow_figures.figures(work)


def test_report_and_log_must_agree(tmp_path):
    work = lay_out(tmp_path, "slack_clean.log", "route_clean.log", "route_drc_two.rpt")
    with pytest.raises(DataError, match="2 violations but the route log gives 0"):
        flow_figures.figures(work)


def test_antenna_counts_must_agree(tmp_path):
    work = lay_out(tmp_path, "slack_clean.log", "route_failing.log", "route_drc_two.rpt", "antennas_one.log")
    with pytest.raises(DataError, match="antenna nets disagree"):
        flow_figures.figures(work)


# COMMAND LINE
def test_command_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "flow/figures.py", clean(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "setup_slack_ns = 3.1832" in done.stdout.splitlines()
    assert "route_violations = 0" in done.stdout.splitlines()


def test_command_on_empty_folder_prints_nothing_and_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "flow/figures.py", tmp_path], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "missing" in done.stderr
