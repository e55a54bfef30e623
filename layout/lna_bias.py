import sys
from pathlib import Path

from draw import (REACH, Canvas, Design, capacitor_size, check_placement, draw_block, draw_capacitor, draw_resistors,
                  draw_spine)

# DEVICE TABLE
# Every size of the drawn bias cell lives here, for one segment. The schematic
# (cells/lna_bias.spice) carries the totals: w = segments x fingers x width, nf = segments x fingers.
TRANSISTORS = {
    "xmn1": dict(fingers=1, width=4.0, length=4.0),  # reference NMOS, 2 segments
    "xmn2": dict(fingers=1, width=4.0, length=4.0),  # 2 segments
    "xmnt": dict(fingers=1, width=4.0, length=4.0),  # 20 segments
    "xmnl": dict(fingers=1, width=4.0, length=4.0),  # 4 segments
    "xmsn": dict(fingers=1, width=4.0, length=4.0),  # 2 segments
    "xokn": dict(fingers=1, width=4.0, length=4.0),  # 2 segments
    "xmn2c": dict(fingers=1, width=2.0, length=1.0),
    "xmntc": dict(fingers=10, width=2.0, length=1.0),
    "xmcb": dict(fingers=1, width=0.5, length=8.0),
    "xmp1": dict(fingers=2, width=4.0, length=2.0),  # 4 segments
    "xmp2": dict(fingers=2, width=4.0, length=2.0),  # 16 segments
    "xmpc": dict(fingers=2, width=4.0, length=2.0),
    "xmpr": dict(fingers=1, width=4.0, length=0.15),  # 8 segments
    "xmpm": dict(fingers=1, width=4.0, length=0.15),  # 2 segments
    "xmcs": dict(fingers=3, width=4.0, length=0.25),
    "xmnr": dict(fingers=8, width=2.0, length=0.15),
    "xpdp": dict(fingers=1, width=2.0, length=0.15),
    "xpdn": dict(fingers=1, width=1.0, length=0.15),
    "xpdv": dict(fingers=1, width=1.0, length=0.15),
    "xpdm": dict(fingers=1, width=1.0, length=0.25),
    "xpdg": dict(fingers=1, width=1.0, length=0.25),
    "xokip": dict(fingers=1, width=1.0, length=0.25),
    "xms": dict(fingers=1, width=1.0, length=4.0),
    "xmsp": dict(fingers=1, width=0.42, length=4.0),
    "xmsd": dict(fingers=1, width=0.42, length=0.15),
    "xokp": dict(fingers=1, width=0.42, length=3.0),
    "xokin": dict(fingers=1, width=0.42, length=0.15),
}
DUMMY_FINGERS = 2

CAPACITORS = {  # square MIM units of side um, top plate net first
    "xcm": dict(side=55, units=1, columns=1),
}

RESISTORS = {  # res_high_po_0p35 unless a width is given
    "xrs": dict(length=21.5, width=1.0),
    "xrgr": dict(length=2),
    "xrv1": dict(length=2),
    "xrv2": dict(length=2),
    "xrv3": dict(length=2),
}

# CONNECTIONS
# Transistors: drain, gate, source. Capacitor: top plate, bottom plate (met3).
# Resistors: far end, then the end near the spine.
NETS = {
    "xmn1": ("NB", "NB", "VSS"), "xmn2": ("NC", "NB", "VSS"), "xmn2c": ("PB", "VC", "NC"),
    "xmpc": ("VC", "PB", "VDDA"), "xmcb": ("VC", "VC", "VSS"), "xmntc": ("M", "VC", "MC"),
    "xmp1": ("PB", "PB", "VDDA"), "xmp2": ("NB", "PB", "SP"),
    "xmnt": ("MC", "NB", "VSS"), "xmnl": ("VB", "NB", "VSS"),
    "xmpr": ("T", "GR", "VDDA"), "xmnr": ("T", "VB", "VSS"),
    "xmpm": ("M", "GR", "VDDA"), "xmcs": ("VB", "M", "VDDA"),
    "xms": ("PB", "ST", "VSS"), "xmsp": ("ST", "PD", "VDDA"),
    "xmsn": ("ST", "NB", "VSS"), "xmsd": ("ST", "PD", "VSS"),
    "xpdp": ("PB", "PDB", "VDDA"), "xpdn": ("NB", "PD", "VSS"), "xpdv": ("VB", "PD", "VSS"),
    "xpdm": ("M", "PDB", "VDDA"), "xpdg": ("GR", "PDB", "VDDA"),
    "xokp": ("OKB", "VSS", "VDDA"), "xokn": ("OKB", "NB", "VSS"),
    "xokip": ("BIAS_OK", "OKB", "VDDA"), "xokin": ("BIAS_OK", "OKB", "VSS"),
    "xcm": ("M", "VDDA"),
    "xrs": ("VDDA", "SP"), "xrgr": ("GR", "T"),
    "xrv1": ("VBN1", "VB"), "xrv2": ("VBN2", "VB"), "xrv3": ("VBN3", "VB"),
}

# ARRAYS
# NMOS mirrors on NB, one 4/4 finger a unit, as three rows mirrored about the centre:
#   T T L T L T T
#   T 1 T T T 2 T
#   T 2 T T T 1 T
#   T T L T L T T
# so xmnt (T, 20), xmnl (L, 4), xmn1 (1, 2) and xmn2 (2, 2) share one centroid.
# The reference PMOS, 2 fingers a unit, as four rows of B B A B B, with xmp1 (A) in the
# middle column and xmp2 (B) around it. The replica and sense PMOS as R R R M R R M R R R,
# so xmpr (R, 8) and xmpm (M, 2) share one centroid. A dummy (D) closes every array row. Start-up, flag and power-down
# devices take rows of their own inside the same rings.
BLOCKS = [
    dict(name="nmos", well=None, ring="VSS", rows=[
        ["D", "xmnt", "xmnt", "xmnl", "xmnt", "xmnl", "xmnt", "xmnt", "D"],
        ["D", "xmnt", "xmn1", "xmnt", "xmnt", "xmnt", "xmn2", "xmnt", "D"],
        ["D", "xmnt", "xmn2", "xmnt", "xmnt", "xmnt", "xmn1", "xmnt", "D"],
        ["D", "xmnt", "xmnt", "xmnl", "xmnt", "xmnl", "xmnt", "xmnt", "D"],
        ["D", "xmsn", "xokn", "xokn", "xmsn", "D"],
        ["D", "xmntc", "D"],
        ["xmn2c"],
        ["xmcb"],
        ["D", "xmnr", "D"],
        ["xpdn", "xpdv"],
        ["xms"],
        ["xmsd", "xokin"]]),
    dict(name="pmos", well="VDDA", ring="VDDA", rows=[
        ["D", "xmp2", "xmp2", "xmp1", "xmp2", "xmp2", "D"],
        ["D", "xmp2", "xmp2", "xmp1", "xmp2", "xmp2", "D"],
        ["D", "xmp2", "xmp2", "xmp1", "xmp2", "xmp2", "D"],
        ["D", "xmp2", "xmp2", "xmp1", "xmp2", "xmp2", "D"],
        ["D", "xmpc", "D"],
        ["D", "xmpr", "xmpr", "xmpr", "xmpm", "xmpr", "xmpr", "xmpm", "xmpr", "xmpr", "xmpr", "D"],
        ["D", "xmcs", "D"],
        ["xpdp"],
        ["xpdm", "xpdg", "xokip"],
        ["xmsp", "xokp"]]),
]

# SPINE
# VDDA runs between M and VB, so that the driver's gate and drain columns do not couple.
SPINE = ["PD", "ST", "NB", "NC", "VC", "MC", "VSS", "PB", "SP", "OKB", "BIAS_OK", "GR", "T", "PDB", "M", "VDDA", "VB",
         "VBN1", "VBN2", "VBN3"]
PORTS = ["VDDA", "VSS", "PD", "PDB", "VBN1", "VBN2", "VBN3", "BIAS_OK"]
SUPPLIES = {"VSS", "VDDA"}

# FLOORPLAN (um)
SPINE_WIDTH = {"VSS": 1.5, "VDDA": 1.5}
SPINE_SPACE = 0.6
BLOCK_GAP = 2.0

DESIGN = Design(TRANSISTORS, NETS, SPINE, SUPPLIES, RESISTORS, CAPACITORS, DUMMY_FINGERS)


def build(path):
    canvas = Canvas("lna_bias")
    check_placement(DESIGN, BLOCKS)
    met1_wires, met4_wires = [], []  # (net, y, x from) into the spine

    # arrays and resistors
    y = 0.0
    for block in BLOCKS:
        y = draw_block(canvas, DESIGN, block, 0.0, y, met1_wires) + BLOCK_GAP
    y = draw_resistors(canvas, DESIGN, canvas.bbox().right - 1.0, y, met1_wires)

    # compensation capacitor above the resistors, its bottom plate on VDDA
    size = CAPACITORS["xcm"]
    width, _ = capacitor_size(size)
    plate, strap_y, tab = draw_capacitor(canvas, size, canvas.bbox().right - width, y + 2.5, 0.0, False)
    top, bottom = NETS["xcm"]
    met4_wires.append((top, strap_y, plate[2] + REACH - 0.5))
    canvas.cuts("via3", tab[0] - 0.5, tab[1] - 0.3, tab[0] + 0.5, tab[1] + 0.3, 0.2, 0.2)
    canvas.box("m4", tab[0] - 0.7, tab[1] - 0.5, tab[0] + 0.7, tab[1] + 0.5)
    met4_wires.append((bottom, tab[1], tab[0]))

    # spine
    draw_spine(canvas, DESIGN, canvas.bbox().right + 1.5, met1_wires, met4_wires, [],
               SPINE_WIDTH, {}, SPINE_SPACE, PORTS)

    box = canvas.bbox()
    canvas.box("boundary", box.left, box.bottom, box.right, box.top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))
    print(f"lna_bias: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_bias.gds")
