import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "touchstone.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
PROBE_COLUMNS = " v(xlna.x) v(xlna.x) v(xlna.y) v(xlna.y) v(xlna.w) v(xlna.w)"


def write_pad_run(folder):
    # A matched 6 dB pad: each driven port sits at half the EMF and the far port at 0.5/2.
    half, far = 0.5, 0.25
    folder.mkdir(parents=True)
    (folder / "port1.txt").write_text(
        " frequency v(rfin) v(rfin) v(rfout) v(rfout)" + PROBE_COLUMNS + "\n"
        f" 1e9 {half} 0 {far} 0 0 0 0 0 0 0\n 2e9 {half} 0 {far} 0 0 0 0 0 0 0\n")
    (folder / "port2.txt").write_text(
        " frequency v(rfin) v(rfin) v(rfout) v(rfout)\n"
        f" 1e9 {far} 0 {half} 0\n 2e9 {far} 0 {half} 0\n")


def run(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), str(out)],
                          capture_output=True, text=True, timeout=60)


def test_one_touchstone_file_for_each_corner(tmp_path):
    for corner in CORNERS:
        write_pad_run(tmp_path / "runs" / corner)
    result = run(tmp_path / "runs", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        network = skrf.Network(str(tmp_path / "out" / f"hayloft_lna_{corner}.s2p"))
        assert np.allclose(np.abs(network.s[:, 1, 0]), 0.5, atol=1e-9)
        assert np.allclose(network.s_mag[:, 0, 0], 0.0, atol=1e-9)
        assert np.allclose(network.f, [1e9, 2e9])


def test_missing_corner_fails(tmp_path):
    for corner in CORNERS[:-1]:
        write_pad_run(tmp_path / "runs" / corner)
    result = run(tmp_path / "runs", tmp_path / "out")
    assert result.returncode != 0
    assert "ff_cold" in result.stderr
