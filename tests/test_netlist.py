import pytest

from hayloft import netlist
from hayloft.wrdata import DataError

CASE = "tests/cases/core_stages.spice"


def test_stages_from_extracted_style_netlist():
    stages = netlist.core_stages(CASE)
    assert stages == {
        "x0": "input", "x1": "input", "x7": "input",
        "x2": "cancel", "x3": "cancel", "x8": "cancel",
        "x4": "combine", "x9": "combine",
    }


def test_capacitors_and_dummies_are_left_out():
    stages = netlist.core_stages(CASE)
    assert "x5" not in stages
    assert "x6" not in stages


def test_continuation_line_is_joined():
    lines = netlist.subcircuit_lines(open(CASE).read(), "lna_core")
    assert "X1 VSS g2n Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18" in lines


def test_device_on_two_stages_fails(tmp_path):
    text = open(CASE).read().replace("X8 g4n VBN2 VSS", "X8 g4n Y VSS")
    path = tmp_path / "two.spice"
    path.write_text(text)
    with pytest.raises(DataError, match="x8 touches the nets of 2 stages"):
        netlist.core_stages(path)


def test_missing_stage_fails(tmp_path):
    text = "\n".join(line for line in open(CASE).read().splitlines() if not line.startswith("X4 ") and not line.startswith("X9 "))
    path = tmp_path / "short.spice"
    path.write_text(text)
    with pytest.raises(DataError, match="stage combine"):
        netlist.core_stages(path)


def test_missing_or_unclosed_subcircuit_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        netlist.core_stages(tmp_path / "none.spice")
    path = tmp_path / "open.spice"
    path.write_text(open(CASE).read().replace(".ends", ""))
    with pytest.raises(DataError, match="not closed"):
        netlist.core_stages(path)


def test_device_without_kit_model_fails(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(open(CASE).read().replace("X3 W g4n VSS VSS sky130_fd_pr__nfet_01v8", "X3 W g4n VSS VSS nfet"))
    with pytest.raises(DataError, match="x3 in lna_core has no kit model"):
        netlist.core_stages(path)


def test_transistor_names_by_stage_and_polarity(tmp_path):
    path = tmp_path / "six.spice"
    path.write_text(open(CASE).read().replace("C0 Y VSS 1f", "X10 OUT g6n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 Y VSS 1f"))
    assert netlist.core_transistors(path) == {
        "x0": "m1p", "x1": "m2n", "x2": "m3p", "x3": "m4n", "x4": "m5p", "x10": "m6n",
    }


def test_missing_transistor_fails():
    with pytest.raises(DataError, match="no instances of m6n"):
        netlist.core_transistors(CASE)


def test_power_down_switches_are_not_stage_transistors(tmp_path):
    path = tmp_path / "switches.spice"
    six = "X10 OUT g6n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    switches = ("X11 g6n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                "X12 g5p PDB VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n")
    path.write_text(open(CASE).read().replace("C0 Y VSS 1f", six + switches + "C0 Y VSS 1f"))
    transistors = netlist.core_transistors(path)
    assert "x11" not in transistors and "x12" not in transistors
    assert transistors["x10"] == "m6n" and transistors["x4"] == "m5p"
