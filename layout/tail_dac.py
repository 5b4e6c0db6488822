# Tail current DAC layout

import math
import os

import klayout.db as db

# device sizes
SOURCE_FINGER_W = 1.56
SOURCE_L = 0.3
SWITCH_L = 0.13
UNIT_SWITCH_W = 4.0
# Switches are drawn apart from the array with long fingers, because Magic extracts every finger
# as a device of its own and each one is simulated.
SWITCH_FINGER_MAX = 16.0
UNITS_PER_LSB = {"sw": 2, "cpl": 1}
BITS = 5
TAILS = {("i", "sw"): "ti_sw", ("i", "cpl"): "ti_cpl", ("q", "sw"): "tq_sw", ("q", "cpl"): "tq_cpl"}

# Straps and trunks are sized for about 1 mA per um of width at full scale in the fast corner,
# where a switching tail carries 4.5 mA.
FULL_SCALE_MA = {"sw": 4.5, "cpl": 2.25}
MA_PER_UM = 1.0

# Each slot of the lower left quadrant holds one finger of a pair. Its mirror across the vertical
# centre line holds the other core's pair, and its point image about the array centre the same
# pair again, so the centroid of every pair lies on the centre of the array. The row next to the
# centre takes the small bits.
QUADRANT_ROWS = [
    {("sw", 4): 10, ("cpl", 4): 8, ("sw", 3): 5, ("cpl", 3): 4, ("sw", 2): 4},
    {("sw", 4): 10, ("cpl", 4): 8, ("sw", 3): 5, ("cpl", 3): 4, ("sw", 2): 4},
    {("sw", 4): 12, ("sw", 3): 6, ("cpl", 2): 4, ("sw", 1): 4, ("cpl", 1): 2, ("sw", 0): 2, ("cpl", 0): 1},
]
ROWS = 2 * len(QUADRANT_ROWS)
FINGERS = 62

# array pitch and routing
CELL_PITCH = 1.90
TRACK_SPACE = 0.26
CORE_SPACE = 0.8
CHANNEL_BOTTOM = 2.35
CHANNEL_MARGIN = 2.2
TRUNK_SPACE = 0.35
BANK_GAP = 1.2
BIT_WIDTH = 0.4
BIT_PITCH = 1.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METAL_ABOVE = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5"), "tv1": ("m5", "tm1")}
CUT = 0.19
# size, space in arrays and metal margin of each cut
CUTS = {via: (CUT, 0.29, 0.05) for via in ("v1", "v2", "v3", "v4")} | {"tv1": (0.42, 0.42, 0.42)}

output_path = output  # noqa: F821, set by klayout -rd output=...
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tail_dac")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(via, x1, y1, x2, y2):
    """Fill a box with via cuts, keeping the endcap margin on every side."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    size, space, margin = CUTS[via]
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(via, x, y, x + size, y + size)


def stack(x, y, lowest, highest):
    """A via stack centred on (x, y), with pads on the metals between."""
    names = ["v1", "v2", "v3", "v4"][lowest - 1:highest - 1]
    for number, via in enumerate(names):
        rect(via, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        if number:
            rect(METAL_ABOVE[via][0], x - 0.15, y - 0.26, x + 0.15, y + 0.26)


def width_for(milliamps):
    return max(0.3, math.ceil(milliamps / MA_PER_UM * 10 - 1e-6) / 10)


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def um(value):
    return f"{value:.6g}u"


def pair_name(core, kind, bit):
    return f"{core}_{kind}{bit}"


def other(core):
    return "q" if core == "i" else "i"


# pairs and their currents
pairs = [(core, kind, bit) for core in "iq" for kind in ("sw", "cpl") for bit in range(BITS)]
units = {pair: UNITS_PER_LSB[pair[1]] * 2 ** pair[2] for pair in pairs}
unit_ma = FULL_SCALE_MA["sw"] / (UNITS_PER_LSB["sw"] * (2 ** BITS - 1))
pair_ma = {pair: units[pair] * unit_ma for pair in pairs}
order = sorted({(kind, bit) for _, kind, bit in pairs}, key=lambda key: (-UNITS_PER_LSB[key[0]] * 2 ** key[1], key[0] != "sw"))

# spread each row of the quadrant
print("tail_dac: planning the common-centroid array")
grid = [[None] * FINGERS for _ in range(ROWS)]
half = FINGERS // 2
for row, counts in enumerate(QUADRANT_ROWS):
    if sum(counts.values()) != half:
        raise ValueError(f"quadrant row {row} holds {sum(counts.values())} slots, not {half}")
    placed = dict.fromkeys(counts, 0)
    for slot in range(half):
        kind_bit = max(counts, key=lambda key: (counts[key] * (slot + 1) / half - placed[key], counts[key]))
        core = "i" if (slot + row) % 2 == 0 else "q"
        placed[kind_bit] += 1
        kind, bit = kind_bit
        grid[row][slot] = (core, kind, bit)
        grid[row][FINGERS - 1 - slot] = (other(core), kind, bit)
        grid[ROWS - 1 - row][FINGERS - 1 - slot] = (core, kind, bit)
        grid[ROWS - 1 - row][slot] = (other(core), kind, bit)

for row in range(ROWS):
    print("  row", row, " ".join(f"{core}{kind[0]}{bit}" for core, kind, bit in grid[row]))

# kit cells
print("tail_dac: generating PCells")
source_cell = pcell("nmos", w=um(2 * SOURCE_FINGER_W), l=um(SOURCE_L), ng=2)
dummy_cell = pcell("nmos", w=um(SOURCE_FINGER_W), l=um(SOURCE_L), ng=1)
switch_cells = {}
for kind in ("sw", "cpl"):
    for bit in range(BITS):
        width = UNIT_SWITCH_W * UNITS_PER_LSB[kind] * 2 ** bit
        fingers = math.ceil(width / SWITCH_FINGER_MAX - 1e-9)
        switch_cells[kind, bit] = (pcell("nmos", w=um(width), l=um(SWITCH_L), ng=fingers), fingers, width / fingers)

# pair-cell geometry from the PCell
source_columns = [0.15 + i * (SOURCE_L + 0.38) for i in range(3)]
source_gates = [0.34 + i * (SOURCE_L + 0.38) for i in range(2)]
source_width = 2 * (SOURCE_L + 0.38) + 0.3
cells_per_row = FINGERS // 2 + 2
array_width = (cells_per_row - 1) * CELL_PITCH + source_width
centre_x = array_width / 2


def mirror(x):
    return 2 * centre_x - x


def mid_x(finger):
    cell = finger // 2 + 1
    return cell * CELL_PITCH + source_columns[0 if finger % 2 == 0 else 2]


def gate_x(finger):
    cell = finger // 2 + 1
    return cell * CELL_PITCH + source_gates[finger % 2] + SOURCE_L / 2


# check the finger count and centroid of every pair
for pair in pairs:
    places = [(gate_x(finger), row) for row in range(ROWS) for finger in range(FINGERS) if grid[row][finger] == pair]
    if len(places) != 2 * units[pair]:
        raise ValueError(f"{pair_name(*pair)} has {len(places)} fingers, not {2 * units[pair]}")
    centre = [sum(axis) / len(places) for axis in zip(*places)]
    if abs(centre[0] - centre_x) > 1e-6 or abs(centre[1] - (ROWS - 1) / 2) > 1e-9:
        raise ValueError(f"{pair_name(*pair)} is centred at {centre}")
print(f"tail_dac: every pair is centred at x = {centre_x:.3f} um, between rows {ROWS // 2 - 1} and {ROWS // 2}")


# Each channel holds the tracks of one core below those of the other, with the I tracks lower in the
# lower half of the array and the Q tracks lower in the upper half, so that both cores see the same wiring.
def row_pairs(row):
    counts = QUADRANT_ROWS[min(row, ROWS - 1 - row)]
    return [(core, kind, bit) for core in ("iq" if row < ROWS // 2 else "qi") for kind, bit in order if (kind, bit) in counts]


def track_width(pair, row):
    fingers = sum(1 for finger in range(FINGERS) if grid[row][finger] == pair)
    return max(0.3, math.ceil(fingers * unit_ma / 2 / MA_PER_UM * 10 - 1e-6) / 10)


channel = max(sum(track_width(pair, row) + TRACK_SPACE for pair in row_pairs(row)) for row in range(ROWS)) + CORE_SPACE
row_pitch = round((CHANNEL_BOTTOM + channel + CHANNEL_MARGIN) / 0.05) * 0.05

# trunks beside the array, I on the left and Q mirrored on the right
nbias_trunk = (-1.35, -0.85)
trunk = {}
edge = nbias_trunk[0] - 0.9
for kind, bit in order:
    width = width_for(pair_ma["i", kind, bit])
    trunk["i", kind, bit] = (edge - width, edge)
    trunk["q", kind, bit] = (mirror(edge), mirror(edge - width))
    edge -= width + TRUNK_SPACE
outer_trunk = edge + TRUNK_SPACE

# vertical plan, bottom up
bit_bottom = 0.0
bit_lines = {bit: (bit_bottom + bit * BIT_PITCH, bit_bottom + bit * BIT_PITCH + BIT_WIDTH) for bit in range(BITS)}
tail_straps = {"sw": (bit_lines[BITS - 1][1] + 0.6, bit_lines[BITS - 1][1] + 3.4)}
tail_straps["cpl"] = (tail_straps["sw"][1] + 1.0, tail_straps["sw"][1] + 2.8)
bank_y = tail_straps["cpl"][1] + 1.6
bank_top = bank_y + SWITCH_FINGER_MAX
bus = {}
level = bank_top + 1.2
for kind, bit in reversed(order):
    width = width_for(pair_ma["i", kind, bit])
    for core in "iq":
        bus[core, kind, bit] = (level, level + width)
    level += width + TRUNK_SPACE
array_y = level + 1.2
row_y = [array_y + row * row_pitch for row in range(ROWS)]
nbias_bar = (row_y[-1] + row_pitch - 0.9, row_y[-1] + row_pitch - 0.4)
ring_left = outer_trunk - 1.6
ring_right = mirror(ring_left)
ring_bottom = bit_bottom - 1.4
ring_top = nbias_bar[1] + 1.2

# source array
print(f"tail_dac: placing {ROWS} rows of {cells_per_row - 2} pair cells between dummies")
dummy_offset = source_gates[1] - source_gates[0]
tracks = {}
for row in range(ROWS):
    y = row_y[row]
    for cell in range(1, cells_per_row - 1):
        x = cell * CELL_PITCH
        place(source_cell, x, y)

        # tie the source to the vss strap on Metal4
        rect("m1", x + source_columns[1] - 0.105, y + 0.635, x + source_columns[1] + 0.105, y + 0.925)
        stack(x + source_columns[1], y + 0.78, 1, 4)

    # End each row in a dummy finger at the pitch of the array. Its gate, source and drain are
    # shorted to vss, so that LVS drops it.
    for x, outer in ((dummy_offset, source_columns[0]), ((cells_per_row - 1) * CELL_PITCH, source_columns[1])):
        place(dummy_cell, x, y)
        gate = x + source_gates[0]
        rect("poly", gate, y + 1.70, gate + SOURCE_L, y + 2.12)
        rect("cont", gate + SOURCE_L / 2 - 0.08, y + 1.88, gate + SOURCE_L / 2 + 0.08, y + 2.04)
        for column in source_columns[:2]:
            rect("m1", x + column - 0.08, y + 1.5, x + column + 0.08, y + 1.9)
        rect("m1", x + source_columns[0] - 0.08, y + 1.83, x + source_columns[1] + 0.08, y + 2.09)
        rect("m1", x + outer - 0.105, y + 0.635, x + outer + 0.105, y + 0.925)
        stack(x + outer, y + 0.78, 1, 4)

    # join the gates to nbias
    first, last = CELL_PITCH + source_gates[0], (cells_per_row - 2) * CELL_PITCH + source_gates[1] + SOURCE_L
    rect("poly", first, y - 0.62, last, y - 0.32)
    for cell in range(1, cells_per_row - 1):
        for gate in source_gates:
            centre = cell * CELL_PITCH + gate + SOURCE_L / 2
            rect("poly", centre - SOURCE_L / 2, y - 0.40, centre + SOURCE_L / 2, y - 0.10)
            rect("cont", centre - 0.08, y - 0.55, centre + 0.08, y - 0.39)
    rect("m1", nbias_trunk[0], y - 0.60, mirror(nbias_trunk[0]), y - 0.34)
    for x in (sum(nbias_trunk) / 2, mirror(sum(nbias_trunk) / 2)):
        rect("v1", x - CUT / 2, y - 0.47 - CUT / 2, x + CUT / 2, y - 0.47 + CUT / 2)
    rect("m4", nbias_trunk[0] - 0.3, y - 0.85, mirror(nbias_trunk[0] - 0.3), y + 1.95)

    # lay the channel tracks
    level = y + CHANNEL_BOTTOM
    for number, pair in enumerate(row_pairs(row)):
        if number and pair[0] != row_pairs(row)[number - 1][0]:
            level += CORE_SPACE
        width = track_width(pair, row)
        tracks[pair, row] = (level, level + width)
        level += width + TRACK_SPACE

    # drop a stub from each drain to its track
    for finger in range(FINGERS):
        pair = grid[row][finger]
        x = mid_x(finger)
        low, high = tracks[pair, row]
        rect("m1", x - 0.105, y + 0.635, x + 0.105, y + 0.925)
        rect("v1", x - CUT / 2, y + 0.78 - CUT / 2, x + CUT / 2, y + 0.78 + CUT / 2)
        rect("m2", x - 0.1, y + 0.635, x + 0.1, high)
        rect("v2", x - CUT / 2, (low + high - CUT) / 2, x + CUT / 2, (low + high + CUT) / 2)

    # run each track to its trunk
    for pair in row_pairs(row):
        low, high = tracks[pair, row]
        drains = [mid_x(finger) for finger in range(FINGERS) if grid[row][finger] == pair]
        left, right = trunk[pair]
        if pair[0] == "i":
            rect("m3", left, low, max(drains) + 0.2, high)
        else:
            rect("m3", min(drains) - 0.2, low, right, high)
        cuts("v2", left, low, right, high)

# nbias trunks and their top bar
for left, right in (nbias_trunk, (mirror(nbias_trunk[1]), mirror(nbias_trunk[0]))):
    rect("m2", left, row_y[0] - 0.60, right, nbias_bar[1])
rect("m2", nbias_trunk[0], nbias_bar[0], mirror(nbias_trunk[0]), nbias_bar[1])
label("m2", "nbias", centre_x, sum(nbias_bar) / 2)

# mid trunks
for pair in pairs:
    left, right = trunk[pair]
    top_track = max(tracks[(core, *pair[1:]), row][1] for core in "iq" for row in range(ROWS) if (pair, row) in tracks)
    rect("m2", left, bus[pair][0], right, top_track)

# switch banks
print("tail_dac: placing the switch banks")
x = 0.6
for kind, bit in order:
    cell, fingers, finger_width = switch_cells[kind, bit]
    cell_width = 0.3 + fingers * (SWITCH_L + 0.38)
    columns = [0.15 + i * (SWITCH_L + 0.38) for i in range(fingers + 1)]
    gates = [0.34 + i * (SWITCH_L + 0.38) + SWITCH_L / 2 for i in range(fingers)]
    for core in "iq":

        def at(offset):
            return mirror(x + offset) if core == "q" else x + offset

        place(cell, min(at(0), at(cell_width)), bank_y)
        pair = (core, kind, bit)
        strap_low, strap_high = tail_straps[kind]

        # strap every column on Metal2, and the drains on Metal3 down to their tail
        for number, column in enumerate(columns):
            cx = at(column)
            top_edge = bank_y + finger_width
            rect("m1", cx - 0.105, bank_y, cx + 0.105, top_edge)
            cuts("v1", cx - 0.105, bank_y, cx + 0.105, top_edge)
            if number % 2 == 0:
                rect("m2", cx - 0.13, bank_y, cx + 0.13, top_edge + 0.25)
                low, high = bus[pair]
                rect("m2", cx - 0.3, top_edge + 0.25, cx + 0.3, high)
                cuts("v2", cx - 0.3, low, cx + 0.3, high)
            else:
                rect("m2", cx - 0.13, bank_y - 1.0, cx + 0.13, top_edge)
                rect("m3", cx - 0.13, strap_low, cx + 0.13, top_edge)
                cuts("v2", cx - 0.13, bank_y - 1.0, cx + 0.13, top_edge)
                cuts("v3", cx - 0.13, strap_low, cx + 0.13, strap_high)

        # join the gates and drop to the bit line
        rect("poly", at(gates[0] - 0.15), bank_y - 0.62, at(gates[-1] + 0.15), bank_y - 0.32)
        for gate in gates:
            rect("poly", at(gate - SWITCH_L / 2), bank_y - 0.40, at(gate + SWITCH_L / 2), bank_y - 0.10)
            rect("cont", at(gate) - 0.08, bank_y - 0.55, at(gate) + 0.08, bank_y - 0.39)
        drop = at(cell_width + 0.35)
        rect("m1", at(gates[0] - 0.13), bank_y - 0.60, at(cell_width + 0.5), bank_y - 0.34)
        rect("v1", drop - CUT / 2, bank_y - 0.47 - CUT / 2, drop + CUT / 2, bank_y - 0.47 + CUT / 2)
        rect("m2", drop - 0.1, bit_lines[bit][0], drop + 0.1, bank_y - 0.325)
        rect("v2", drop - CUT / 2, sum(bit_lines[bit]) / 2 - CUT / 2, drop + CUT / 2, sum(bit_lines[bit]) / 2 + CUT / 2)

        # run the bus track to its trunk
        low, high = bus[pair]
        left, right = trunk[pair]
        drains = [at(column) for column in columns[::2]]
        if core == "i":
            rect("m3", left, low, max(drains) + 0.3, high)
        else:
            rect("m3", min(drains) - 0.3, low, right, high)
        cuts("v2", left, low, right, high)
    x += cell_width + BANK_GAP
if x > centre_x - 2:
    raise ValueError("the switch banks overlap at the centre line")
bank_right = x - BANK_GAP + 0.5

# tail straps on Metal4 and Metal5
for core in "iq":
    for kind in ("sw", "cpl"):
        low, high = tail_straps[kind]
        left, right = ring_left, bank_right
        if core == "q":
            left, right = mirror(right), mirror(left)
        for metal in ("m4", "m5"):
            rect(metal, left, low, right, high)
        cuts("v4", left, low, right, high)
        label("m5", TAILS[core, kind], left + 1.0 if core == "i" else right - 1.0, (low + high) / 2)

# bit lines
for bit, (low, high) in bit_lines.items():
    rect("m3", ring_left, low, ring_right, high)
    label("m3", f"b{bit}", ring_left + 0.5, (low + high) / 2)

# vss stripes on Metal5 and the rail on Metal5 and TopMetal1
print("tail_dac: drawing vss, ties and ports")
rail = (ring_top - 0.8, ring_top + 3.2)
for metal in ("m5", "tm1"):
    rect(metal, ring_left, rail[0], ring_right, rail[1])
cuts("tv1", ring_left, rail[0], ring_right, rail[1])
label("tm1", "vss", centre_x, sum(rail) / 2)
for cell in range(0, cells_per_row, 8):
    cx = cell * CELL_PITCH + source_columns[1]
    rect("m5", cx - 1.5, row_y[0] - 0.85, cx + 1.5, rail[1])
    for row in range(ROWS):
        cuts("v4", cx - 1.5, row_y[row] - 0.85, cx + 1.5, row_y[row] + 1.95)

# substrate ring
tap = 0.6
horizontal = pcell("ptap1", w=um(ring_right - ring_left), l=um(tap))
vertical = pcell("ptap1", w=um(tap), l=um(ring_top - ring_bottom - 2 * tap - 0.8))
place(horizontal, ring_left, ring_bottom)
place(horizontal, ring_left, ring_top - tap)
place(vertical, ring_left, ring_bottom + tap + 0.4)
place(vertical, ring_right - tap, ring_bottom + tap + 0.4)
for y1 in (ring_bottom, ring_top - tap):
    rect("m1", ring_left, y1, ring_right, y1 + tap)
for x1 in (ring_left, ring_right - tap):
    rect("m1", x1, ring_bottom, x1 + tap, ring_top)

# tie the substrate under every row and below the banks, within the latch-up distance
inner = pcell("ptap1", w=um(ring_right - ring_left - 2 * tap - 0.8), l=um(0.5))
for y1 in [y - 1.55 for y in row_y] + [bank_y - 1.45]:
    place(inner, ring_left + tap + 0.4, y1)
    rect("m1", ring_left, y1 + 0.12, ring_right, y1 + 0.38)
steps = int((centre_x - ring_left - 1) // 4)
for step in range(-steps, steps + 1):
    stack(centre_x + 4 * step, ring_top - tap / 2, 1, 5)

# write the cell
os.makedirs(os.path.dirname(os.path.abspath(output_path)), exist_ok=True)
layout.write(output_path)
box = top.dbbox()
print(f"tail_dac: wrote {output_path}, {box.width():.2f} x {box.height():.2f} um")
