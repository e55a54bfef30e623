from pathlib import Path

import pytest

from hayloft import gmid

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def table():
    return gmid.Table(CASES / "gmid_small.csv")


def test_lookup_on_a_row(table):
    point = table.lookup(0.15, 10)
    assert point["id_per_um"] == pytest.approx(1e-5)
    assert point["ft_hz"] == pytest.approx(1e10)
    assert point["vgs"] == pytest.approx(0.7)


def test_lookup_between_rows(table):
    # gm/ID = 7.5 lies halfway between the rows at 10 and 5.
    point = table.lookup(0.15, 7.5)
    assert point["id_per_um"] == pytest.approx(3e-5)
    assert point["ft_hz"] == pytest.approx(2.5e10)
    assert point["gm_gds"] == pytest.approx(15)
    assert point["cgg_per_um"] == pytest.approx(1.3e-15)
    assert point["vgs"] == pytest.approx(0.8)


def test_lookup_keeps_lengths_apart(table):
    # gm/ID = 9 at L = 0.18 is a quarter of the way from 12 down to 6.
    point = table.lookup(0.18, 9)
    assert point["id_per_um"] == pytest.approx(2.4e-5)
    assert point["cgs_per_um"] == pytest.approx(1.1e-15)


def test_out_of_range_gm_id_raises(table):
    with pytest.raises(ValueError):
        table.lookup(0.15, 25)
    with pytest.raises(ValueError):
        table.lookup(0.15, 4)


def test_unknown_length_raises(table):
    with pytest.raises(ValueError):
        table.lookup(0.25, 10)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.Table(tmp_path / "absent.csv")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text(",".join(gmid.COLUMNS) + "\n0.15,0.7,10,1e-5\n")
    with pytest.raises(ValueError):
        gmid.Table(path)
    path.write_text(",".join(gmid.COLUMNS) + "\n0.15,0.7,nan,1e-5,1e10,20,1e-15,1e-15,1e-15\n")
    with pytest.raises(ValueError):
        gmid.Table(path)


@pytest.mark.parametrize("name", sorted(gmid.DEVICES))
def test_committed_tables_are_generated_and_small(name):
    path = gmid.table_path(name)
    assert path.read_text().splitlines()[0] == gmid.HEADER
    assert path.stat().st_size < 50_000
    point = gmid.Table(path).lookup(0.15, 8)
    assert 1e-6 < point["id_per_um"] < 1e-4
