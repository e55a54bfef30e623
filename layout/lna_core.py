import sys
from pathlib import Path

from draw import (REACH, Canvas, Design, capacitor_size, check_placement, draw_block, draw_capacitor, draw_resistors,
                  draw_spine)

# DEVICE TABLE
# Every size of the drawn core lives here. The schematic (cells/lna_core.spice) must
# carry the same totals: w = segments x fingers x width, nf = segments x fingers.
TRANSISTORS = {
    "m1p": dict(fingers=9, width=4.0, length=0.15),  # 4 segments in the PMOS array
    "m3p": dict(fingers=12, width=4.0, length=0.15),  # 4 segments in the PMOS array
    "m2n": dict(fingers=9, width=2.0, length=0.15),  # 4 segments in the NMOS array
    "m4n": dict(fingers=13, width=2.0, length=0.15),  # 4 segments in the NMOS array
    "m5p": dict(fingers=11, width=4.0, length=0.15),  # 2 segments
    "m6n": dict(fingers=18, width=2.0, length=0.15),  # 2 segments
    "msw1p": dict(fingers=1, width=0.84, length=0.15),
    "msw3p": dict(fingers=1, width=0.84, length=0.15),
    "msw5p": dict(fingers=1, width=0.84, length=0.15),
    "msw2n": dict(fingers=1, width=0.42, length=0.15),
    "msw4n": dict(fingers=1, width=0.42, length=0.15),
    "msw6n": dict(fingers=1, width=0.42, length=0.15),
    "mcvbn3": dict(fingers=7, width=19.5, length=8.0),  # 5 segments
}
DUMMY_FINGERS = 2

CAPACITORS = {  # square MIM units of side um, top plate net first
    "cc1p": dict(side=16, units=4, columns=2),
    "cc2n": dict(side=25, units=1, columns=1),
    "cf1": dict(side=25, units=4, columns=2),
    "cc3p": dict(side=20, units=4, columns=2),
    "cc4n": dict(side=20, units=4, columns=2),
    "cc5p": dict(side=20, units=4, columns=2),
    "cc6n": dict(side=30, units=1, columns=1),
    "cf2": dict(side=25, units=4, columns=2),
}

RESISTORS = {  # res_high_po_0p35 unless a model is given
    "rb1p": dict(length=30),
    "rb2n": dict(length=30),
    "rb3p": dict(length=20),
    "rb4n": dict(length=20),
    "rb5p": dict(length=20),
    "rb6n": dict(length=1),
    "rxdc": dict(length=2),
    "rf1": dict(length=13.5, width=1.0, model="generic_po"),
    "rf2": dict(length=12, width=0.5, model="generic_po"),
}

# CONNECTIONS
# Transistors: drain, gate, source. Capacitors: top plate, bottom plate (met3). The
# bottom plate goes on the node driven from the lower impedance: X (50 ohm source)
# for the gate couplings and CF1, Y and W for CC5P and CC6N, and F2 for CF2, which
# OUT drives through RF2 against the drain resistance at W.
NETS = {
    "m1p": ("Y", "G1P", "VDD1"), "m2n": ("Y", "G2N", "VSS"),
    "m3p": ("W", "G3P", "VDD2"), "m4n": ("W", "G4N", "VSS"),
    "m5p": ("OUT", "G5P", "VDD3"), "m6n": ("OUT", "G6N", "VSS"),
    "msw1p": ("G1P", "PDB", "VDD1"), "msw3p": ("G3P", "PDB", "VDD2"), "msw5p": ("G5P", "PDB", "VDD3"),
    "msw2n": ("G2N", "PD", "VSS"), "msw4n": ("G4N", "PD", "VSS"), "msw6n": ("G6N", "PD", "VSS"),
    "mcvbn3": ("VSS", "VBN3", "VSS"),
    "cc1p": ("G1P", "X"), "cc2n": ("G2N", "X"), "cf1": ("F1", "X"),
    "cc3p": ("G3P", "X"), "cc4n": ("G4N", "X"),
    "cc5p": ("G5P", "Y"), "cc6n": ("G6N", "W"), "cf2": ("W", "F2"),
    "rb1p": ("G1P", "Y"), "rb2n": ("G2N", "VBN1"), "rb3p": ("G3P", "W"), "rb4n": ("G4N", "VBN2"),
    "rb5p": ("G5P", "OUT"), "rb6n": ("G6N", "VBN3"), "rxdc": ("X", "VSS"),
    "rf1": ("Y", "F1"), "rf2": ("OUT", "F2"),
}

# ARRAYS
# Both pairs are common-centroid: A and B segments as ABBA over BAAB, with a dummy (D)
# at each end of every row. The gate switches take a row of their own inside the ring.
BLOCKS = [
    dict(name="nmos", well=None, ring="VSS", rows=[
        ["D", "m2n", "m4n", "m4n", "m2n", "D"],
        ["D", "m4n", "m2n", "m2n", "m4n", "D"],
        ["msw2n", "msw4n"]]),
    dict(name="pmos", well="VDD1", ring="VDD1", rows=[
        ["D", "m1p", "m3p", "m3p", "m1p", "D"],
        ["D", "m3p", "m1p", "m1p", "m3p", "D"],
        ["msw1p", "msw3p"]]),
    dict(name="combine_nmos", well=None, ring="VSS", rows=[
        ["D", "m6n", "m6n", "D"],
        ["msw6n"]]),
    dict(name="combine_pmos", well="VDD3", ring="VDD3", rows=[
        ["D", "m5p", "m5p", "D"],
        ["msw5p"]]),
]

# VBN3 DECOUPLING
# The NMOS capacitor fills the corner left of the arrays and below the capacitor grid, so the
# outline does not grow. Its tracks end on two met3 straps at its right edge, and one met4
# wire per net takes VSS and VBN3 over the arrays to the spine.
DECOUPLING = dict(name="vbn3_nmos", well=None, ring="VSS", rows=[["mcvbn3"] for _ in range(5)])
STRAP_WIDTH = {"VSS": 1.0, "VBN3": 0.6}

# CAPACITOR GRID
# Rows of (far, near) capacitors from the bottom, above the resistors. A near capacitor
# reaches the spine in met4, a far one in met5 over its neighbour. CF2 and CC5P take the
# lowest row, which keeps the Y and W spine columns short.
MIM_ROWS = [("cf2", "cc5p"), ("cc6n", "cc2n"), ("cc4n", "cc3p"), ("cf1", "cc1p")]

# SPINE
# Every drain column has a supply or a net of the same phase beside it, never its own gate.
SPINE = ["G1P", "G2N", "G3P", "G4N", "VDD1", "G5P", "Y", "VSS", "W", "F2", "G6N", "VDD2",
         "OUT", "VDD3", "X", "F1", "VBN1", "VBN2", "VBN3", "PD", "PDB"]
PORTS = ["VDD1", "VDD2", "VDD3", "VSS", "X", "Y", "W", "OUT", "VBN1", "VBN2", "VBN3", "PD", "PDB"]
SUPPLIES = {"VSS", "VDD1", "VDD2", "VDD3"}

# FLOORPLAN (um)
SPINE_WIDTH = {"VSS": 1.5, "VDD2": 1.2}
SPINE_SPACE = 0.6
SPINE_CLEARANCE = {"Y": 2.0, "W": 2.0}  # met3 gap on both sides of the drain columns
BLOCK_GAP = 2.0

DESIGN = Design(TRANSISTORS, NETS, SPINE, SUPPLIES, RESISTORS, CAPACITORS, DUMMY_FINGERS)


# CAPACITORS
def draw_capacitor_row(canvas, row, near_right, y0, met4_wires, met5_wires):
    far, near = row
    far_width, far_height = capacitor_size(CAPACITORS[far])
    near_width, near_height = capacitor_size(CAPACITORS[near])
    plate_y = y0 + 2.5

    # near: met4 to the spine, its tab below
    plate, strap_y, tab = draw_capacitor(canvas, CAPACITORS[near], near_right - near_width, plate_y, 0.0, False)
    top, bottom = NETS[near]
    met4_wires.append((top, strap_y, plate[2] + REACH - 0.5))
    canvas.cuts("via3", tab[0] - 0.5, tab[1] - 0.3, tab[0] + 0.5, tab[1] + 0.3, 0.2, 0.2)
    canvas.box("m4", tab[0] - 0.7, tab[1] - 0.5, tab[0] + 0.7, tab[1] + 0.5)
    met4_wires.append((bottom, tab[1], tab[0]))
    row_top = plate[3]

    # far: met5 over the near one, its tab above
    far_right = near_right - near_width - REACH - 2.0
    plate, strap_y, tab = draw_capacitor(canvas, CAPACITORS[far], far_right - far_width, plate_y, 4.0, True)
    top, bottom = NETS[far]
    via_x = plate[2] + REACH - 0.8
    canvas.square("via4", via_x, strap_y, 0.8)
    met5_wires.append((top, strap_y, via_x - 0.71))
    canvas.cuts("via3", tab[0] - 0.5, tab[1] - 0.3, tab[0] + 0.5, tab[1] + 0.3, 0.2, 0.2)
    canvas.square("m4", tab[0], tab[1], 1.2)
    canvas.square("via4", tab[0], tab[1], 0.8)
    met5_wires.append((bottom, tab[1], tab[0] - 0.71))
    return max(row_top, tab[1] + 0.8) + 2.0


# DECOUPLING
def draw_decoupling(canvas, x0, y0, ceiling, met4_wires):
    tracks = []
    top = draw_block(canvas, DESIGN, DECOUPLING, x0, y0, tracks)
    if top > ceiling:
        raise SystemExit(f"{DECOUPLING['name']}: top at {top:.2f} um runs into the capacitor grid at {ceiling:.2f} um")
    x = x0 + block_right(DECOUPLING) + 1.0

    # straps
    strap_x = {}
    for net in ("VSS", "VBN3"):
        strap_x[net] = x + STRAP_WIDTH[net] / 2
        x += STRAP_WIDTH[net] + 1.0
    for net, track_y, x_from in tracks:
        centre, width = strap_x[net], STRAP_WIDTH[net]
        half = 0.35 if net in SUPPLIES else 0.15
        region = (centre - width / 2, track_y - half, centre + width / 2, track_y + half)
        canvas.box("m1", x_from, track_y - half, region[2], track_y + half)
        canvas.box("m2", *region)
        canvas.cuts("via1", region[0] + 0.085, region[1] + 0.085, region[2] - 0.085, region[3] - 0.085, 0.15, 0.17)
        canvas.cuts("via2", region[0] + 0.085, region[1] + 0.085, region[2] - 0.085, region[3] - 0.085, 0.2, 0.2)

    # one met4 wire per net, from its highest track
    for net, centre in strap_x.items():
        heights = [track_y for name, track_y, _ in tracks if name == net]
        width = STRAP_WIDTH[net]
        canvas.box("m3", centre - width / 2, min(heights) - 0.4, centre + width / 2, max(heights) + 0.4)
        canvas.cuts("via3", centre - width / 2 + 0.09, max(heights) - 0.1, centre + width / 2 - 0.09,
                    max(heights) + 0.1, 0.2, 0.2)
        met4_wires.append((net, max(heights), centre - width / 2))


def block_right(block):
    scratch = Canvas("scratch")
    draw_block(scratch, DESIGN, block, 0.0, 0.0, [])
    return scratch.bbox().right


# TOP LEVEL
def build(path):
    canvas = Canvas("lna_core")
    check_placement(DESIGN, BLOCKS + [DECOUPLING])
    met1_wires, met4_wires, met5_wires = [], [], []  # (net, y, x from) into the spine

    # arrays and resistors
    y = 0.0
    for block in BLOCKS:
        y = draw_block(canvas, DESIGN, block, 0.0, y, met1_wires) + BLOCK_GAP
    y = draw_resistors(canvas, DESIGN, canvas.bbox().right - 1.0, y, met1_wires)
    near_right = canvas.bbox().right
    grid_bottom = y

    # capacitors above the resistors
    # The plates are kept clear of the arrays, because a met3 plate over the drain rails
    # loads Y and W and couples X into them.
    for row in MIM_ROWS:
        y = draw_capacitor_row(canvas, row, near_right, y, met4_wires, met5_wires)
    draw_decoupling(canvas, canvas.bbox().left, 0.0, grid_bottom, met4_wires)

    # spine
    draw_spine(canvas, DESIGN, canvas.bbox().right + 1.5, met1_wires, met4_wires, met5_wires,
               SPINE_WIDTH, SPINE_CLEARANCE, SPINE_SPACE, PORTS)

    box = canvas.bbox()
    canvas.box("boundary", box.left, box.bottom, box.right, box.top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))
    print(f"lna_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
