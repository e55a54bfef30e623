import math
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class DataError(ValueError):
    pass


# WRDATA FILES

def read_table(path):
    """Read a wrdata file of real vectors with its header. Returns (names, columns)."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data")
    header = lines[0]
    # wrdata of 'all' writes the scale vector again after the scale itself
    repeated_scale = len(header) > 1 and header[1] == header[0]
    if len(set(header[1:])) != len(header) - 1:
        raise DataError(f"{path}: repeated column names, so a vector is complex")
    values = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds NaN or infinite values")
    if repeated_scale:
        if not np.array_equal(data[:, 0], data[:, 1]):
            raise DataError(f"{path}: second column repeats the scale name but not its values")
        header, data = header[:1] + header[2:], np.delete(data, 1, axis=1)
    return header, data


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the vectors after the scale, in order. A complex vector fills two columns
    under its repeated name, and a name ending in '|real' marks a one-column vector.
    Returns (scale, {name: array}).
    """
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data")

    header, rows = lines[0], lines[1:]
    plain = [name.split("|")[0] for name in names]
    widths = [1 if name.endswith("|real") else 2 for name in names]
    expected = [name.lower() for name, width in zip(plain, widths) for _ in range(width)]
    if [field.lower() for field in header[1:]] != expected:
        raise DataError(f"{path}: columns {header[1:]} are not {expected}")

    columns = 1 + sum(widths)
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise DataError(f"{path}: line {number} has {len(row)} fields, expected {columns}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds NaN or infinite values")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: scale is not increasing")
    vectors = {}
    column = 1
    for name, plain_name, width in zip(names, plain, widths):
        if width == 2:
            vectors[plain_name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[plain_name] = data[:, column]
        column += width
    return scale, vectors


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
