import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hayloft import rf, wrdata
from hayloft.spice import SPICEINIT

DECK = Path(__file__).parent / "cases" / "tee_attenuator_noise.sp"
LOSS_DB = 6.0
POWER_LOSS = 10 ** (LOSS_DB / 10)


def run_deck(folder, celsius):
    """Runs the attenuator deck at one circuit temperature and returns its folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    title, body = DECK.read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.temp {celsius}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "behaviour hsa" in result.stdout, "ngspice did not read the run's .spiceinit"
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("attenuator")
    return {celsius: run_deck(base / f"t{celsius}", celsius) for celsius in (16.85, 105.0, -40.0)}


def noise_figure(run):
    names, data = wrdata.read_table(run / "noise.txt")
    return rf.noise_figure_db(data[:, names.index("inoise_spectrum")])


# KNOWN ANSWERS

def test_attenuator_sparameters(runs):
    network, _ = rf.read_two_port(runs[16.85], probes=())
    assert np.allclose(rf.db20(network.s[:, 1, 0]), -LOSS_DB, atol=0.01)
    assert np.allclose(rf.db20(network.s[:, 0, 1]), -LOSS_DB, atol=0.01)
    assert np.all(rf.db20(network.s[:, 0, 0]) < -40)
    assert np.all(rf.db20(network.s[:, 1, 1]) < -40)


def test_noise_figure_equals_loss_at_t0(runs):
    assert np.allclose(noise_figure(runs[16.85]), LOSS_DB, atol=0.01)


@pytest.mark.parametrize("celsius", [105.0, -40.0])
def test_noise_figure_follows_the_physical_temperature(runs, celsius):
    temperature = celsius + 273.15
    expected = 10 * math.log10(1 + (POWER_LOSS - 1) * temperature / rf.T0)
    figure = noise_figure(runs[celsius])
    assert np.allclose(figure, expected, atol=0.01)
    assert abs(figure[0] - LOSS_DB) > 0.5


# BROKEN NOISE FILES

@pytest.fixture
def noise_copy(runs, tmp_path):
    shutil.copy(runs[16.85] / "noise.txt", tmp_path / "noise.txt")
    return tmp_path / "noise.txt"


def test_missing_noise_file_fails(noise_copy):
    noise_copy.unlink()
    with pytest.raises(wrdata.DataError):
        noise_figure(noise_copy.parent)


def test_truncated_noise_line_fails(noise_copy):
    lines = noise_copy.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    noise_copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.DataError):
        noise_figure(noise_copy.parent)


def test_garbled_noise_value_fails(noise_copy):
    lines = noise_copy.read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "2.38x-18"
    lines[2] = " ".join(fields)
    noise_copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.DataError):
        noise_figure(noise_copy.parent)

