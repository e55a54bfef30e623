import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hayloft.wrdata import DataError

SPEC = importlib.util.spec_from_file_location(
    "mute_post", Path(__file__).resolve().parents[1] / "benches/mute_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

FREQUENCY = np.linspace(0.8e9, 2.5e9, 18)


def write_port(path, v1, v2):
    header = " frequency v(rfin) v(rfin) v(rfout) v(rfout)"
    rows = np.column_stack([FREQUENCY, v1.real, v1.imag, v2.real, v2.imag])
    np.savetxt(path, rows, fmt="%.12e", header=header, comments="")


def write_amplifier(run, state, s21, s11=0.1, s22=-0.05):
    """Port runs of a unilateral two-port with the given S21 at each frequency."""
    s21 = np.asarray(s21, dtype=complex)
    count = len(FREQUENCY)
    write_port(run / f"{state}_port1.txt", np.full(count, 0.5 * (1 + s11), dtype=complex), 0.5 * s21)
    write_port(run / f"{state}_port2.txt", np.zeros(count, dtype=complex), np.full(count, 0.5 * (1 + s22), dtype=complex))


def write_states(run, muted_v=1.8, open_v=0.0, vdda=1.8):
    (run / "muted_state.txt").write_text(f"mute_v {muted_v} vdda_v {vdda}\n")
    (run / "open_state.txt").write_text(f"mute_v {open_v} vdda_v {vdda}\n")


def db(values):
    return 10 ** (np.asarray(values) / 20)


# KNOWN ANSWERS

def test_worst_muted_gain_and_least_depth(tmp_path, monkeypatch, printed):
    muted = np.full(len(FREQUENCY), -12.0)
    muted[5] = -3.0
    unmuted = np.full(len(FREQUENCY), 20.0)
    unmuted[12] = 8.0
    write_amplifier(tmp_path, "muted", db(muted))
    write_amplifier(tmp_path, "open", -1j * db(unmuted))
    write_states(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    figures = printed()
    assert figures["s21_max_db"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["depth_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["s21_open_min_db"] == pytest.approx(8.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(-26.0206, abs=1e-4)


@pytest.mark.parametrize("high_end", [False, True])
def test_worst_is_found_at_either_end(tmp_path, high_end):
    rising = np.linspace(-10.0, 2.0, len(FREQUENCY))
    muted = rising if high_end else rising[::-1]
    write_amplifier(tmp_path, "muted", db(muted))
    write_amplifier(tmp_path, "open", db(np.full(len(FREQUENCY), 12.0)))
    figures = post.mute_figures(post.read_state_network(tmp_path, "muted"), post.read_state_network(tmp_path, "open"))
    assert figures["s21_max_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["depth_min_db"] == pytest.approx(10.0, abs=1e-6)


# STATES

def test_mute_low_in_the_muted_run_fails(tmp_path):
    write_states(tmp_path, muted_v=0.02)
    with pytest.raises(DataError, match="expected high"):
        post.check_state(tmp_path / "muted_state.txt", muted=True)
    post.check_state(tmp_path / "open_state.txt", muted=False)


def test_mute_high_in_the_open_run_fails(tmp_path):
    write_states(tmp_path, open_v=1.7)
    post.check_state(tmp_path / "muted_state.txt", muted=True)
    with pytest.raises(DataError, match="expected low"):
        post.check_state(tmp_path / "open_state.txt", muted=False)


@pytest.mark.parametrize("text", ["", "mute_v 1.8", "mute_v x vdda_v 1.8", "vdda_v 1.8 mute_v 1.8", "mute_v nan vdda_v 1.8"])
def test_garbled_state_fails(tmp_path, text):
    (tmp_path / "muted_state.txt").write_text(text)
    with pytest.raises(DataError):
        post.check_state(tmp_path / "muted_state.txt", muted=True)


# MISSING AND GARBLED RUNS

def test_missing_run_fails(tmp_path, monkeypatch):
    write_amplifier(tmp_path, "muted", db(np.zeros(len(FREQUENCY))))
    write_states(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError, match="missing"):
        post.main()


def test_garbled_run_fails(tmp_path):
    write_amplifier(tmp_path, "muted", db(np.zeros(len(FREQUENCY))))
    path = tmp_path / "muted_port2.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not numeric"):
        post.read_state_network(tmp_path, "muted")


def test_different_sweeps_fail(tmp_path):
    write_amplifier(tmp_path, "muted", db(np.zeros(len(FREQUENCY))))
    write_amplifier(tmp_path, "open", db(np.zeros(len(FREQUENCY))))
    path = tmp_path / "open_port1.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 0] *= 1.01
    np.savetxt(path, data, fmt="%.12e", header=" frequency v(rfin) v(rfin) v(rfout) v(rfout)", comments="")
    with pytest.raises(DataError, match="different sweeps"):
        post.mute_figures(post.read_state_network(tmp_path, "muted"), post.read_state_network(tmp_path, "open"))
