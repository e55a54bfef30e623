#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import model, wrdata  # noqa: E402
from hayloft.rf import Z0  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

import run  # noqa: E402

TONES = (2.400e9, 2.405e9)
SPACING = TONES[1] - TONES[0]
SETTLE = 20e-9
# Products of the two tones that the fit separates, in steps of the spacing.
STEPS = (0, 1, 2, 479, 480, 481, 482, 959, 960, 961, 962)


def amplitudes(deck):
    found = re.search(r"(?m)^foreach amplitude (.+)$", deck)
    if not found:
        raise DataError("two_tone.sp lists no amplitudes")
    return found[1].split()


def products(time, signal):
    """Phasors at the steps of the spacing, over one period of the beat."""
    keep = time >= SETTLE
    time, signal = time[keep], signal[keep]
    if time[-1] - time[0] < 0.999 / SPACING:
        raise DataError("the run is shorter than one period of the beat")
    found = model.phasors(time, signal, [step * SPACING for step in STEPS[1:]])
    return dict(zip(STEPS[1:], found))


def dbm(amplitude):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * Z0) / 1e-3)


def main(folder):
    folder = Path(folder).resolve()
    header, cells = folder / "header.spice", folder / "cells.spice"
    parameters = folder / "model_parameters.json"
    spiceinit = folder.parents[2] / "spice"
    for path in (header, cells, parameters, spiceinit / ".spiceinit"):
        if not path.exists():
            raise DataError(f"{path} is missing; run signoff sim signoff/hayloft.toml model --corner tt first")
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit)

    run.simulate("two_tone", folder, header, cells)

    rows = []
    for amplitude in amplitudes((run.BENCHES / "two_tone.sp").read_text()):
        time, columns = wrdata.read_wrdata(folder / f"two_tone_{amplitude}", ["v(rfin)|real", "v(rfout)|real"])
        found = products(time, columns["v(rfout)"])
        # Available power of one tone, from its EMF behind 50 ohm.
        available = 10 * math.log10(float(amplitude) ** 2 / (8 * Z0) / 1e-3)
        fundamental = (dbm(found[480]) + dbm(found[481])) / 2
        intermodulation = (dbm(found[479]) + dbm(found[482])) / 2
        rows.append((available, fundamental, intermodulation))
    rows = np.array(rows)

    # The lowest level sits deepest in the cubic region, so its slopes must be 1 and 3.
    fundamental_slope = (rows[1, 1] - rows[0, 1]) / (rows[1, 0] - rows[0, 0])
    intermodulation_slope = (rows[1, 2] - rows[0, 2]) / (rows[1, 0] - rows[0, 0])
    transistors = rows[0, 0] + (rows[0, 1] - rows[0, 2]) / 2
    modelled = model.respond(model.load_parameters(parameters), TONES[0]).iip3_dbm

    print("input (dBm)  fundamental out (dBm)  IM3 out (dBm)  IIP3 from this level (dBm)")
    for available, fundamental, intermodulation in rows:
        print(f"{available:11.2f}  {fundamental:21.2f}  {intermodulation:13.2f}  {available + (fundamental - intermodulation) / 2:26.2f}")
    print(f"slopes between the two lowest levels: fundamental {fundamental_slope:.2f}, IM3 {intermodulation_slope:.2f}")
    if not (0.9 < fundamental_slope < 1.1 and 2.7 < intermodulation_slope < 3.3):
        raise DataError("the lowest levels are not in the cubic region, so no intercept is read")
    print(f"IIP3 at 2.4 GHz, transistors (lowest level): {transistors:.2f} dBm")
    print(f"IIP3 at 2.4 GHz, model: {modelled:.2f} dBm")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: two_tone.py RUN_FOLDER_OF_THE_MODEL_BENCH", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (DataError, OSError, ValueError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        sys.exit(1)
