import klayout.db as db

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
RESISTOR_PITCH = 2.0
CAP_GAP = 1.2  # capm to capm inside one capacitor
REACH = 3.0  # tab and strap past a plate's right edge
WIDE_METAL = 3.0  # met2 this wide takes the wider spacing


class Design:
    """Size and connection tables of one cell, as its script states them."""

    def __init__(self, transistors, nets, spine, supplies, resistors=None, capacitors=None, dummy_fingers=2):
        self.transistors = transistors
        self.nets = nets
        self.spine = spine
        self.supplies = supplies
        self.resistors = resistors or {}
        self.capacitors = capacitors or {}
        self.dummy_fingers = dummy_fingers
        unknown = sorted({net for pins in nets.values() for net in pins} - set(spine))
        if unknown:
            raise SystemExit(f"nets missing from the spine: {' '.join(unknown)}")
        devices = set(transistors) | set(self.resistors) | set(self.capacitors)
        missing = sorted(devices - set(nets))
        if missing:
            raise SystemExit(f"devices without connections: {' '.join(missing)}")


def check_placement(design, blocks):
    """Every transistor of the table sits in some row, and every row holds known devices only."""
    placed = {name for block in blocks for row in block["rows"] for name in row if name != "D"}
    unknown = sorted(placed - set(design.transistors))
    unplaced = sorted(set(design.transistors) - placed)
    if unknown or unplaced:
        raise SystemExit(f"rows name unknown devices: {' '.join(unknown) or 'none'}; "
                         f"devices in no row: {' '.join(unplaced) or 'none'}")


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
    if dummy:
        # Past a short pitch the columns no longer reach the bar, so it spans them all.
        canvas.box("m1", x0 - 0.13, bar + 0.28, right + 0.16, bar + 0.60)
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
    elif middle - 0.07 > WIDE_METAL:
        # Rails wider than 3 um need 0.28 um to other met2, the gate stubs above included.
        rails = {"source": (middle + 0.14, width - 0.02), "drain": (0, middle - 0.14)}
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
def segment_size(design, name, row):
    if name == "D":
        neighbour = next(entry for entry in row if entry != "D")
        size = dict(design.transistors[neighbour], fingers=design.dummy_fingers)
    else:
        size = dict(design.transistors[name])
    # A single long finger needs a pitch of its length plus a contact column.
    single = max(SWITCH_PITCH, size["length"] + 0.30)
    size["pitch"] = single if size["fingers"] == 1 else size["length"] + 0.30
    return size


def draw_block(canvas, design, block, x0, y0, wires):
    """Rows of segments inside a tap ring; appends (net, y, x_from) met1 tracks to wires."""
    def ordered(nets):
        return sorted(set(nets), key=design.spine.index)

    doped = "psdm" if block["well"] else "nsdm"
    ring_dope = "nsdm" if block["well"] else "psdm"
    inner_x0 = x0 + 1.6
    y = y0 + 1.6
    right_edge = inner_x0
    tracks = []
    straps = []  # tap strips across the ring between rows, for the latch-up distance
    for row in block["rows"]:
        sizes = [segment_size(design, name, row) for name in row]
        width = sizes[0]["width"]
        if any(size["width"] != width for size in sizes):
            raise SystemExit(f"{block['name']}: every segment in a row needs the same finger width, not {row}")
        if any(size["width"] < 0.8 and size["fingers"] > 1 for size in sizes):
            raise SystemExit(f"{block['name']}: fingers under 0.8 um leave no room for two met2 rails")
        # Drain tracks have the channel below the row to themselves. Above it the gate tracks
        # come first and the supplies last, so the next row's drains face a supply.
        lower = ordered([design.nets[name][0] for name in row if name != "D"])
        gates = ordered([design.nets[name][1] for name in row if name != "D"])
        supplies = ordered([block["ring"]] + [design.nets[name][2] for name in row if name != "D"])
        upper = gates + [net for net in supplies if net not in gates]
        lower_y = {net: y + DRAIN_CLEARANCE + index * DRAIN_PITCH for index, net in enumerate(lower)}
        diff_y = max(lower_y.values()) + 0.85
        upper_y = {net: diff_y + width + 1.35 + index * TRACK_PITCH for index, net in enumerate(upper)}

        x = inner_x0 + 0.6
        up, down = [], []
        for name, size in zip(row, sizes):
            nets = (block["ring"],) * 3 if name == "D" else design.nets[name]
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
def draw_high_po(canvas, x0, y, length, width=0.35):
    """A straight bar from x0 along x, centred on y; returns the x of its two vias."""
    end = 2.08
    half = width / 2
    x1 = x0 + length + 2 * end
    canvas.box("poly", x0, y - half, x1, y + half)
    canvas.box("polyres", x0 + end, y - half, x1 - end, y + half)
    canvas.box("npc", x0 - 0.095, y - half - 0.095, x1 + 0.095, y + half + 0.095)
    canvas.box("psdm", x0 - 0.11, y - half - 0.11, x1 + 0.11, y + half + 0.11)
    for start, sign in ((x0, 1), (x1, -1)):
        canvas.box("licon", start + sign * 0.08, y - 0.095, start + sign * 2.08, y + 0.095)
        canvas.box("li", start, y - half, start + sign * 2.16, y + half)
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


def draw_resistors(canvas, design, x_right, y0, wires):
    """Bars along x ending at x_right, stacked up from y0; appends (net, y, x_from) met1 wires for both ends."""
    # The bars are flush right, so that the wires of their two ends run side by side for a
    # few um only. A gate bias resistor's end wires are otherwise a gate to drain capacitance.
    resistors = design.resistors
    y = y0 + 1.0
    generic = [name for name in resistors if resistors[name].get("model") == "generic_po"]
    high_po = [name for name in resistors if name not in generic]
    bars = []
    for name in generic + high_po:
        size = resistors[name]
        width = size.get("width", 0.35)
        if name in generic:
            left, right = draw_generic_po(canvas, x_right - size["length"] - 4.3, y, size["length"], width)
        else:
            y += (width - 0.35) / 2
            left, right = draw_high_po(canvas, x_right - size["length"] - 4.16, y, size["length"], width)
            bars.append((x_right - size["length"] - 4.16, y - width / 2, y + width / 2))
        far, near = design.nets[name]

        # far end jogs up half a pitch in met2 and comes back over the bar in met1
        canvas.square("via1", left, y, 0.15)
        canvas.box("m2", left - 0.2, y - 0.2, left + 0.2, y + 1.2)
        canvas.square("via1", left, y + 1.0, 0.15)
        wires.append((far, y + 1.0, left - 0.25))
        wires.append((near, y, right))
        y += RESISTOR_PITCH if name != (generic or [None])[-1] else RESISTOR_PITCH + 1.0
        if name in high_po:
            y += (width - 0.35) / 2
    if bars:
        left = min(bar[0] for bar in bars)
        canvas.box("rpm", left - 0.2, min(bar[1] for bar in bars) - 0.46, x_right + 0.2,
                   max(bar[2] for bar in bars) + 0.46)
    return y


# CAPACITORS
def capacitor_size(size):
    rows = (size["units"] + size["columns"] - 1) // size["columns"]
    width = size["columns"] * size["side"] + (size["columns"] - 1) * CAP_GAP + 1.2
    height = rows * size["side"] + (rows - 1) * CAP_GAP + 1.2
    return width, height


def draw_capacitor(canvas, size, x0, y0, strap_offset, tab_above):
    """Units on one met3 plate from (x0, y0); returns the plate, the strap y and the tab point."""
    side, columns = size["side"], size["columns"]
    width, height = capacitor_size(size)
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


# SPINE
def draw_spine(canvas, design, x, met1_wires, met4_wires, met5_wires, widths, clearances, space, ports):
    """One met3 column per net from x rightwards, joined to every wire of its net; labels the ports."""
    spine = design.spine
    spine_x = {}
    for net, following in zip(spine, spine[1:] + [None]):
        width = widths.get(net, 0.6)
        spine_x[net] = (x + width / 2, width)
        x += width + max(clearances.get(net, space), clearances.get(following, space))

    reach = {net: [] for net in spine}
    for net, wire_y, x_from in met1_wires:
        centre, width = spine_x[net]
        half = 0.35 if net in design.supplies else 0.15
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
    for net in spine:
        centre, width = spine_x[net]
        if not reach[net]:
            raise SystemExit(f"net {net} has nothing on the spine")
        low, high = min(reach[net]) - 0.8, max(reach[net]) + 0.8
        canvas.box("m3", centre - width / 2, low, centre + width / 2, high)
        if net in ports:
            canvas.label(net, centre, (low + high) / 2)
    return spine_x
