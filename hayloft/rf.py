import math
from pathlib import Path

import numpy as np
import skrf

from hayloft import wrdata
from hayloft.wrdata import DataError

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
PORTS = ("v(rfin)", "v(rfout)")
PROBES = ("v(xlna.x)", "v(xlna.y)", "v(xlna.w)")  # written by the sparam bench with the port 1 run


# S-PARAMETERS

def sparameters(frequency, drive1, drive2, z0=Z0, source=1.0):
    """Network from two AC runs, each driving one port by an EMF `source` behind z0.

    drive1 and drive2 are (v_port1, v_port2) of the run that drives port 1 and port 2.
    """
    frequency = _checked(frequency, "frequency")
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    for column, (v1, v2) in enumerate((drive1, drive2)):
        v1 = _checked(v1, "port voltage", len(frequency))
        v2 = _checked(v2, "port voltage", len(frequency))
        reflected = 2 * (v1 if column == 0 else v2) / source - 1
        transmitted = 2 * (v2 if column == 0 else v1) / source
        matrix[:, column, column] = reflected
        matrix[:, 1 - column, column] = transmitted
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=z0)


def read_two_port(run, probes=PROBES, prefix=""):
    """Network from the port runs of a bench's folder, and the probes of its port 1 run.

    prefix names a pair of runs (prefix + "port1.txt" and prefix + "port2.txt") where a
    bench writes more than one.
    """
    run = Path(run)
    frequency, drive1 = wrdata.read_wrdata(run / f"{prefix}port1.txt", [*PORTS, *probes])
    frequency2, drive2 = wrdata.read_wrdata(run / f"{prefix}port2.txt", list(PORTS))
    if not np.array_equal(frequency, frequency2):
        raise DataError("the two port runs have different sweeps")
    network = sparameters(frequency, [drive1[p] for p in PORTS], [drive2[p] for p in PORTS])
    return network, {probe: drive1[probe] for probe in probes}


def mu_factor(s):
    """Edwards-Sinsky mu from an (n, 2, 2) S array or a Network; mu > 1 is unconditionally stable."""
    if isinstance(s, skrf.Network):
        s = s.s
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or not np.all(np.isfinite(s)):
        raise DataError("mu needs finite (n, 2, 2) S-parameters")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def db20(value):
    return 20 * np.log10(np.abs(value))


# NOISE

def noise_factor(input_density, source_resistance=Z0):
    """Standard noise factor from the input-referred density (V^2/Hz) of a noiseless-port run."""
    density = np.asarray(input_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise DataError("input noise density must be finite and not negative")
    return 1 + density / (4 * BOLTZMANN * T0 * source_resistance)


def noise_figure_db(input_density, source_resistance=Z0):
    return 10 * np.log10(noise_factor(input_density, source_resistance))


# BAND HELPERS

def band_worst(frequency, values, low, high, sense):
    """Worst value over [low, high]; sense 'min' for gain and mu, 'max' for S11 and NF.

    The band edges are interpolated, so a coarse sweep still sees them.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    frequency = _checked(frequency, "frequency")
    values = _checked(values, "values", len(frequency))
    if np.iscomplexobj(values):
        raise DataError("band_worst takes real values")
    if not low < high:
        raise ValueError("band is empty")
    if frequency[0] > low or frequency[-1] < high:
        raise DataError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = values[(frequency >= low) & (frequency <= high)]
    edges = np.interp([low, high], frequency, values)
    candidates = np.concatenate([inside, edges])
    return float(candidates.min() if sense == "min" else candidates.max())


def value_at(frequency, values, point):
    frequency = _checked(frequency, "frequency")
    values = _checked(values, "values", len(frequency))
    if not frequency[0] <= point <= frequency[-1]:
        raise DataError(f"{point:.4g} Hz is outside the sweep")
    if np.iscomplexobj(values):
        return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))
    return float(np.interp(point, frequency, values))


def phase_deg(value):
    return math.degrees(np.angle(value))


def _checked(values, what, length=None):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < 2:
        raise DataError(f"{what}: need a 1-D array of two or more points")
    if length is not None and len(values) != length:
        raise DataError(f"{what}: {len(values)} points, expected {length}")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{what}: holds NaN or infinite values")
    if what == "frequency" and np.any(np.diff(values) <= 0):
        raise DataError("frequency is not increasing")
    return values
