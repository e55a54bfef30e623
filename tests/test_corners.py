import pytest

from hayloft import corners
from hayloft.wrdata import DataError

CORNER = """
[[corner]]
name = "{name}"
process = "ss"
vdd = 1.62
temp = -40
"""


def test_project_corners_in_order():
    assert list(corners.CORNERS) == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
    assert corners.CORNERS["tt"] == "tt, 1.8 V, 27 C"
    assert corners.CORNERS["ff_cold"] == "ff, 1.98 V, -40 C"


def test_labels_from_a_limits_file(tmp_path):
    path = tmp_path / "two.limits.toml"
    path.write_text(CORNER.format(name="slow") + CORNER.format(name="cold").replace('"ss"', '"ff"'))
    assert corners.read_corners(path) == {"slow": "ss, 1.62 V, -40 C", "cold": "ff, 1.62 V, -40 C"}


def test_missing_garbled_or_empty_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        corners.read_corners(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(DataError):
        corners.read_corners(path)
    path.write_text('kind = "models"\n')
    with pytest.raises(DataError, match="no \\[\\[corner\\]\\]"):
        corners.read_corners(path)


def test_corner_without_temperature_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(CORNER.format(name="slow").replace("temp = -40\n", ""))
    with pytest.raises(DataError, match="corner slow lacks"):
        corners.read_corners(path)
