#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import netlist, rf, wrdata  # noqa: E402
from hayloft.noise import device_totals, flicker_shares  # noqa: E402

BAND = (0.8e9, 2.5e9)
STABILITY_BAND = (0.1e9, 10e9)
SPOTS = (0.8e9, 1.6e9, 2.5e9)
BLOCKS = ("l1", "input", "output", "bias", "ctrl")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    # S-PARAMETERS
    network, probes = rf.read_two_port(run)
    frequency = network.f
    s21_db = rf.db20(network.s[:, 1, 0])
    s11_db = rf.db20(network.s[:, 0, 0])
    mu = rf.mu_factor(network)

    # NOISE
    names, noise = wrdata.read_table(run / "noise.txt")
    column = {name: index for index, name in enumerate(names)}
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise wrdata.DataError(f"noise.txt has no {needed}")
    noise_frequency = noise[:, 0]
    nf_db = rf.noise_figure_db(noise[:, column["inoise_spectrum"]])
    output_total = noise[:, column["onoise_spectrum"]]
    gain_squared = output_total / noise[:, column["inoise_spectrum"]]
    source_at_output = 4 * rf.BOLTZMANN * rf.T0 * rf.Z0 * gain_squared

    figures = {
        "s21_min_db": rf.band_worst(frequency, s21_db, *BAND, "min"),
        "s11_max_db": rf.band_worst(frequency, s11_db, *BAND, "max"),
        "nf_max_db": rf.band_worst(noise_frequency, nf_db, *BAND, "max"),
        "mu_min": rf.band_worst(frequency, mu, *STABILITY_BAND, "min"),
        "s21_2g4_db": rf.value_at(frequency, s21_db, 2.4e9),
        "nf_2g5_db": rf.value_at(noise_frequency, nf_db, 2.5e9),
        "s22_max_db": rf.band_worst(frequency, rf.db20(network.s[:, 1, 1]), *BAND, "max"),
    }

    # NOISE SHARES
    # Core devices are grouped by stage from the netlist that was simulated, since an
    # extracted core is renumbered finger by finger.
    stages = netlist.core_stages(run / "cells.spice")
    transistors = netlist.core_transistors(run / "cells.spice")
    groups = {stage: [] for stage in netlist.STAGE_NETS}
    groups.update({block: [] for block in BLOCKS})
    devices = {device: [] for stage in netlist.STAGE_DEVICES.values() for device in stage.values()}
    for name in device_totals(names):
        path = name.split(".")
        if "xcore" in path[:-1]:
            instance = path[path.index("xcore") + 1]
            stage = stages.get(instance)
            if stage:
                groups[stage].append(name)
            if instance in transistors:
                devices[transistors[instance]].append(name)
            continue
        for block in BLOCKS:
            if f"x{block}" in path:
                groups[block].append(name)
    for group, members in groups.items():
        if not members:
            raise wrdata.DataError(f"no noise sources found in {group}")
        density = sum(noise[:, column[name]] for name in members)
        for spot in SPOTS:
            label = f"{spot / 1e9:g}".replace(".", "p")
            share = rf.value_at(noise_frequency, density / output_total, spot)
            factor = rf.value_at(noise_frequency, density / source_at_output, spot)
            figures[f"noise_share_{group}_{label}g"] = share
            figures[f"noise_factor_{group}_{label}g"] = factor

    # PATH PHASES AT THE BAND EDGES
    for spot in (0.8e9, 2.5e9):
        label = f"{spot / 1e9:g}".replace(".", "p")
        x = rf.value_at(frequency, probes["v(xlna.x)"], spot)
        figures[f"phase_y_x_{label}g_deg"] = rf.phase_deg(rf.value_at(frequency, probes["v(xlna.y)"], spot) / x)
        figures[f"phase_w_x_{label}g_deg"] = rf.phase_deg(rf.value_at(frequency, probes["v(xlna.w)"], spot) / x)

    # CANCELLATION RESIDUAL
    inject_frequency, both = wrdata.read_wrdata(run / "inject.txt", ["v(xlna.out)"])
    inject_frequency2, grounded = wrdata.read_wrdata(run / "inject_wgnd.txt", ["v(xlna.out)"])
    if not np.array_equal(inject_frequency, inject_frequency2):
        raise wrdata.DataError("the two injection runs have different sweeps")
    residual = np.abs(both["v(xlna.out)"]) / np.abs(grounded["v(xlna.out)"])
    for spot in SPOTS:
        label = f"{spot / 1e9:g}".replace(".", "p")
        figures[f"cancel_residual_{label}g"] = rf.value_at(inject_frequency, residual, spot)

    # FLICKER NOISE
    # The shares are of the whole output noise, for every device together and for each stage transistor.
    flicker_total, flicker_devices = flicker_shares(names, noise, devices)
    for spot in SPOTS:
        label = f"{spot / 1e9:g}".replace(".", "p")
        figures[f"noise_share_flicker_{label}g"] = rf.value_at(noise_frequency, flicker_total, spot)
        for device, share in flicker_devices.items():
            figures[f"noise_share_flicker_{device}_{label}g"] = rf.value_at(noise_frequency, share, spot)

    wrdata.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (wrdata.DataError, OSError, ValueError) as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        sys.exit(1)
