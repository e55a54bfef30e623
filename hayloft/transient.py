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


def _integral(time, values, points):
    """Integral of the piecewise-linear waveform from time[0] to each of points."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    span = time[index + 1] - time[index]
    offset = points - time[index]
    slope = np.divide(values[index + 1] - values[index], span, out=np.zeros_like(span), where=span > 0)
    return cumulative[index] + values[index] * offset + slope * offset**2 / 2


def sliding_mean(time, values, width, start, stop, step):
    """Means over windows of `width` centred every `step` from start to stop. Returns (centres, means)."""
    time, values = _checked(time, values)
    if width <= 0 or step <= 0 or stop < start:
        raise DataError("sliding mean needs a positive width and step and an ordered span")
    if not (time[0] <= start - width / 2 and stop + width / 2 <= time[-1] * (1 + 1e-12)):
        raise DataError(f"windows over {start}..{stop} reach outside the waveform {time[0]}..{time[-1]}")
    centres = start + step * np.arange(int(np.floor((stop - start) / step + 1e-9)) + 1)
    upper = np.minimum(centres + width / 2, time[-1])
    integral = _integral(time, values, upper) - _integral(time, values, centres - width / 2)
    return centres, integral / width


def time_to_settle(time, values, target, tolerance_pct, start, width, step=None):
    """Time from `start` after which the sliding mean stays within tolerance_pct of target.

    The mean must already be within the band at the last window, or the waveform ends unsettled.
    """
    if target == 0 or not math.isfinite(target):
        raise DataError("settling needs a finite, non-zero target")
    time, values = _checked(time, values)
    step = width / 4 if step is None else step
    centres, means = sliding_mean(time, values, width, start, time[-1] - width / 2, step)
    outside = np.flatnonzero(np.abs(means - target) > abs(target) * tolerance_pct / 100)
    if outside.size == 0:
        return 0.0
    if outside[-1] == centres.size - 1:
        raise DataError(f"still more than {tolerance_pct}% from {target:g} at the end of the waveform")
    return float(centres[outside[-1] + 1] - start)


def time_to_stay_below(time, values, level, start, width, step=None):
    """Time from `start` after which the sliding mean stays below level."""
    time, values = _checked(time, values)
    step = width / 4 if step is None else step
    centres, means = sliding_mean(time, values, width, start, time[-1] - width / 2, step)
    above = np.flatnonzero(means >= level)
    if above.size == 0:
        return 0.0
    if above[-1] == centres.size - 1:
        raise DataError(f"still at or above {level:g} at the end of the waveform")
    return float(centres[above[-1] + 1] - start)


def largest_excursion_pct(time, values, reference, start, stop):
    """Signed deviation from reference, in % of it, that is largest in size over [start, stop]."""
    time, values = _checked(time, values)
    if reference == 0 or not math.isfinite(reference):
        raise DataError("an excursion needs a finite, non-zero reference")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise DataError(f"no sample in {start}..{stop}")
    deviation = values[inside] - reference
    return float(100.0 * deviation[np.argmax(np.abs(deviation))] / abs(reference))


# TONES

def tone_phasor(time, values, frequency, start, stop, points_per_cycle=64):
    """Complex amplitude of one tone over [start, stop], which must hold whole cycles."""
    time, values = _checked(time, values)
    cycles = (stop - start) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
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


def steady_amplitude(time, values, frequency, start, stop, tolerance_pct):
    """Amplitude of one tone over [start, stop], refused unless both halves of the window agree.

    The window must hold an even number of whole cycles.
    """
    middle = (start + stop) / 2
    whole = abs(tone_phasor(time, values, frequency, start, stop))
    first = abs(tone_phasor(time, values, frequency, start, middle))
    second = abs(tone_phasor(time, values, frequency, middle, stop))
    if abs(first - second) > whole * tolerance_pct / 100:
        raise DataError(f"the {frequency:g} Hz amplitude moves from {first:g} to {second:g} within its window")
    return whole


def peak_ratio(low, middle, high):
    """Middle figure over the larger of its two neighbours; above 1 marks a peak."""
    if not all(math.isfinite(value) and value >= 0 for value in (low, middle, high)):
        raise DataError("peak ratio needs finite figures of zero or more")
    if max(low, high) == 0:
        raise DataError("peak ratio needs a non-zero neighbour")
    return middle / max(low, high)
