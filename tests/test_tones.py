import math

import numpy as np
import pytest

from hayloft import tones
from hayloft.rf import Z0
from hayloft.wrdata import DataError


def amplitude(level_dbm):
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (level_dbm / 10))


def record(components, stop, step=12e-12, jitter=0.0):
    """A sum of cosines of (frequency, dBm, phase), on a time grid that can be uneven."""
    time = np.arange(0, stop, step)
    if jitter:
        time = time + jitter * step * np.random.default_rng(7).uniform(-1, 1, len(time))
        time[0] = 0
    signal = np.zeros_like(time)
    for frequency, level, phase in components:
        signal += amplitude(level) * np.cos(2 * math.pi * frequency * time + phase)
    return time, signal


# LEVELS

def test_emf_gives_its_available_power_into_a_matched_load():
    for level in (-45.0, -3.2):
        assert tones.dbm(tones.emf(level) / 2) == pytest.approx(level, abs=1e-9)
    assert tones.emf(10 * math.log10(1 / (8 * Z0) / 1e-3)) == pytest.approx(1.0, rel=1e-12)


# TWO TONES

def test_two_tone_reads_each_product_at_its_own_frequency():
    """Every product has its own level, so a swapped pair of bins is caught."""
    first, spacing = 2.4e9, 20e6
    time, signal = record([
        (first, -26.0, 0.3), (first + spacing, -26.6, 1.1),
        (first - spacing, -95.0, 0.2), (first + 2 * spacing, -97.5, 2.0),
        (spacing, -80.0, 0.4), (2 * first + spacing, -70.0, 0.9),
        (2 * first, -66.0, 0.1), (3 * first, -75.0, 0.5),
    ], 260e-9, jitter=0.3)
    found = tones.two_tone(time, signal, first, spacing, 200e-9, 50e-9)
    assert found.fundamental == pytest.approx(-26.3, abs=1e-3)
    assert found.lower == pytest.approx(-95.0, abs=0.01)
    assert found.upper == pytest.approx(-97.5, abs=0.01)
    assert found.intermodulation == pytest.approx(-96.25, abs=0.01)
    assert found.difference == pytest.approx(-80.0, abs=0.01)
    assert found.sum == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("first, spacing, length", [(2.4e9, 5e6, 200e-9), (0.915e9, 20e6, 200e-9), (2.4e9, 50e6, 20e-9)])
def test_cubic_and_square_give_their_intercepts(first, spacing, length):
    """y = x + a2 x^2 + a3 x^3 has IIP3 at an amplitude of sqrt(4 / (3 |a3|)) and IIP2 at 1 / a2."""
    a2, a3 = 0.8, -6.0
    rows = []
    for level in (-45.0, -40.0):
        time = np.arange(0, 60e-9 + length, 11e-12)
        tone = amplitude(level)
        x = tone * (np.cos(2 * math.pi * first * time) + np.cos(2 * math.pi * (first + spacing) * time + 0.7))
        found = tones.two_tone(time, x + a2 * x ** 2 + a3 * x ** 3, first, spacing, 50e-9, length)
        assert found.lower == pytest.approx(tones.dbm(0.75 * a3 * tone ** 3), abs=0.01)
        assert found.difference == pytest.approx(tones.dbm(a2 * tone ** 2), abs=0.01)
        assert found.sum == pytest.approx(tones.dbm(a2 * tone ** 2), abs=0.01)
        rows.append((level, found))

    iip3, fundamental_slope, product_slope = tones.intercept([(level, found.fundamental, found.intermodulation) for level, found in rows])
    assert iip3 == pytest.approx(tones.dbm(math.sqrt(4 / (3 * abs(a3)))), abs=0.03)
    assert (fundamental_slope, product_slope) == pytest.approx((1.0, 3.0), abs=0.01)
    iip2, _, square_slope = tones.intercept([(level, found.fundamental, found.difference) for level, found in rows], order=2)
    assert iip2 == pytest.approx(tones.dbm(1 / a2), abs=0.03)
    assert square_slope == pytest.approx(2.0, abs=0.01)


def test_two_tone_off_the_bins_fails():
    time, signal = record([(0.915e9, -26.0, 0.0), (0.935e9, -26.0, 0.0)], 260e-9)
    with pytest.raises(DataError, match="bin"):
        tones.two_tone(time, signal, 0.915e9, 20e6, 200e-9, 50e-9)


def test_two_tone_on_a_short_record_fails():
    time, signal = record([(2.4e9, -26.0, 0.0), (2.405e9, -26.0, 0.0)], 380e-9)
    with pytest.raises(DataError, match="cover"):
        tones.two_tone(time, signal, 2.4e9, 5e6, 200e-9, 200e-9)


def test_two_tone_on_a_garbled_record_fails():
    time, signal = record([(2.4e9, -26.0, 0.0), (2.45e9, -26.0, 0.0)], 250e-9)
    signal[1000] = np.nan
    with pytest.raises(DataError, match="finite"):
        tones.two_tone(time, signal, 2.4e9, 50e6, 200e-9, 20e-9)
    with pytest.raises(DataError, match="increasing"):
        tones.two_tone(time[::-1], signal, 2.4e9, 50e6, 200e-9, 20e-9)


# INTERCEPT

def cubic_rows(iip3_dbm, levels=(-45.0, -40.0, -35.0), gain_db=13.5, slope=3.0, order=3):
    return [(level, level + gain_db, level + gain_db - (order - 1) * (iip3_dbm - level) + (slope - order) * (level + 45))
            for level in levels]


@pytest.mark.parametrize("iip3", [-8.12, -14.5])
def test_intercept_of_cubic_rows_in_both_orders(iip3):
    rows = cubic_rows(iip3)
    for ordered in (rows, rows[::-1]):
        found, fundamental_slope, product_slope = tones.intercept(ordered)
        assert found == pytest.approx(iip3, abs=1e-9)
        assert (fundamental_slope, product_slope) == pytest.approx((1.0, 3.0), abs=1e-9)


def test_intercept_of_a_second_order_product():
    rows = cubic_rows(12.0, slope=2.0, order=2)
    assert tones.intercept(rows[::-1], order=2)[0] == pytest.approx(12.0, abs=1e-9)
    with pytest.raises(DataError, match="slopes"):
        tones.intercept(rows, order=3)


@pytest.mark.parametrize("slope", [2.65, 3.35])
def test_intercept_with_the_product_slope_off_fails(slope):
    with pytest.raises(DataError, match="slopes"):
        tones.intercept(cubic_rows(-8.0, slope=slope))


def test_intercept_with_the_fundamental_slope_off_fails():
    rows = [(level, fundamental - 0.3 * (level + 45), product) for level, fundamental, product in cubic_rows(-8.0)]
    with pytest.raises(DataError, match="slopes"):
        tones.intercept(rows)


def test_intercept_needs_two_distinct_levels():
    with pytest.raises(DataError):
        tones.intercept(cubic_rows(-8.0, levels=(-45.0,)))
    with pytest.raises(DataError):
        tones.intercept(cubic_rows(-8.0, levels=(-45.0, -45.0)))
    with pytest.raises(DataError):
        tones.intercept([(-45.0, -31.5), (-40.0, -26.5)])


# ONE TONE

def test_second_harmonic_of_a_known_tone():
    time, signal = record([(0.915e9, -17.0, 0.4), (1.83e9, -41.0, 1.3), (2.745e9, -60.0, 0.2)], 330e-9, jitter=0.3)
    length = tones.whole_cycles(0.915e9, 20e-9)
    assert length == pytest.approx(18 / 0.915e9, rel=1e-12)
    assert tones.harmonic_dbc(time, signal, 0.915e9, 300e-9, length) == pytest.approx(-24.0, abs=0.01)
    assert tones.harmonics_dbm(time, signal, 0.915e9, 300e-9, length)[0] == pytest.approx(-17.0, abs=0.01)
    assert tones.harmonic_dbc(time, signal, 0.915e9, 300e-9, length, order=3) == pytest.approx(-43.0, abs=0.01)


def test_harmonic_over_a_part_cycle_fails():
    time, signal = record([(0.915e9, -17.0, 0.0)], 330e-9)
    with pytest.raises(DataError, match="bin"):
        tones.harmonic_dbc(time, signal, 0.915e9, 300e-9, 20e-9)


def compressing_rows(p1db_dbm, levels=(-30.0, *range(-20, -3, 2))):
    """Gain of 13.5 dB that falls as 10 log10(1 + (P/Pc)^2), so that it is 1 dB down at p1db_dbm."""
    knee = p1db_dbm - 10 * math.log10(math.sqrt(10 ** 0.1 - 1))
    return [(level, 13.5 - 10 * math.log10(1 + 10 ** ((level - knee) / 5))) for level in levels]


@pytest.mark.parametrize("p1db", [-11.1, -7.0])
def test_compression_point_of_a_known_curve_in_both_orders(p1db):
    rows = compressing_rows(p1db)
    for ordered in (rows, rows[::-1]):
        assert tones.compression_point(ordered) == pytest.approx(p1db, abs=0.03)


def test_compression_beyond_the_sweep_fails():
    with pytest.raises(DataError, match="P1dB"):
        tones.compression_point(compressing_rows(0.0))
