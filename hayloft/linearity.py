import os
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from hayloft import spice, tones, wrdata
from hayloft.wrdata import DataError

DECKS = spice.ROOT / "benches" / "linearity"
SETTLED_DB = 0.1
# Read the decks already in a run folder instead of running them again (make iip3 after a stop)
REUSE = False
# The settling check reads the same window started up to 100 ns sooner, which costs no
# simulated time. Starts 25 ns apart catch a ring at 10, 20 or 50 MHz at more than one phase,
# and the earliest holds the rest of a 73 ns decay to a third of what it moved.
EARLIER = (100e-9, 75e-9, 50e-9, 25e-9)
JOBS_VARIABLE = "HAYLOFT_LINEARITY_JOBS"
MOST_JOBS = 4


class TwoToneCase(NamedTuple):
    name: str
    first: float  # Hz
    spacing: float  # Hz
    length: float  # window (s), whole cycles of the first tone and of the spacing
    settle: float  # start of the window (s)
    step: float  # largest time step (s)

    @property
    def label(self):
        return f"{self.first / 1e9:g} GHz, tones {self.spacing / 1e6:g} MHz apart"


# The 0.915 GHz window is four beats, so that 0.915 GHz lies on a 5 MHz bin. The settling
# times come from 500 to 600 ns runs at tt, read in windows started every 1 to 20 ns: IM3 rings
# at the beat for 150 ns with tones 20 and 50 MHz apart, and near 10 MHz for 260 ns with tones
# 5 MHz apart.
TWO_TONE = {case.name: case for case in (
    TwoToneCase("2g4_1mhz", 2.400e9, 1e6, 1e-6, 300e-9, 10e-12),
    TwoToneCase("2g4_5mhz", 2.400e9, 5e6, 200e-9, 300e-9, 10e-12),
    TwoToneCase("2g4_20mhz", 2.400e9, 20e6, 50e-9, 250e-9, 10e-12),
    TwoToneCase("2g4_50mhz", 2.400e9, 50e6, 20e-9, 250e-9, 10e-12),
    TwoToneCase("0g915_20mhz", 0.915e9, 20e6, 200e-9, 250e-9, 20e-12),
)}


# POOL

def jobs(requested=None):
    """Decks run at once: requested, else the environment's setting, else 2, and at most 4."""
    text = requested if requested is not None else os.environ.get(JOBS_VARIABLE, "2")
    try:
        count = int(text)
    except ValueError:
        raise DataError(f"{JOBS_VARIABLE} of {text!r} is not a whole number") from None
    if not 1 <= count <= MOST_JOBS:
        raise DataError(f"{count} jobs asked for, where 1 to {MOST_JOBS} are allowed")
    return count


def run_all(calls, count):
    """Runs calls of (simulated time, function, *arguments) on a pool, longest first.

    Returns the results in the order of calls. The first failure cancels the calls that have
    not started and is raised.
    """
    order = sorted(range(len(calls)), key=lambda index: -calls[index][0])
    pool = ThreadPoolExecutor(max_workers=count)
    try:
        futures = {index: pool.submit(*calls[index][1:]) for index in order}
        return [futures[index].result() for index in range(len(calls))]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# RUNS

def settled(name, values, what, settle, tolerance=SETTLED_DB):
    """Fails unless the values read from each earlier start lie within tolerance of the last."""
    for earlier, value in zip(EARLIER, values):
        moved = values[-1] - value
        if abs(moved) > tolerance:
            raise DataError(f"{name}: the {what} moves by {moved:.3f} dB from a window at {(settle - earlier) * 1e9:.0f} ns "
                            f"to one at {settle * 1e9:.0f} ns, so the bias has not settled")


def starts(settle):
    if settle < max(EARLIER):
        raise DataError(f"a window at {settle * 1e9:.0f} ns leaves no room for the settling check")
    return [settle - earlier for earlier in EARLIER] + [settle]


def two_tone(folder, header, cells, case, level, products=("intermodulation",)):
    """Output products of a two-tone run at level (dBm a tone), read over the case's window."""
    name = f"two_tone_{case.name}_{-level:g}dbm"
    spice.run_deck(DECKS / "two_tone.sp", folder, header, cells, run_name=name, reuse=REUSE, values={
        "AMPLITUDE": f"{tones.emf(level):.6g}",
        "FIRST": f"{case.first:.10g}",
        "SECOND": f"{case.first + case.spacing:.10g}",
        "STOP": f"{case.settle + case.length:.6g}",
        "STEP": f"{case.step:.3g}",
        "OUTPUT": name,
    })
    time, columns = wrdata.read_wrdata(folder / name, ["v(rfout)|real"])
    found = [tones.two_tone(time, columns["v(rfout)"], case.first, case.spacing, start, case.length)
             for start in starts(case.settle)]
    for product in products:
        settled(name, [getattr(each, product) for each in found], f"{product} product", case.settle)
    return found[-1]


def one_tone(folder, header, cells, frequency, level, settle, length, step, harmonic=True):
    """Gain (dB) and second harmonic (dBc) of a single tone at level (dBm), read over the window from settle.

    With harmonic false the harmonic is neither checked for settling nor returned (None).
    """
    name = f"one_tone_{frequency / 1e6:g}mhz_{-level:g}dbm"
    spice.run_deck(DECKS / "one_tone.sp", folder, header, cells, run_name=name, reuse=REUSE, values={
        "AMPLITUDE": f"{tones.emf(level):.6g}",
        "FREQUENCY": f"{frequency:.10g}",
        "STOP": f"{settle + length:.6g}",
        "STEP": f"{step:.3g}",
        "OUTPUT": name,
    })
    time, columns = wrdata.read_wrdata(folder / name, ["v(rfout)|real"])
    found = [tones.harmonics_dbm(time, columns["v(rfout)"], frequency, start, length) for start in starts(settle)]
    # The gain feeds a 1 dB compression, so it is held four times tighter than the products.
    settled(name, [levels[0] for levels in found], "gain", settle, SETTLED_DB / 4)
    if not harmonic:
        return found[-1][0] - level, None
    settled(name, [levels[1] - levels[0] for levels in found], "second harmonic", settle)
    return found[-1][0] - level, found[-1][1] - found[-1][0]


# FIGURES

def intercept_rows(results, product="intermodulation"):
    """Rows of (input, fundamental, product) from (level, TwoTone) pairs."""
    return [(level, found.fundamental, getattr(found, product)) for level, found in results]


def describe_two_tone(case, results, stream):
    print(f"{case.label}: input, fundamental, lower and upper IM3 (dBm a tone)", file=stream)
    for level, found in sorted(results, key=lambda pair: pair[0]):
        print(f"  {level:7.2f}  {found.fundamental:8.2f}  {found.lower:8.2f}  {found.upper:8.2f}", file=stream)
