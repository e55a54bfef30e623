import numpy as np

from hayloft import rf
from hayloft.wrdata import DataError

# ngspice names a MOS component with a dot (.1overf) and a resistor's with an underscore
FLICKER_SUFFIXES = (".1overf", "_1overf")


def device_totals(names):
    """Per-device output noise columns, leaving out the components listed under each device."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        # A name without an underscore would be its own parent, so only shorter names count.
        parents = [parent for parent in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]) if parent != name]
        if max(parents, key=len, default=None) in present:
            continue
        totals.append(name)
    return totals


def flicker_components(names):
    """Flicker column of every device total in a per-device .noise table."""
    present = set(names)
    components = {}
    for total in device_totals(names):
        found = [total + suffix for suffix in FLICKER_SUFFIXES if total + suffix in present]
        if not found:
            raise DataError(f"{total} has no flicker component")
        components[total] = found[0]
    return components


def flicker_shares(names, noise, groups):
    """Flicker share of the whole output noise, and that of each group of device totals, at every row.

    Returns (share of all devices, {group: share}).
    """
    column = {name: index for index, name in enumerate(names)}
    if "onoise_spectrum" not in column:
        raise DataError("noise table has no onoise_spectrum")
    output = noise[:, column["onoise_spectrum"]]
    if np.any(output <= 0):
        raise DataError("onoise_spectrum is not positive")

    flicker = {}
    for total, component in flicker_components(names).items():
        density = noise[:, column[component]]
        # Allow for the rounding of the printed columns.
        if np.any(density < 0) or np.any(density > noise[:, column[total]] * 1.001):
            raise DataError(f"{component} is negative or above its device total")
        flicker[total] = density

    shares = {}
    for group, members in groups.items():
        if not members:
            raise DataError(f"no noise sources found in {group}")
        for member in members:
            if member not in flicker:
                raise DataError(f"{member} in {group} is not a device total of the noise table")
        shares[group] = sum(flicker[member] for member in members) / output
    return sum(flicker.values()) / output, shares


def contributions(names, noise, group_of, spots, tolerance=1e-3):
    """Share of the output noise and noise-factor term of each group of device totals at each spot frequency.

    group_of gives the group of a device total. The device totals must add up to onoise_spectrum,
    so a column that is missing fails. Returns ({group: shares}, {group: factor terms}, noise
    factors), each a list over the spots.
    """
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise DataError(f"noise table has no {needed}")
    frequency = noise[:, column["frequency"]]
    output = noise[:, column["onoise_spectrum"]]
    source = noise[:, column["inoise_spectrum"]]
    if np.any(output <= 0) or np.any(source <= 0):
        raise DataError("onoise_spectrum or inoise_spectrum is not positive")

    totals = device_totals(names)
    if not totals:
        raise DataError("noise table has no device totals")
    summed = sum(noise[:, column[total]] for total in totals)
    error = np.max(np.abs(summed / output - 1))
    if error > tolerance:
        raise DataError(f"the device totals do not add up to onoise_spectrum ({error:.2%} apart)")

    # Each term is referred to the source by the power gain that the two spectra give.
    source_at_output = 4 * rf.BOLTZMANN * rf.T0 * rf.Z0 * output / source
    densities = {}
    for total in totals:
        group = group_of(total)
        densities[group] = densities.get(group, 0) + noise[:, column[total]]
    shares = {group: [rf.value_at(frequency, density / summed, spot) for spot in spots]
              for group, density in densities.items()}
    factors = {group: [rf.value_at(frequency, density / source_at_output, spot) for spot in spots]
               for group, density in densities.items()}
    noise_factors = [float(rf.value_at(frequency, rf.noise_factor(source), spot)) for spot in spots]
    return shares, factors, noise_factors
