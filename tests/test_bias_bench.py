import re
import subprocess
from pathlib import Path

import pytest

from hayloft.spice import SPICEINIT

BENCH = Path(__file__).parents[1] / "benches" / "bias.sp"


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run_measures(folder, currents):
    """Runs the bench's own measures on ideal currents; currents maps a meter to a pwl or a value."""
    # Each meter is a 0 V source carrying the current of an ideal source into its + node.
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = ["bias bench measures on ideal currents"]
    for meter, current in currents.items():
        node = f"n_{meter}"
        lines.append(f"i_{meter} 0 {node} {current}")
        lines.append(f"{meter} {node} 0 0")
    lines += [control_block(), ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^current_ratio = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    return float(found[-1])


STARTED = "1e-4"
LATE = "pwl(0 1e-4 1m 1e-4 1.1m 2e-4)"  # the started copy doubles before the slow ramp's window


def test_equal_currents_read_one(tmp_path):
    ratio = run_measures(tmp_path, {"vfi": STARTED, "vsi": STARTED, "vei": STARTED, "vri": STARTED})
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_slow_ramp_read_against_the_late_window(tmp_path):
    ratio = run_measures(tmp_path, {"vfi": STARTED, "vsi": "2e-4", "vei": STARTED, "vri": LATE})
    assert ratio == pytest.approx(1.0, abs=1e-9)
    ratio = run_measures(tmp_path / "early", {"vfi": STARTED, "vsi": STARTED, "vei": STARTED, "vri": LATE})
    assert ratio == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("low, high", [("vfi", "vei"), ("vei", "vfi"), ("vsi", "vfi"), ("vfi", "vsi")])
def test_worst_is_farthest_from_one_in_either_order(tmp_path, low, high):
    # 0.97 lies farther from 1 than 1.02, whichever case carries it.
    currents = {"vfi": STARTED, "vsi": STARTED, "vei": STARTED, "vri": STARTED}
    currents[low], currents[high] = "0.97e-4", "1.02e-4"
    assert run_measures(tmp_path, currents) == pytest.approx(0.97, abs=1e-9)


def test_high_ratio_is_kept_with_its_sign(tmp_path):
    currents = {"vfi": "2e-4", "vsi": STARTED, "vei": "0.9e-4", "vri": STARTED}
    assert run_measures(tmp_path, currents) == pytest.approx(2.0, abs=1e-9)


def test_missing_meter_fails_the_row(tmp_path):
    ratio = run_measures(tmp_path, {"vfi": STARTED, "vei": STARTED, "vri": STARTED})
    assert not 0.98 <= ratio <= 1.02


def test_dead_reference_fails_the_row(tmp_path):
    ratio = run_measures(tmp_path, {"vfi": STARTED, "vsi": STARTED, "vei": STARTED, "vri": "0"})
    assert not 0.98 <= ratio <= 1.02
