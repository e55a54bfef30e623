import numpy as np
import pytest

from hayloft import loop
from hayloft.wrdata import DataError

FREQUENCY = np.logspace(3, 10, 561)

CELL = """.subckt lna_bias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK
X0 T VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 VSS VB t VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 VB M VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25
X3 VBN1 VB VSS sky130_fd_pr__res_high_po_0p35 l=2
.ends lna_bias
"""


def two_pole(dc_gain, first, second):
    return dc_gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def expected(dc_gain, first, second):
    # unity gain of the two-pole loop, solved on a fine grid
    fine = np.logspace(3, 10, 200001)
    magnitude = dc_gain / np.sqrt((1 + (fine / first) ** 2) * (1 + (fine / second) ** 2))
    unity = fine[np.argmin(np.abs(magnitude - 1))]
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def test_two_pole_loop_margin_and_unity_gain():
    figures = loop.margins(FREQUENCY, two_pole(400, 1e5, 1e8))
    unity, margin = expected(400, 1e5, 1e8)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(400), abs=0.01)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_second_pole_nearer_gives_less_margin():
    wide = loop.margins(FREQUENCY, two_pole(400, 1e5, 1e9))
    near = loop.margins(FREQUENCY, two_pole(400, 1e5, 2e7))
    assert near["pm_deg"] < wide["pm_deg"] - 20
    assert expected(400, 1e5, 2e7)[1] == pytest.approx(near["pm_deg"], abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(DataError, match="not negative"):
        loop.margins(FREQUENCY, -two_pole(400, 1e5, 1e8))


def test_loop_that_never_crosses_fails():
    with pytest.raises(DataError, match="never falls"):
        loop.margins(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))


def test_loop_below_one_at_dc_fails():
    with pytest.raises(DataError, match="below 1"):
        loop.margins(FREQUENCY, two_pole(0.5, 1e5, 1e8))


def test_garbled_sweep_fails():
    with pytest.raises(DataError):
        loop.margins(FREQUENCY[::-1], two_pole(400, 1e5, 1e8))
    with pytest.raises(DataError):
        loop.margins(FREQUENCY[:10], two_pole(400, 1e5, 1e8))


def test_break_moves_every_replica_gate_and_nothing_else():
    moved, text = loop.break_replica(CELL)
    assert moved == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt lna_bias_open VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK VBR"
    assert lines[-1] == ".ends lna_bias_open"
    assert "X0 T VBR VSS VSS" in text and "X1 VSS VBR t VSS" in text
    assert "X2 VB M VDDA VDDA" in text and "X3 VBN1 VB VSS" in text


def test_break_without_a_replica_fails():
    with pytest.raises(DataError, match="no MOS"):
        loop.break_replica(CELL.replace("X0 T VB", "X0 T M").replace("X1 VSS VB t", "X1 VSS M t"))
    with pytest.raises(DataError):
        loop.break_replica(CELL.replace("lna_bias", "other"))
