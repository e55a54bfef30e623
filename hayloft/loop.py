import re

import numpy as np

from hayloft import netlist
from hayloft.wrdata import DataError

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8", re.I)


def break_replica(text, cell="lna_bias", gate="vb", drain="t", port="VBR"):
    """The bias cell as a new subcircuit CELL_open whose replica NMOS gates are moved to a port.

    The replica is every MOS of the cell with its gate on GATE and a drain or source on DRAIN,
    which holds on the schematic and on an extraction that keeps the internal labels.
    """
    lines = netlist.subcircuit_lines(text, cell)
    header = next((line for line in text.splitlines() if line.lower().split()[:2] == [".subckt", cell]), None)
    if header is None:
        raise DataError(f"no .subckt line for {cell}")
    moved = 0
    body = []
    for line in lines:
        words = line.split()
        if MOS.search(line) and len(words) > 5:
            nets = [net.lower() for net in words[1:4]]
            if nets[1] == gate and drain in (nets[0], nets[2]):
                words[2] = port
                moved += 1
        body.append(" ".join(words))
    if moved == 0:
        raise DataError(f"no MOS of {cell} has its gate on {gate} and a drain on {drain}")
    ports = header.split()[2:]
    return moved, "\n".join([f".subckt {cell}_open {' '.join(ports)} {port}", *body, f".ends {cell}_open"])


def margins(frequency, gain):
    """DC gain (dB), unity-gain frequency and phase margin of a loop gain T(f), T > 0 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise DataError("loop gain needs matching frequency and gain vectors")
    if np.any(np.diff(frequency) <= 0):
        raise DataError("loop frequency is not increasing")
    if gain[0].real <= 0:
        raise DataError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise DataError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise DataError("the loop gain never falls to 1 in the sweep")
    last_above = np.nonzero(magnitude > 0)[0][-1]
    if last_above + 1 >= frequency.size:
        raise DataError("the loop gain is above 1 at the end of the sweep")
    # The last crossing counts, since the loop is only stable if it holds there too.
    index = last_above
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_unity = np.log10(frequency[index]) + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {
        "dc_gain_db": float(magnitude[0]),
        "unity_hz": float(10 ** log_unity),
        "pm_deg": float(180 + np.degrees(phase_unity)),
    }
