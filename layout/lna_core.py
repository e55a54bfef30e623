import sys
from pathlib import Path

import klayout.db as db

# DEVICE TABLE
# Every size of the drawn core lives here. The schematic (cells/lna_core.spice) must
# carry the same totals: w = segments x fingers x width, nf = segments x fingers.
TRANSISTORS = {
    "m1p": dict(fingers=25, width=2.0, length=0.18),  # 4 segments in the PMOS array
    "m3p": dict(fingers=40, width=2.0, length=0.18),  # 4 segments in the PMOS array
    "m2n": dict(fingers=15, width=1.0, length=0.18),  # 4 segments in the NMOS array
    "m4n": dict(fingers=30, width=1.0, length=0.18),  # 4 segments in the NMOS array
    "m5p": dict(fingers=30, width=2.0, length=0.15),  # 2 segments
    "m6n": dict(fingers=24, width=1.0, length=0.15),  # 2 segments
    "msw1p": dict(fingers=1, width=0.84, length=0.15),
    "msw3p": dict(fingers=1, width=0.84, length=0.15),
    "msw5p": dict(fingers=1, width=0.84, length=0.15),
    "msw2n": dict(fingers=1, width=0.42, length=0.15),
    "msw4n": dict(fingers=1, width=0.42, length=0.15),
    "msw6n": dict(fingers=1, width=0.42, length=0.15),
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

RESISTORS = {  # res_high_po_0p35 unless a width is given (res_generic_po)
    "rb1p": dict(length=30),
    "rb2n": dict(length=30),
    "rb3p": dict(length=20),
    "rb4n": dict(length=20),
    "rb5p": dict(length=20),
    "rb6n": dict(length=20),
    "rxdc": dict(length=4),
    "rf1": dict(length=15, width=1.0),
    "rf2": dict(length=7, width=0.5),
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
LEFT_CAPACITORS = ["cc1p", "cc2n", "cc6n"]
RIGHT_CAPACITORS = ["cf1", "cc3p", "cc4n", "cc5p", "cf2"]

SPINE = ["VSS", "VDD1", "VDD2", "VDD3", "X", "Y", "W", "OUT", "F1", "F2",
         "G1P", "G2N", "G3P", "G4N", "G5P", "G6N", "VBN1", "VBN2", "VBN3", "PD", "PDB"]
PORTS = ["VDD1", "VDD2", "VDD3", "VSS", "X", "Y", "W", "OUT", "VBN1", "VBN2", "VBN3", "PD", "PDB"]
SUPPLIES = {"VSS", "VDD1", "VDD2", "VDD3"}

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m3label": (70, 5), "boundary": (235, 4),
}

# RULES AND PITCHES (um)
GRID = 0.005
TRACK_WIDTH = 0.5  # met2 channel track
TRACK_PITCH = 1.0
STUB_WIDTH = 0.34  # met3
SEGMENT_GAP = 0.8  # diffusion to diffusion
SWITCH_PITCH = 1.4  # gate and drain stubs of a single finger need met3 space
SPINE_WIDTH = {"VSS": 1.5, "VDD2": 1.2}
SPINE_SPACE = 0.6
RESISTOR_PITCH = 2.0
CAP_GAP = 1.2  # capm to capm
BLOCK_GAP = 2.0


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.cell.shapes(self.index["m3label"]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with square cuts, centred; at least one."""
        pitch = size + space
        count_x = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        start_x = (x0 + x1 - (count_x - 1) * pitch - size) / 2
        start_y = (y0 + y1 - (count_y - 1) * pitch - size) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = snap(start_x + i * pitch), snap(start_y + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def bbox(self):
        return self.cell.dbbox()


# VIA HELPERS
def via1(canvas, x, y):
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mcon(canvas, x, y):
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def licon(canvas, x, y):
    canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def stack_m1_to_m3(canvas, x, y):
    via1(canvas, x, y)
    canvas.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(canvas, x, y)


# TRANSISTOR SEGMENT
def column_contacts(canvas, x, width, m1_top):
    count = int((width - 0.12 + 0.17) / 0.34 + 1e-9)
    first = (width - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        licon(canvas, x, first + index * 0.34 + 0.085)
    canvas.box("li", x - 0.085, first - 0.08, x + 0.085, first + count * 0.34 - 0.17 + 0.08)
    count = int((width - 0.12 - 0.17) / 0.36 + 1e-9) + 1
    first = (width - ((count - 1) * 0.36 + 0.17)) / 2
    for index in range(count):
        mcon(canvas, x, first + index * 0.36 + 0.085)
    canvas.box("m1", x - 0.13, 0, x + 0.16, m1_top)  # via1 needs 0.085 on one side


def rail_vias(canvas, x, low, high):
    count = max(1, int((high - low - 0.32) / 0.32 + 1e-9) + 1)
    first = (low + high - (count - 1) * 0.32) / 2
    for index in range(count):
        via1(canvas, x, first + index * 0.32)


def draw_segment(canvas, x0, y0, fingers, width, length, pitch, nets, dummy):
    """A row of fingers with its diffusion from y0; returns up and down stubs as (x, y, net)."""
    local = Shifted(canvas, x0, y0)
    drain, gate, source = nets
    right = fingers * pitch
    local.box("diff", -0.145, 0, right + 0.145, width)

    # gates and their bar
    bar = (width + 0.25, width + 0.60)
    for index in range(fingers):
        centre = (index + 0.5) * pitch
        local.box("poly", centre - length / 2, -0.13, centre + length / 2, bar[0])
    first, last = 0.5 * pitch, (fingers - 0.5) * pitch
    local.box("poly", first - 0.165, bar[0], last + 0.165, bar[1])
    local.box("npc", first - 0.185, width + 0.24, last + 0.185, width + 0.61)
    local.box("li", first - 0.165, width + 0.34, last + 0.165, width + 0.51)
    local.box("m1", first - 0.165, width + 0.28, last + 0.165, width + 0.60)
    for index in range(fingers):
        centre = (index + 0.5) * pitch
        local.licon(centre, width + 0.425)
        local.mcon(centre, width + 0.425)

    # source and drain columns
    # A single finger is too narrow for two rails, so each column gets its own pad.
    middle = width / 2
    if fingers == 1:
        rails = {"source": (0, width), "drain": (0, width)}
    else:
        rails = {"source": (0, middle - 0.07), "drain": (middle + 0.07, width)}
    for index in range(fingers + 1):
        x = index * pitch
        local.column_contacts(x, width, width + 0.60 if dummy else width)
        role = "source" if index % 2 == 0 else "drain"
        local.rail_vias(x, *rails[role])
        if fingers == 1:
            local.box("m2", x - 0.2, 0, x + 0.2, width)
    if fingers > 1:
        for low, high in rails.values():
            local.box("m2", -0.2, low, right + 0.2, high)

    up, down = [], []
    sources = [index for index in range(0, fingers + 1, 2) if index % 8 == 6 and not dummy] or [0]
    for index in sources:
        down.append((x0 + index * pitch, y0 + sum(rails["source"]) / 2, source))
    if dummy:
        return up, down
    for index in range(1, fingers + 1, 2):
        if (index - 1) % 8 == 0:
            up.append((x0 + index * pitch, y0 + sum(rails["drain"]) / 2, drain))
    gates = [index for index in range(fingers) if index % 8 == 4] or [fingers // 2]
    for index in gates:
        x = (index + 0.5) * pitch
        local.via1(x, width + 0.425)
        local.box("m2", x - 0.2, width + 0.27, x + 0.2, width + 0.60)
        up.append((x0 + x, y0 + width + 0.425, gate))
    return up, down


class Shifted:
    """Drawing calls offset to a local origin."""

    def __init__(self, canvas, x0, y0):
        self.canvas, self.x0, self.y0 = canvas, x0, y0

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x0 + x0, self.y0 + y0, self.x0 + x1, self.y0 + y1)

    def licon(self, x, y):
        licon(self.canvas, self.x0 + x, self.y0 + y)

    def mcon(self, x, y):
        mcon(self.canvas, self.x0 + x, self.y0 + y)

    def via1(self, x, y):
        via1(self.canvas, self.x0 + x, self.y0 + y)

    def column_contacts(self, x, width, m1_top):
        column_contacts(Shifted(self.canvas, self.x0 + x, self.y0), 0, width, m1_top)

    def rail_vias(self, x, low, high):
        rail_vias(self.canvas, self.x0 + x, self.y0 + low, self.y0 + high)


def stub(canvas, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    via2(canvas, x, y_from)
    via2(canvas, x, y_to)
    canvas.box("m3", x - STUB_WIDTH / 2, low - 0.165, x + STUB_WIDTH / 2, high + 0.165)


# TRANSISTOR BLOCK
def segment_size(name, row):
    if name == "D":
        neighbour = next(entry for entry in row if entry != "D")
        size = dict(TRANSISTORS[neighbour], fingers=DUMMY_FINGERS)
    else:
        size = dict(TRANSISTORS[name])
    size["pitch"] = SWITCH_PITCH if size["fingers"] == 1 else size["length"] + 0.30
    return size


def ordered(nets):
    return sorted(set(nets), key=SPINE.index)


def draw_block(canvas, block, x0, y0, wires):
    """Rows of segments inside a tap ring; appends (net, y, x_from) met2 tracks to wires."""
    doped = "psdm" if block["well"] else "nsdm"
    ring_dope = "nsdm" if block["well"] else "psdm"
    inner_x0 = x0 + 1.6
    y = y0 + 1.6
    right_edge = inner_x0
    tracks = []
    for row in block["rows"]:
        sizes = [segment_size(name, row) for name in row]
        width = sizes[0]["width"]
        lower = ordered([block["ring"]] + [NETS[name][2] for name in row if name != "D"])
        upper = ordered([net for name in row if name != "D" for net in NETS[name][:2]])
        lower_y = {net: y + 0.5 + index * TRACK_PITCH for index, net in enumerate(lower)}
        diff_y = y + 0.5 + (len(lower) - 1) * TRACK_PITCH + 0.75
        upper_y = {net: diff_y + width + 1.35 + index * TRACK_PITCH for index, net in enumerate(upper)}

        x = inner_x0 + 0.6
        up, down = [], []
        for name, size in zip(row, sizes):
            nets = (block["ring"],) * 3 if name == "D" else NETS[name]
            x += 0.145
            more_up, more_down = draw_segment(canvas, x, diff_y, size["fingers"], width, size["length"],
                                              size["pitch"], nets, name == "D")
            up += more_up
            down += more_down
            x += size["fingers"] * size["pitch"] + 0.145 + SEGMENT_GAP
        row_right = x - SEGMENT_GAP
        canvas.box(doped, inner_x0 + 0.6 - 0.125, diff_y - 0.125 - 0.13, row_right + 0.125, diff_y + width + 0.125)
        for stub_x, stub_y, net in up:
            stub(canvas, stub_x, stub_y, upper_y[net])
        for stub_x, stub_y, net in down:
            stub(canvas, stub_x, stub_y, lower_y[net])
        for net, track_y in list(lower_y.items()) + list(upper_y.items()):
            tracks.append((net, track_y))
        right_edge = max(right_edge, row_right)
        y = max(upper_y.values()) + 0.75

    # tap ring
    inner = (inner_x0, y0 + 1.6, right_edge + 0.6, y)
    outer = (inner[0] - 0.34, inner[1] - 0.34, inner[2] + 0.34, inner[3] + 0.34)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
        canvas.box("m1", *side)
        canvas.box(ring_dope, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for side in sides:
        long_x = side[2] - side[0] > side[3] - side[1]
        start, end = (side[0] + 0.5, side[2] - 0.5) if long_x else (side[1] + 0.5, side[3] - 0.5)
        position = start
        while position + 0.17 <= end:
            centre = position + 0.085
            point = (centre, (side[1] + side[3]) / 2) if long_x else ((side[0] + side[2]) / 2, centre)
            licon(canvas, *point)
            if int(round((position - start) / 0.34)) % 2 == 0:
                mcon(canvas, *point)
            position += 0.34
    if block["well"]:
        canvas.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

    ring_x = (inner[2] + outer[2]) / 2
    for net, track_y in tracks:
        if net == block["ring"]:
            via1(canvas, ring_x, track_y)
        wires.append((net, track_y, inner[0] + 0.4))
    return outer[3] + (0.18 if block["well"] else 0)


# CAPACITORS
def draw_capacitor(canvas, name, x0, y0, facing):
    """Units on one met3 plate; returns (top connection y, bottom connection y, x of the side facing the spine)."""
    size = CAPACITORS[name]
    side, units, columns = size["side"], size["units"], size["columns"]
    rows = (units + columns - 1) // columns
    width = columns * side + (columns - 1) * CAP_GAP
    height = rows * side + (rows - 1) * CAP_GAP
    tab = 3.0
    plate_x0 = x0 if facing == "right" else x0 + 4.0
    cap_x0 = plate_x0 + 0.6
    plate = (plate_x0, y0, cap_x0 + width + 0.6, y0 + height + 1.2)
    cap_y0 = y0 + 0.6
    canvas.box("m3", *plate)
    for unit in range(units):
        row, column = divmod(unit, columns)
        ux = cap_x0 + column * (side + CAP_GAP)
        uy = cap_y0 + row * (side + CAP_GAP)
        canvas.box("capm", ux, uy, ux + side, uy + side)
        canvas.box("m4", ux + 0.2, uy + 0.2, ux + side - 0.2, uy + side - 0.2)
        canvas.cuts("via3", ux + 0.4, uy + 0.4, ux + side - 0.4, uy + side - 0.4, 0.2, 0.2)
    # join the top plates over the gaps
    for row in range(rows):
        uy = cap_y0 + row * (side + CAP_GAP)
        canvas.box("m4", cap_x0 + 0.2, uy + side / 2 - 1, cap_x0 + width - 0.2, uy + side / 2 + 1)
    if rows > 1:
        canvas.box("m4", cap_x0 + side / 2 - 1, cap_y0 + 0.2, cap_x0 + side / 2 + 1, cap_y0 + height - 0.2)

    top_y = cap_y0 + side / 2
    bottom_y = y0 + height + 1.2 + 1.5
    near_x = plate[2] if facing == "right" else plate[0]
    sign = 1 if facing == "right" else -1
    # bottom plate tab past the plate's far edge from the top connection
    tab_x0, tab_x1 = sorted((near_x - sign * 1.0, near_x + sign * tab))
    canvas.box("m3", tab_x0, plate[3] - 1.0, tab_x1, bottom_y + 0.4)
    # top plate strap past the plate edge to a met3 island (left) or on to the spine (right)
    strap_end = near_x + sign * tab
    low, high = sorted((cap_x0 + (width - 1 if facing == "right" else 1), strap_end))
    canvas.box("m4", low, top_y - 1, high, top_y + 1)
    return top_y, bottom_y, strap_end, plate


# RESISTORS
def draw_high_po(canvas, x0, y, length):
    """A straight 0.35 um bar from x0 along x, centred on y; returns its two via x."""
    end = 2.08
    x1 = x0 + length + 2 * end
    canvas.box("poly", x0, y - 0.175, x1, y + 0.175)
    canvas.box("polyres", x0 + end, y - 0.175, x1 - end, y + 0.175)
    canvas.box("npc", x0 - 0.095, y - 0.27, x1 + 0.095, y + 0.27)
    canvas.box("psdm", x0 - 0.11, y - 0.285, x1 + 0.11, y + 0.285)
    for start, sign in ((x0, 1), (x1, -1)):
        canvas.box("licon", start + sign * 0.08, y - 0.095, start + sign * 2.08, y + 0.095)
        canvas.box("li", start, y - 0.175, start + sign * 2.16, y + 0.175)
        for index in range(6):
            mcon(canvas, start + sign * (0.185 + index * 0.36), y)
        canvas.box("m1", start + sign * 0.03, y - 0.16, start + sign * 2.135, y + 0.16)
    return x0 + 0.6, x1 - 0.6


def draw_generic_po(canvas, x0, y, length, width):
    end = 2.15
    x1 = x0 + length + 2 * end
    half = width / 2
    canvas.box("poly", x0, y - half, x1, y + half)
    canvas.box("polyres", x0 + end, y - half, x1 - end, y + half)
    rows = [0.0] if width < 0.84 else [-0.17, 0.17]
    columns = [0.0] if width < 0.84 else [-0.18, 0.18]
    for start, sign in ((x0, 1), (x1, -1)):
        for offset in rows:
            canvas.box("licon", start + sign * 0.08, y + offset - 0.085, start + sign * 0.25, y + offset + 0.085)
        npc_half = 0.185 + 0.17 * (len(rows) - 1)
        canvas.box("npc", start - sign * 0.02, y - npc_half, start + sign * 0.35, y + npc_half)
        canvas.box("li", start + sign * 0.08, y - half, start + sign * 0.25, y + half)
        canvas.box("li", start + sign * 0.25, y - half + 0.08, start + sign * 2.065, y + half - 0.08)
        for index in range(6):
            for offset in columns:
                distance = 0.175 + index * 0.36
                mcon(canvas, start + sign * distance, y + offset)
        canvas.box("m1", start + sign * 0.02, y - half + 0.05, start + sign * 2.13, y + half - 0.05)
    return x0 + 0.6, x1 - 0.6


def draw_resistors(canvas, x0, y0, wires):
    """Bars along x, left ends towards the spine; appends (net, y, x_from) met4 tracks."""
    y = y0 + 1.0
    high_po = [name for name in RESISTORS if "width" not in RESISTORS[name]]
    generic = [name for name in RESISTORS if "width" in RESISTORS[name]]
    for name in generic + high_po:
        size = RESISTORS[name]
        if "width" in size:
            left, right = draw_generic_po(canvas, x0, y, size["length"], size["width"])
        else:
            left, right = draw_high_po(canvas, x0, y, size["length"])
        first, second = NETS[name]
        stack_m1_to_m3(canvas, left, y)
        via3(canvas, left, y)
        canvas.box("m3", left - 0.25, y - 0.25, left + 0.25, y + 0.25)
        canvas.box("m4", left - 0.25, y - 0.25, left + 0.25, y + 0.25)
        wires.append((first, y, left))
        via1(canvas, right, y)
        canvas.box("m2", right - 0.2, y - 0.2, right + 0.2, y + 1.2)
        via2(canvas, right, y + 1.0)
        via3(canvas, right, y + 1.0)
        canvas.box("m3", right - 0.25, y + 0.75, right + 0.25, y + 1.25)
        canvas.box("m4", right - 0.25, y + 0.8, right + 0.25, y + 1.2)
        wires.append((second, y + 1.0, right))
        y += RESISTOR_PITCH if name != generic[-1] else RESISTOR_PITCH + 1.0
    high = [RESISTORS[name]["length"] for name in high_po]
    first_high = y0 + 1.0 + len(generic) * RESISTOR_PITCH + 1.0
    canvas.box("rpm", x0 - 0.2, first_high - 0.635, x0 + max(high) + 4.16 + 0.2,
               first_high + (len(high_po) - 1) * RESISTOR_PITCH + 0.635)
    return y


# TOP LEVEL
def build(path):
    canvas = Canvas("lna_core")
    left_wires, right_wires = [], []  # (net, y, x) in met2 from the left, met4 from the right

    # transistor blocks, then the left capacitors
    y = 0.0
    for block in BLOCKS:
        y = draw_block(canvas, block, 0.0, y, left_wires) + BLOCK_GAP
    left_caps = []
    for name in LEFT_CAPACITORS:
        top_y, bottom_y, strap_end, plate = draw_capacitor(canvas, name, 0.0, y, "right")
        left_caps.append((name, top_y, bottom_y, strap_end))
        y = bottom_y + 3.0

    # spine
    spine_x = {}
    x = canvas.bbox().right + 2.0
    for net in SPINE:
        width = SPINE_WIDTH.get(net, 0.6)
        spine_x[net] = (x + width / 2, width)
        x += width + SPINE_SPACE
    right_x0 = x + 4.0

    for name, top_y, bottom_y, strap_end in left_caps:
        top, bottom = NETS[name]
        island = strap_end - 1.0
        canvas.cuts("via3", island - 0.6, top_y - 0.6, island + 0.6, top_y + 0.6, 0.2, 0.2)
        canvas.box("m3", island - 0.8, top_y - 0.8, island + 0.8, top_y + 0.8)
        canvas.box("m2", island - 0.8, top_y - 0.8, island + 0.8, top_y + 0.8)
        canvas.cuts("via2", island - 0.6, top_y - 0.6, island + 0.6, top_y + 0.6, 0.2, 0.2)
        left_wires.append((top, top_y, island - 0.8))
        canvas.cuts("via2", strap_end - 2.6, bottom_y - 0.2, strap_end - 1.6, bottom_y + 0.2, 0.2, 0.2)
        left_wires.append((bottom, bottom_y, strap_end - 2.8))

    # resistors and the right capacitors
    y = draw_resistors(canvas, right_x0, 0.0, right_wires) + 3.0
    for name in RIGHT_CAPACITORS:
        top_y, bottom_y, strap_end, plate = draw_capacitor(canvas, name, right_x0 - 4.0, y, "left")
        top, bottom = NETS[name]
        right_wires.append((top, top_y, strap_end + 1.0))
        canvas.cuts("via3", strap_end + 0.4, bottom_y - 0.2, strap_end + 1.4, bottom_y + 0.2, 0.2, 0.2)
        canvas.box("m4", strap_end + 0.2, bottom_y - 0.4, strap_end + 2.5, bottom_y + 0.4)
        right_wires.append((bottom, bottom_y, strap_end + 2.5))
        y = plate[3] + 3.0 + 1.0

    # wires into the spine
    reach = {net: [] for net in SPINE}
    for net, wire_y, x_from in left_wires:
        centre, width = spine_x[net]
        half = TRACK_WIDTH / 2 if net not in SUPPLIES else 0.4
        canvas.box("m2", x_from, wire_y - half, centre + width / 2, wire_y + half)
        canvas.cuts("via2", centre - width / 2 + 0.065, wire_y - half + 0.085, centre + width / 2 - 0.065,
                    wire_y + half - 0.085, 0.2, 0.2)
        reach[net].append(wire_y)
    for net, wire_y, x_from in right_wires:
        centre, width = spine_x[net]
        canvas.box("m4", centre - width / 2, wire_y - 0.2, x_from, wire_y + 0.2)
        canvas.cuts("via3", centre - width / 2 + 0.06, wire_y - 0.1, centre + width / 2 - 0.06, wire_y + 0.1, 0.2, 0.2)
        reach[net].append(wire_y)
    for net in SPINE:
        centre, width = spine_x[net]
        if not reach[net]:
            raise SystemExit(f"net {net} has nothing on the spine")
        low, high = min(reach[net]) - 0.5, max(reach[net]) + 0.5
        canvas.box("m3", centre - width / 2, low, centre + width / 2, high)
        if net in PORTS:
            canvas.label(net, centre, (low + high) / 2)

    canvas.box("boundary", *_edges(canvas.bbox()))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))
    area = canvas.bbox().width() * canvas.bbox().height()
    print(f"lna_core: {canvas.bbox().width():.1f} x {canvas.bbox().height():.1f} um, {area:.0f} um2")


def _edges(box):
    return box.left, box.bottom, box.right, box.top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
