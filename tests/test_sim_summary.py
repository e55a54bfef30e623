import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sim_summary  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sim"


def bench(tmp_path, name, table):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / table, folder / "table.md")


def test_missed_rows_are_listed_and_do_not_fail(tmp_path):
    bench(tmp_path, "sparam", "table_missed.md")
    missed, failed = sim_summary.summary(tmp_path, ["sparam"])
    assert failed == []
    assert len(missed) == 4
    assert any("0.37499" in line and "missed" in line for line in missed)
    assert not any("13.113" in line for line in missed)
    assert sim_summary.main(str(tmp_path), "sparam") == 0


def test_a_run_without_figures_fails(tmp_path, capsys):
    bench(tmp_path, "sparam", "table_missed.md")
    bench(tmp_path, "power", "table_not_measured.md")
    for order in (["sparam", "power"], ["power", "sparam"]):
        missed, failed = sim_summary.summary(tmp_path, order)
        assert len(failed) == 4 and all(line.startswith("power:") for line in failed)
        assert len(missed) == 4
    assert sim_summary.main(str(tmp_path), "sparam", "power") == 1
    assert "not measured" in capsys.readouterr().err


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(sim_summary.SummaryError, match="missing"):
        sim_summary.summary(tmp_path, ["system"])
    folder = tmp_path / "system" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("| Row | Worst |\n|---|---|\n| gain | 9 |\n")
    with pytest.raises(sim_summary.SummaryError, match="columns"):
        sim_summary.summary(tmp_path, ["system"])
    (folder / "table.md").write_text("no table here\n")
    with pytest.raises(sim_summary.SummaryError, match="no table"):
        sim_summary.summary(tmp_path, ["system"])
    assert sim_summary.main(str(tmp_path), "system") == 1
