import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hayloft import wrdata

SPEC = importlib.util.spec_from_file_location("core_post", Path(__file__).resolve().parents[1] / "benches/core_post.py")
core_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_post)

FREQUENCY = np.logspace(8, 10, 41)


def write_ports(folder, s21, s12):
    """Port files of a two-port matched at both ends, each port driven by a 1 V EMF behind 50 ohm."""
    header = " frequency v(rfin) v(rfin) v(rfout) v(rfout)\n"
    runs = {"port1.txt": (np.full(len(FREQUENCY), 0.5), s21 / 2), "port2.txt": (s12 / 2, np.full(len(FREQUENCY), 0.5))}
    for name, (v1, v2) in runs.items():
        v1, v2 = np.broadcast_to(v1, FREQUENCY.shape), np.broadcast_to(v2, FREQUENCY.shape)
        rows = [f" {f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}" for f, a, b in zip(FREQUENCY, v1, v2)]
        (folder / name).write_text(header + "\n".join(rows) + "\n")


def test_matched_two_port_mu_is_one_over_loop_gain(tmp_path):
    # Matched ports leave mu = 1 / |S12 S21|, least where S12 peaks at 10 GHz.
    s21 = np.full(len(FREQUENCY), -2.0 + 0j)
    s12 = 0.1 + 0.2 * FREQUENCY / 1e10 + 0j
    write_ports(tmp_path, s21, s12)
    figures = core_post.figures(tmp_path)
    assert figures["mu_min"] == pytest.approx(1 / (2.0 * 0.3), rel=1e-6)
    assert figures["s21_2g4_db"] == pytest.approx(6.0206, abs=1e-3)


def test_loop_gain_above_one_is_unstable(tmp_path):
    write_ports(tmp_path, np.full(len(FREQUENCY), 2.0 + 0j), np.full(len(FREQUENCY), 0.6 + 0j))
    assert core_post.figures(tmp_path)["mu_min"] == pytest.approx(1 / 1.2, rel=1e-6)


def test_missing_port_run_fails(tmp_path):
    write_ports(tmp_path, np.full(len(FREQUENCY), 2.0 + 0j), np.full(len(FREQUENCY), 0.1 + 0j))
    (tmp_path / "port2.txt").unlink()
    with pytest.raises(wrdata.DataError):
        core_post.figures(tmp_path)


def test_garbled_port_run_fails(tmp_path):
    write_ports(tmp_path, np.full(len(FREQUENCY), 2.0 + 0j), np.full(len(FREQUENCY), 0.1 + 0j))
    lines = (tmp_path / "port1.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "port1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.DataError):
        core_post.figures(tmp_path)
