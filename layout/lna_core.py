import sys
from pathlib import Path

import klayout.db as db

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
    "rxdc": dict(length=2),
    "rf1": dict(length=13.5, width=1.0),
    "rf2": dict(length=12, width=0.5),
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

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "m3label": (70, 5), "boundary": (235, 4),
}

# RULES AND PITCHES (um)
GRID = 0.005
TRACK_PITCH = 1.0  # met1 channel tracks
DRAIN_PITCH = 2.0
DRAIN_CLEARANCE = 1.5  # from the supply track of the row below
SEGMENT_GAP = 0.8  # diffusion to diffusion
SWITCH_PITCH = 1.4  # a single finger needs room for its gate and drain stubs
SPINE_WIDTH = {"VSS": 1.5, "VDD2": 1.2}
SPINE_SPACE = 0.6
SPINE_CLEARANCE = {"Y": 2.0, "W": 2.0}  # met3 gap on both sides of the drain columns
RESISTOR_PITCH = 2.0
CAP_GAP = 1.2  # capm to capm inside one capacitor
REACH = 3.0  # tab and strap past a plate's right edge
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

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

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


# TRANSISTOR SEGMENT
def column_contacts(canvas, x, y0, width, m1_low, m1_high):
    count = int((width - 0.12 + 0.17) / 0.34 + 1e-9)
    first = y0 + (width - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        canvas.square("licon", x, first + index * 0.34 + 0.085, 0.17)
    canvas.box("li", x - 0.085, first - 0.08, x + 0.085, first + count * 0.34 - 0.17 + 0.08)
    low, high = y0 + max(m1_low, 0.06) + 0.06, y0 + min(m1_high, width - 0.06) - 0.06
    count = int((high - low - 0.17) / 0.36 + 1e-9) + 1
    first = (low + high - (count - 1) * 0.36) / 2
    for index in range(count):
        canvas.square("mcon", x, first + index * 0.36, 0.17)
    canvas.box("m1", x - 0.13, y0 + m1_low, x + 0.16, y0 + m1_high)  # via1 needs 0.085 on one side


def rail_vias(canvas, x, low, high):
    count = max(1, int((high - low - 0.32) / 0.32 + 1e-9) + 1)
    first = (low + high - (count - 1) * 0.32) / 2
    for index in range(count):
        canvas.square("via1", x, first + index * 0.32, 0.15)


def draw_segment(canvas, x0, y0, fingers, width, length, pitch, nets, dummy):
    """Fingers on one diffusion from (x0, y0); returns the met2 stubs up and down as (x, y, net)."""
    drain, gate, source = nets
    right = x0 + fingers * pitch
    canvas.box("diff", x0 - 0.145, y0, right + 0.145, y0 + width)

    # gates and their bar
    bar = y0 + width
    for index in range(fingers):
        centre = x0 + (index + 0.5) * pitch
        canvas.box("poly", centre - length / 2, y0 - 0.13, centre + length / 2, bar + 0.25)
    first, last = x0 + 0.5 * pitch, x0 + (fingers - 0.5) * pitch
    canvas.box("poly", first - 0.165, bar + 0.25, last + 0.165, bar + 0.60)
    canvas.box("npc", first - 0.185, bar + 0.24, last + 0.185, bar + 0.61)
    canvas.box("li", first - 0.165, bar + 0.34, last + 0.165, bar + 0.51)
    canvas.box("m1", first - 0.165, bar + 0.28, last + 0.165, bar + 0.60)
    for index in range(fingers):
        centre = x0 + (index + 0.5) * pitch
        canvas.square("licon", centre, bar + 0.425, 0.17)
        canvas.square("mcon", centre, bar + 0.425, 0.17)

    # source and drain columns
    # A single finger is too narrow for two rails, so each column gets its own pad.
    middle = width / 2
    # The drain rail takes the half away from the gate bar, so the source rail lies between them.
    if fingers == 1:
        rails = {"source": (0, width), "drain": (0, width)}
    else:
        rails = {"source": (middle + 0.07, width), "drain": (0, middle - 0.07)}
    # The met1 of a column covers its own rail only, so no source and drain met1 run side by
    # side. The li column still carries the current of the other half.
    for index in range(fingers + 1):
        x = x0 + index * pitch
        low, high = rails["source" if index % 2 == 0 else "drain"]
        if dummy:
            column_contacts(canvas, x, y0, width, 0, width + 0.60)
        else:
            column_contacts(canvas, x, y0, width, low, high)
        rail_vias(canvas, x, y0 + low, y0 + high)
        if fingers == 1:
            canvas.box("m2", x - 0.2, y0, x + 0.2, y0 + width)
    if fingers > 1:
        for low, high in rails.values():
            canvas.box("m2", x0 - 0.2, y0 + low, right + 0.2, y0 + high)

    # drains leave downwards, gates and sources upwards
    up, down = [], []
    sources = [index for index in range(0, fingers + 1, 2) if index % 8 == 6 and not dummy] or [0]
    for index in sources:
        up.append((x0 + index * pitch, y0 + sum(rails["source"]) / 2, source))
    if dummy:
        return up, down
    for index in range(1, fingers + 1, 2):
        if (index - 1) % 8 == 0:
            down.append((x0 + index * pitch, y0 + sum(rails["drain"]) / 2, drain))
    gates = [index for index in range(fingers) if index % 8 == 4] or [fingers // 2]
    for index in gates:
        x = x0 + (index + 0.5) * pitch
        canvas.square("via1", x, bar + 0.425, 0.15)
        up.append((x, bar + 0.425, gate))
    return up, down


def stub(canvas, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    canvas.square("via1", x, y_to, 0.15)
    canvas.box("m2", x - 0.15, low - 0.16, x + 0.15, high + 0.16)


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


def track_half(net):
    return 0.35 if net in SUPPLIES else 0.15


def draw_block(canvas, block, x0, y0, wires):
    """Rows of segments inside a tap ring; appends (net, y, x_from) met1 tracks to wires."""
    doped = "psdm" if block["well"] else "nsdm"
    ring_dope = "nsdm" if block["well"] else "psdm"
    inner_x0 = x0 + 1.6
    y = y0 + 1.6
    right_edge = inner_x0
    tracks = []
    straps = []  # tap strips across the ring between rows, for the latch-up distance
    for row in block["rows"]:
        sizes = [segment_size(name, row) for name in row]
        width = sizes[0]["width"]
        if any(size["width"] != width for size in sizes):
            raise SystemExit(f"{block['name']}: every segment in a row needs the same finger width, not {row}")
        if width < 0.8 and any(size["fingers"] > 1 for size in sizes):
            raise SystemExit(f"{block['name']}: fingers under 0.8 um leave no room for two met2 rails")
        # Drain tracks have the channel below the row to themselves. Above it the gate tracks
        # come first and the supplies last, so the next row's drains face a supply.
        lower = ordered([NETS[name][0] for name in row if name != "D"])
        gates = ordered([NETS[name][1] for name in row if name != "D"])
        supplies = ordered([block["ring"]] + [NETS[name][2] for name in row if name != "D"])
        upper = gates + supplies
        lower_y = {net: y + DRAIN_CLEARANCE + index * DRAIN_PITCH for index, net in enumerate(lower)}
        diff_y = max(lower_y.values()) + 0.85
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
        canvas.box(doped, inner_x0 + 0.6 - 0.125, diff_y - 0.125, row_right + 0.125, diff_y + width + 0.125)
        for stub_x, stub_y, net in up:
            stub(canvas, stub_x, stub_y, upper_y[net])
        for stub_x, stub_y, net in down:
            stub(canvas, stub_x, stub_y, lower_y[net])

        # each track starts at its leftmost stub, to keep the drains light
        for channel, stubs in ((lower_y, down), (upper_y, up)):
            for net, track_y in channel.items():
                start = min((stub_x for stub_x, _, stub_net in stubs if stub_net == net), default=None)
                tracks.append((net, track_y, start - 0.4 if start is not None else None))
        right_edge = max(right_edge, row_right)
        y = max(upper_y.values()) + 0.75
        if row is not block["rows"][-1]:
            straps.append(y + 0.2)
            y += 0.74

    # tap ring
    # The right side has no met1, so that the tracks leave over its li. The ring's own
    # tracks start on the left side, which joins them to it.
    inner = (inner_x0, y0 + 1.6, right_edge + 0.6, y)
    outer = (inner[0] - 0.34, inner[1] - 0.34, inner[2] + 0.34, inner[3] + 0.34)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (outer[0], outer[1], outer[2], inner[1]),
             (outer[0], inner[3], outer[2], outer[3]), (inner[2], outer[1], outer[2], outer[3])]
    sides += [(inner[0], strap, inner[2], strap + 0.34) for strap in straps]
    for number, side in enumerate(sides):
        has_metal = number < 3
        canvas.box("tap", *side)
        canvas.box("li", *side)
        if has_metal:
            canvas.box("m1", *side)
        canvas.box(ring_dope, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        long_x = side[2] - side[0] > side[3] - side[1]
        start, end = (side[0] + 0.5, side[2] - 0.5) if long_x else (side[1] + 0.5, side[3] - 0.5)
        position, count = start, 0
        while position + 0.17 <= end:
            centre = position + 0.085
            point = (centre, (side[1] + side[3]) / 2) if long_x else ((side[0] + side[2]) / 2, centre)
            canvas.square("licon", *point, 0.17)
            if has_metal and count % 2 == 0:
                canvas.square("mcon", *point, 0.17)
            position += 0.34
            count += 1
    if block["well"]:
        canvas.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

    for net, track_y, start in tracks:
        wires.append((net, track_y, outer[0] if net == block["ring"] else start))
    return outer[3] + (0.18 if block["well"] else 0)


# RESISTORS
def draw_high_po(canvas, x0, y, length):
    """A straight 0.35 um bar from x0 along x, centred on y; returns the x of its two vias."""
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
            canvas.square("mcon", start + sign * (0.185 + index * 0.36), y, 0.17)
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
                canvas.square("mcon", start + sign * (0.175 + index * 0.36), y + offset, 0.17)
        canvas.box("m1", start + sign * 0.02, y - half + 0.05, start + sign * 2.13, y + half - 0.05)
    return x0 + 0.6, x1 - 0.6


def draw_resistors(canvas, x_right, y0, wires):
    """Bars along x ending at x_right, stacked up from y0; appends (net, y, x_from) met1 wires for both ends."""
    # The bars are flush right, so that the wires of their two ends run side by side for a
    # few um only. A gate bias resistor's end wires are otherwise a gate to drain capacitance.
    y = y0 + 1.0
    high_po = [name for name in RESISTORS if "width" not in RESISTORS[name]]
    generic = [name for name in RESISTORS if "width" in RESISTORS[name]]
    first_high = None
    for name in generic + high_po:
        size = RESISTORS[name]
        if "width" in size:
            left, right = draw_generic_po(canvas, x_right - size["length"] - 4.3, y, size["length"], size["width"])
        else:
            first_high = first_high or y
            left, right = draw_high_po(canvas, x_right - size["length"] - 4.16, y, size["length"])
        far, near = NETS[name]

        # far end jogs up half a pitch in met2 and comes back over the bar in met1
        canvas.square("via1", left, y, 0.15)
        canvas.box("m2", left - 0.2, y - 0.2, left + 0.2, y + 1.2)
        canvas.square("via1", left, y + 1.0, 0.15)
        wires.append((far, y + 1.0, left - 0.25))
        wires.append((near, y, right))
        y += RESISTOR_PITCH if name != generic[-1] else RESISTOR_PITCH + 1.0
    longest = max(RESISTORS[name]["length"] for name in high_po)
    canvas.box("rpm", x_right - longest - 4.16 - 0.2, first_high - 0.635, x_right + 0.2,
               first_high + (len(high_po) - 1) * RESISTOR_PITCH + 0.635)
    return y


# CAPACITORS
def capacitor_size(name):
    size = CAPACITORS[name]
    rows = (size["units"] + size["columns"] - 1) // size["columns"]
    width = size["columns"] * size["side"] + (size["columns"] - 1) * CAP_GAP + 1.2
    height = rows * size["side"] + (rows - 1) * CAP_GAP + 1.2
    return width, height


def draw_capacitor(canvas, name, x0, y0, strap_offset, tab_above):
    """Units on one met3 plate from (x0, y0); returns the plate, the strap y and the tab point."""
    size = CAPACITORS[name]
    side, columns = size["side"], size["columns"]
    width, height = capacitor_size(name)
    plate = (x0, y0, x0 + width, y0 + height)
    canvas.box("m3", *plate)
    for unit in range(size["units"]):
        row, column = divmod(unit, columns)
        ux, uy = x0 + 0.6 + column * (side + CAP_GAP), y0 + 0.6 + row * (side + CAP_GAP)
        canvas.box("capm", ux, uy, ux + side, uy + side)
        canvas.box("m4", ux + 0.2, uy + 0.2, ux + side - 0.2, uy + side - 0.2)
        canvas.cuts("via3", ux + 0.4, uy + 0.4, ux + side - 0.4, uy + side - 0.4, 0.2, 0.2)

    # top plates joined over the gaps, and strapped out past the right edge
    middle_x = x0 + 0.6 + side / 2
    canvas.box("m4", middle_x - 1, y0 + 0.8, middle_x + 1, y0 + height - 0.8)
    for row in range((size["units"] + columns - 1) // columns):
        middle_y = y0 + 0.6 + row * (side + CAP_GAP) + side / 2
        canvas.box("m4", x0 + 0.8, middle_y - 1, x0 + width - 0.8, middle_y + 1)
    strap_y = y0 + 0.6 + side / 2 + strap_offset
    canvas.box("m4", middle_x, strap_y - 1, plate[2] + REACH, strap_y + 1)

    # bottom plate tab at the right-hand corner
    if tab_above:
        canvas.box("m3", plate[2] - 1.0, plate[3] - 1.0, plate[2] + REACH, plate[3] + 2.3)
        tab = (plate[2] + 1.5, plate[3] + 1.5)
    else:
        canvas.box("m3", plate[2] - 1.0, plate[1] - 2.3, plate[2] + REACH, plate[1] + 1.0)
        tab = (plate[2] + 1.5, plate[1] - 1.5)
    return plate, strap_y, tab


def draw_capacitor_row(canvas, row, near_right, y0, met4_wires, met5_wires):
    far, near = row
    far_width, far_height = capacitor_size(far)
    near_width, near_height = capacitor_size(near)
    plate_y = y0 + 2.5

    # near: met4 to the spine, its tab below
    plate, strap_y, tab = draw_capacitor(canvas, near, near_right - near_width, plate_y, 0.0, False)
    top, bottom = NETS[near]
    met4_wires.append((top, strap_y, plate[2] + REACH - 0.5))
    canvas.cuts("via3", tab[0] - 0.5, tab[1] - 0.3, tab[0] + 0.5, tab[1] + 0.3, 0.2, 0.2)
    canvas.box("m4", tab[0] - 0.7, tab[1] - 0.5, tab[0] + 0.7, tab[1] + 0.5)
    met4_wires.append((bottom, tab[1], tab[0]))
    row_top = plate[3]

    # far: met5 over the near one, its tab above
    far_right = near_right - near_width - REACH - 2.0
    plate, strap_y, tab = draw_capacitor(canvas, far, far_right - far_width, plate_y, 4.0, True)
    top, bottom = NETS[far]
    via_x = plate[2] + REACH - 0.8
    canvas.square("via4", via_x, strap_y, 0.8)
    met5_wires.append((top, strap_y, via_x - 0.71))
    canvas.cuts("via3", tab[0] - 0.5, tab[1] - 0.3, tab[0] + 0.5, tab[1] + 0.3, 0.2, 0.2)
    canvas.square("m4", tab[0], tab[1], 1.2)
    canvas.square("via4", tab[0], tab[1], 0.8)
    met5_wires.append((bottom, tab[1], tab[0] - 0.71))
    return max(row_top, tab[1] + 0.8) + 2.0


# TOP LEVEL
def build(path):
    canvas = Canvas("lna_core")
    met1_wires, met4_wires, met5_wires = [], [], []  # (net, y, x from) into the spine

    # arrays and resistors
    y = 0.0
    for block in BLOCKS:
        y = draw_block(canvas, block, 0.0, y, met1_wires) + BLOCK_GAP
    y = draw_resistors(canvas, canvas.bbox().right - 1.0, y, met1_wires)
    near_right = canvas.bbox().right

    # capacitors above the resistors
    # The plates are kept clear of the arrays, because a met3 plate over the drain rails
    # loads Y and W and couples X into them.
    for row in MIM_ROWS:
        y = draw_capacitor_row(canvas, row, near_right, y, met4_wires, met5_wires)

    # spine
    spine_x = {}
    x = canvas.bbox().right + 1.5
    for net, following in zip(SPINE, SPINE[1:] + [None]):
        width = SPINE_WIDTH.get(net, 0.6)
        spine_x[net] = (x + width / 2, width)
        x += width + max(SPINE_CLEARANCE.get(net, SPINE_SPACE), SPINE_CLEARANCE.get(following, SPINE_SPACE))

    reach = {net: [] for net in SPINE}
    for net, wire_y, x_from in met1_wires:
        centre, width = spine_x[net]
        half = track_half(net)
        region = (centre - width / 2, wire_y - half, centre + width / 2, wire_y + half)
        canvas.box("m1", x_from, wire_y - half, region[2], wire_y + half)
        canvas.box("m2", *region)
        canvas.cuts("via1", region[0] + 0.085, region[1] + 0.085, region[2] - 0.085, region[3] - 0.085, 0.15, 0.17)
        canvas.cuts("via2", region[0] + 0.085, region[1] + 0.085, region[2] - 0.085, region[3] - 0.085, 0.2, 0.2)
        reach[net].append(wire_y)
    for net, wire_y, x_from in met4_wires:
        centre, width = spine_x[net]
        canvas.box("m4", x_from, wire_y - 0.2, centre + width / 2, wire_y + 0.2)
        canvas.cuts("via3", centre - width / 2 + 0.09, wire_y - 0.1, centre + width / 2 - 0.09, wire_y + 0.1, 0.2, 0.2)
        reach[net].append(wire_y)
    for net, wire_y, x_from in met5_wires:
        centre, width = spine_x[net]
        canvas.box("m5", x_from, wire_y - 0.8, centre + 0.71, wire_y + 0.8)
        canvas.square("via4", centre, wire_y, 0.8)
        canvas.square("m4", centre, wire_y, 1.2)
        canvas.cuts("via3", centre - width / 2 + 0.09, wire_y - 0.5, centre + width / 2 - 0.09, wire_y + 0.5, 0.2, 0.2)
        reach[net].append(wire_y)
    for net in SPINE:
        centre, width = spine_x[net]
        if not reach[net]:
            raise SystemExit(f"net {net} has nothing on the spine")
        low, high = min(reach[net]) - 0.8, max(reach[net]) + 0.8
        canvas.box("m3", centre - width / 2, low, centre + width / 2, high)
        if net in PORTS:
            canvas.label(net, centre, (low + high) / 2)

    box = canvas.bbox()
    canvas.box("boundary", box.left, box.bottom, box.right, box.top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))
    print(f"lna_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
