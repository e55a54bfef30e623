from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def _numeric(path):
    """Header and numbers of a wrdata file written with wr_vecnames, every row as wide as given."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds NaN or infinite values")
    return header, data


def read_table(path):
    """Read a wrdata file of real vectors with its header. Returns (names, columns)."""
    header, data = _numeric(path)
    # wrdata of 'all' writes the scale vector again after the scale itself
    repeated_scale = len(header) > 1 and header[1] == header[0]
    if len(set(header[1:])) != len(header) - 1:
        raise DataError(f"{path}: repeated column names, so a vector is complex")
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
    header, data = _numeric(path)
    plain = [name.split("|")[0] for name in names]
    widths = [1 if name.endswith("|real") else 2 for name in names]
    expected = [name.lower() for name, width in zip(plain, widths) for _ in range(width)]
    if [field.lower() for field in header[1:]] != expected:
        raise DataError(f"{path}: columns {header[1:]} are not {expected}")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: scale is not increasing")
    vectors = {}
    column = 1
    for name, width in zip(plain, widths):
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
        column += width
    return scale, vectors


def print_figures(figures):
    """Print each figure as 'name = value' for signoff, refusing any that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DataError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
