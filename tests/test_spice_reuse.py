import subprocess

import pytest

from hayloft import spice
from hayloft.wrdata import DataError

LOG = "Note: Compatibility modes selected: hs a\nDone.\n"


def forbid_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(subprocess, "run", refuse)


def test_reuse_reads_a_deck_of_the_same_text(monkeypatch, tmp_path):
    (tmp_path / "case.sp").write_text("title\n.end\n")
    (tmp_path / "case.log").write_text(LOG)
    forbid_ngspice(monkeypatch)
    assert spice.run(tmp_path, "case", "title\n.end\n", reuse=True) == LOG


def test_reuse_runs_a_deck_whose_text_changed(monkeypatch, tmp_path):
    (tmp_path / "case.sp").write_text("title\n.end\n")
    (tmp_path / "case.log").write_text(LOG)
    forbid_ngspice(monkeypatch)
    with pytest.raises(AssertionError, match="ngspice was started"):
        spice.run(tmp_path, "case", "title\n.tran 1n 2n\n.end\n", reuse=True)
    with pytest.raises(AssertionError, match="ngspice was started"):
        spice.run(tmp_path, "case", "title\n.end\n")


def test_reuse_still_checks_the_log(monkeypatch, tmp_path):
    (tmp_path / "case.sp").write_text("title\n.end\n")
    (tmp_path / "case.log").write_text("Error: timestep too small\n")
    forbid_ngspice(monkeypatch)
    with pytest.raises(DataError, match="case: Error"):
        spice.run(tmp_path, "case", "title\n.end\n", reuse=True)
