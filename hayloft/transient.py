import math

import numpy as np

from hayloft.wrdata import DataError


# INPUT CHECKS

def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise DataError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise DataError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError("waveform holds a NaN or an infinite value")
    if np.any(np.diff(time) < 0):
        raise DataError("time must not decrease")
    return time, values


# EDGES

def _crossing_indices(time, values, level, rising, after):
    above = values > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        hits = hits[time[hits + 1] > after]
    return hits


def count_crossings(time, values, level, rising=True, after=None):
    time, values = _checked(time, values)
    return int(_crossing_indices(time, values, level, rising, after).size)


def crossing(time, values, level, rising=True, after=None):
    """First time after `after` at which the waveform crosses `level` in the given sense."""
    time, values = _checked(time, values)
    hits = _crossing_indices(time, values, level, rising, after)
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise DataError(f"no {sense} crossing of {level}")
    k = hits[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


# SETTLING

def window_mean(time, values, start, stop):
    """Time-weighted mean of the waveform over [start, stop]."""
    time, values = _checked(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise DataError(f"window {start}..{stop} lies outside the waveform {time[0]}..{time[-1]}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settling_error_pct(value, final):
    if final == 0 or not math.isfinite(final) or not math.isfinite(value):
        raise DataError("settling needs a finite, non-zero final value")
    return 100.0 * abs(value - final) / abs(final)


def worst(errors):
    """Largest of several settling errors, by name; returns (name, error)."""
    if not errors:
        raise DataError("no settling errors given")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


# TONES

def tone_phasor(time, values, frequency, start, stop, points_per_cycle=64):
    """Complex amplitude of one tone over [start, stop], which must hold whole cycles."""
    time, values = _checked(time, values)
    cycles = (stop - start) * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise DataError(f"window of {stop - start} s does not hold whole cycles of {frequency} Hz")
    if not (time[0] <= start < stop <= time[-1]):
        raise DataError(f"window {start}..{stop} lies outside the waveform {time[0]}..{time[-1]}")
    count = int(round(cycles)) * points_per_cycle
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def gain_db(output, source_emf):
    """Transducer gain from a source EMF into a matched load: 20 log10(2 |Vout| / |Vs|)."""
    if abs(source_emf) == 0 or abs(output) == 0:
        raise DataError("gain needs a non-zero source and output")
    return 20.0 * math.log10(2.0 * abs(output) / abs(source_emf))
