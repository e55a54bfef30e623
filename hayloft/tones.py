import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from hayloft.model import phasors
from hayloft.rf import Z0
from hayloft.wrdata import DataError

SLOPE_TOLERANCE = 0.1  # of the order, so 0.9 to 1.1 for the fundamental and 2.7 to 3.3 for IM3
SHORTEST = 100  # time points in a window


# LEVELS

def dbm(amplitude):
    """Power into Z0 of a sine of the given peak amplitude."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * Z0) / 1e-3)


def emf(available_dbm):
    """Peak EMF behind Z0 that makes the given available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (available_dbm / 10))


# WINDOWS

def window(time, signal, start, length):
    """The points of a record from start over length, which must cover it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise DataError("time and signal differ in shape")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError("the record's time is not increasing")
    if not np.all(np.isfinite(signal)):
        raise DataError("the record is not finite")
    slack = length * 1e-9
    keep = (time >= start - slack) & (time <= start + length + slack)
    if np.count_nonzero(keep) < SHORTEST or time[keep][0] > start + 1e-3 * length or time[keep][-1] < start + length * (1 - 1e-3):
        raise DataError(f"the record does not cover {start * 1e9:.1f} to {(start + length) * 1e9:.1f} ns")
    return time[keep], signal[keep]


def whole_cycles(frequency, length):
    """The longest window of whole cycles of frequency that is no longer than length."""
    return math.floor(frequency * length * (1 + 1e-12)) / frequency


def check_bins(frequencies, length):
    """Fails unless every frequency is a whole number of cycles over the window."""
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise DataError(f"{frequency / 1e6:g} MHz is not on a bin of a {length * 1e9:g} ns window")


# TWO TONES

class TwoTone(NamedTuple):
    """Output products of two tones (dBm)."""
    fundamental: float  # mean of the two tones, in dB
    lower: float  # 2 f1 - f2
    upper: float  # 2 f2 - f1
    difference: float  # f2 - f1
    sum: float  # f1 + f2

    @property
    def intermodulation(self):
        return (self.lower + self.upper) / 2


def two_tone(time, signal, first, spacing, start, length):
    """Products of tones at first and first + spacing over a window of whole cycles of both."""
    if spacing <= 0 or first <= 2 * spacing:
        raise DataError(f"tones at {first / 1e6:g} MHz and {spacing / 1e6:g} MHz apart")
    check_bins([first, spacing], length)
    time, signal = window(time, signal, start, length)

    # Every product up to the third harmonic band is fitted, so that none leaks into another.
    bands = {0: range(1, 4), 1: range(-2, 4), 2: range(-1, 4), 3: range(0, 4)}
    frequencies = [harmonic * first + step * spacing for harmonic, steps in bands.items() for step in steps]
    found = dict(zip(frequencies, phasors(time, signal, frequencies)))
    second = first + spacing
    return TwoTone(
        fundamental=(dbm(found[first]) + dbm(found[second])) / 2,
        lower=dbm(found[first - spacing]),
        upper=dbm(found[second + spacing]),
        difference=dbm(found[spacing]),
        sum=dbm(found[first + second]),
    )


def intercept(rows, order=3):
    """Input intercept of a product of the given order, from rows of (input, fundamental, product) in dBm.

    The intercept is read at the lowest level, after the slopes between the two lowest levels
    are checked against 1 and the order.
    """
    rows = np.array(sorted(rows), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 2:
        raise DataError("an intercept needs two or more levels")
    if not np.all(np.isfinite(rows)):
        raise DataError("an intercept row is not finite")
    rise = rows[1, 0] - rows[0, 0]
    if rise <= 0:
        raise DataError("the two lowest levels are equal")
    fundamental_slope = (rows[1, 1] - rows[0, 1]) / rise
    product_slope = (rows[1, 2] - rows[0, 2]) / rise
    if abs(fundamental_slope - 1) > SLOPE_TOLERANCE or abs(product_slope - order) > SLOPE_TOLERANCE * order:
        raise DataError(f"slopes of {fundamental_slope:.2f} and {product_slope:.2f} between the two lowest levels "
                        f"are not 1 and {order}, so no intercept is read")
    found = rows[0, 0] + (rows[0, 1] - rows[0, 2]) / (order - 1)
    return float(found), float(fundamental_slope), float(product_slope)


# ONE TONE

def harmonics_dbm(time, signal, frequency, start, length, count=3):
    """Output power (dBm) of harmonics 1 to count of a tone, over a window of whole cycles."""
    check_bins([frequency], length)
    time, signal = window(time, signal, start, length)
    return [dbm(phasor) for phasor in phasors(time, signal, [k * frequency for k in range(1, count + 1)])]


def harmonic_dbc(time, signal, frequency, start, length, order=2):
    """Harmonic of the given order against the fundamental (dBc)."""
    levels = harmonics_dbm(time, signal, frequency, start, length, count=max(order, 3))
    return levels[order - 1] - levels[0]


def compression_point(rows):
    """Input P1dB (dBm) from rows of (input, gain in dB), the lowest level as the small-signal gain."""
    rows = np.array(sorted(rows), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 3:
        raise DataError("a compression sweep needs three or more levels")
    compression = rows[:, 1] - rows[0, 1]
    curve = PchipInterpolator(rows[:, 0], compression + 1)
    for index in range(1, len(rows)):
        if compression[index] <= -1:
            return float(brentq(curve, rows[index - 1, 0], rows[index, 0]))
    raise DataError(f"the gain falls by only {-compression.min():.2f} dB up to {rows[-1, 0]:.1f} dBm, so no P1dB is read")
