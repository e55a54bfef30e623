import numpy as np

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
