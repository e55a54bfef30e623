import numpy as np
import pytest

from hayloft import noise
from hayloft.wrdata import DataError

NAMES = ["frequency", "inoise_spectrum",
         "onoise.m.xa.mn", "onoise.m.xa.mn.1overf", "onoise.m.xa.mn.id",
         "onoise_r.xb.r1", "onoise_r.xb.r1_1overf", "onoise_r.xb.r1_thermal",
         "onoise_spectrum"]
# MOS flicker 1 then 0.5 of 4, resistor flicker 0 then 1 of 4, output 8
TABLE = np.array([
    [1e8, 1.0, 4.0, 1.0, 3.0, 4.0, 0.0, 4.0, 8.0],
    [1e9, 1.0, 4.0, 0.5, 3.5, 4.0, 1.0, 3.0, 8.0],
])
GROUPS = {"mos": ["onoise.m.xa.mn"], "resistor": ["onoise_r.xb.r1"]}


def without(name):
    index = NAMES.index(name)
    return NAMES[:index] + NAMES[index + 1:], np.delete(TABLE, index, axis=1)


def test_device_totals_leave_out_components():
    assert noise.device_totals(NAMES) == ["onoise.m.xa.mn", "onoise_r.xb.r1"]


def test_flicker_components_of_both_kinds():
    assert noise.flicker_components(NAMES) == {"onoise.m.xa.mn": "onoise.m.xa.mn.1overf",
                                               "onoise_r.xb.r1": "onoise_r.xb.r1_1overf"}


def test_known_flicker_shares():
    total, shares = noise.flicker_shares(NAMES, TABLE, GROUPS)
    assert total == pytest.approx([0.125, 0.1875])
    assert shares["mos"] == pytest.approx([0.125, 0.0625])
    assert shares["resistor"] == pytest.approx([0.0, 0.125])


def test_missing_flicker_component_fails():
    names, table = without("onoise.m.xa.mn.1overf")
    with pytest.raises(DataError, match="onoise.m.xa.mn has no flicker component"):
        noise.flicker_shares(names, table, GROUPS)


def test_missing_output_total_fails():
    names, table = without("onoise_spectrum")
    with pytest.raises(DataError, match="onoise_spectrum"):
        noise.flicker_shares(names, table, GROUPS)


def test_flicker_above_its_device_total_fails():
    table = TABLE.copy()
    table[1, NAMES.index("onoise_r.xb.r1_1overf")] = 5.0
    with pytest.raises(DataError, match="above its device total"):
        noise.flicker_shares(NAMES, table, GROUPS)


def test_empty_or_unknown_group_fails():
    with pytest.raises(DataError, match="no noise sources found in m4n"):
        noise.flicker_shares(NAMES, TABLE, {"m4n": []})
    with pytest.raises(DataError, match="onoise.m.xa.mn.1overf in mos is not a device total"):
        noise.flicker_shares(NAMES, TABLE, {"mos": ["onoise.m.xa.mn.1overf"]})
