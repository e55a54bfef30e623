#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import loop, spice, wrdata  # noqa: E402
from hayloft.spice import environment  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

# The replica gate is driven through a 1 MH choke, which closes the loop at DC only, and
# the test signal enters it through 1 F.
DECK = """hayloft-lna bias loop gain, broken at the replica gate
.include "{header}"
.include "{cells}"
{open_cell}

vdda VDDA 0 {{vdd}}
vpd PD 0 0
vpdb PDB 0 {{vdd}}
xbias VDDA 0 PD PDB VBN1 VBN2 VBN3 BIAS_OK VBR lna_bias_open
lbreak xbias.VB VBR 1e6
cinject VBR inject 1
vinject inject 0 dc 0 ac 1
cok BIAS_OK 0 5f

* the three stages as the loop's load, with 50 ohm at X and OUT
xcore VDDA VDDA VDDA 0 X Y W OUT VBN1 VBN2 VBN3 PD PDB lna_core
cx X port1 1u
rx port1 0 50
cout OUT port2 1u
rout port2 0 50

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e3 1e10
let loop_gain = -v(xbias.vb)/v(vbr)
wrdata loop.txt loop_gain
.endc
.end
"""


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    cells = Path(environment("SIGNOFF_NETLIST")).resolve()
    moved, open_cell = loop.break_replica(cells.read_text())

    spice.run(folder, "loop", DECK.format(header=header, cells=cells, open_cell=open_cell))

    frequency, vectors = wrdata.read_wrdata(folder / "loop.txt", ["loop_gain"])
    figures = loop.margins(frequency, vectors["loop_gain"])
    figures["replica_devices"] = moved
    figures["unity_mhz"] = figures.pop("unity_hz") / 1e6
    wrdata.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
