# Quadrature core layout

import math
import os
import sys

import klayout.db as db

# device sizes
BASE_CAP_UM = 7.0  # xksip to xksqn
DRIVE_CAP_UM = 8.2  # xkcip to xkcqn
BIAS_RESISTOR = ("0.5u", "3.6u")  # rhigh xrsip to xrcqn
DRIVE_RESISTOR = ("0.5u", "2u")  # xrkip to xrkqn

# tuning network, slices 1 to 4 and bits 0 to 3 from the core upward
SLICE_CAP_UM = (16.0, 14.5, 14.5, 18.0)  # xcc1ip to xcc4qn
SLICE_COPIES = (16, 13, 13, 26)  # m of xvs1ip to xvs4qn
SLICE_MOS = {"w": "4u", "l": "0.18u", "ng": "4"}
SLICE_RESISTOR = {"w": "0.5u", "l": "20u"}  # xrg1ip to xrg4qn
BANK_CAP_UM = ((3.5, 3.5), (3.5, 7.0), (7.0, 7.0), (7.0, 14.0))  # w and l of xbc0ip to xbc3qn
BANK_COPIES = (1, 2, 4, 8)  # m of xbs0i to xbs3q
BANK_SWITCH = {"w": "16u", "l": "0.13u", "ng": "8"}
PULL_DOWN = {"w": "0.5u", "l": "38u"}  # xbr0ip to xbr3qn
BAND_RESISTOR = ({"w": "0.5u", "l": "10u"}, {"w": "1u", "l": "10u"}, {"w": "2u", "l": "10u"}, {"w": "4u", "l": "10u"})
BAND_CAP_UM = ((6.0, 6.0), (6.0, 12.0), (12.0, 12.0), (12.0, 24.0))  # w and l of xbgc0 to xbgc3

# tail straps, all sized like the tail DAC's own for the switching tail at full scale in the fast corner
TAIL_MA = 4.5
MA_PER_UM = 1.0

# HBT grid, at the pitch where neighbouring npn13G2 cells share their substrate rings
PITCH = 5.8
ROW = 6.66
INNER_COLUMN_X = -6.15
SWITCH_COLUMNS = (0, 1, 2, 3)
CLAMP_COLUMN = 4
COUPLING_COLUMNS = (5, 6, 7, 8)
CENTROID = ("pnnp", "nppn")

# HBT tracks on Metal3, from the centre of row 0
EMITTER = ((-0.6, 0.6), (ROW - 0.6, ROW + 0.6))
COLLECTOR = {"n": (1.85, 2.65), "p": (4.01, 4.81)}
BASE = {"p": ((-2.2, -1.6), (ROW + 1.6, ROW + 2.2)), "n": ((-3.2, -2.6), (ROW + 2.6, ROW + 3.2))}
RING_Y = ((-3.13, -2.63), (3.08, 3.58), (ROW + 2.63, ROW + 3.13))

# tank spines on TopMetal2, core I; core Q is the mirror image
SPINE_X = {"n": -33.35, "p": -25.35}
SPINE_BOTTOM = 1.25
PIN_LENGTH = 2.0

# coupling channel on TopMetal1 between the lower and upper drive capacitors
TRACK_PITCH = 3.95
LOWEST_TRACK_Y = 26.0
CHANNEL_CLEARANCE = 1.4  # MIM edge to track, which keeps the top plates 1.64 um from the tracks
DRIVE_CAP_X = 6.3  # leaves room for a vss shield between the drive capacitors of I and Q

# capacitor anchors in core I, as right edges and bottoms of the MIM
BASE_CAP_RIGHT = (-38.0, -46.0)  # xksin, xksip
BASE_CAP_Y = 11.4

# other rows
RESISTOR_Y = -8.3
DRIVE_RESISTOR_Y = 11.3
BOTTOM = -10.6
VSS_STRAP_X = (-57.2, -56.6)

# Tuning network of core I, in a frame whose x runs from the middle of the two spines toward
# the p spine; the n half is its mirror image, so that both tank nodes see the same wiring.
TUNE_X = (SPINE_X["n"] + SPINE_X["p"]) / 2
SPINE_OFFSET = SPINE_X["p"] - TUNE_X
BUS_Y = 61.8  # vss, taps and vtune run across the cell above the HBT core
ROW_GAP = 0.8
SLICE_X = 1.3  # inner edge of the varactor copies, beside the substrate tie on the centre line
SLICE_COLUMNS = 2
COPY_GAP = 0.5
PAIR_PITCH = 3.8
COMB = 0.6
GATE_BUS = (7.3, 8.3)
SLICE_CAP_X = 9.0
SLICE_RESISTOR_X = (15.2, 16.6)  # alternate rows, so that each slice resistor can overhang the row below
TAP_X = (18.3, 18.9, 19.5, 20.1)
SWITCH_GAP = 2.6
BAND_GATE_X = (-0.9, -0.3, 0.3, 0.9)  # gb0 to gb3 in the gap between the switch columns
SWITCH_NODE_X = (6.1, 6.9)
BANK_CAP_X = 7.5
PULL_DOWN_X = (9.0, 10.35, 11.7, 13.05)
BAND_LINE_PITCH = 0.6
BAND_ORDER = (3, 0, 2, 1)  # gate RC of each bit from left to right above the banks

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
CUT_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}
PAD = {"Metal1": 0.5, "Metal2": 0.5, "Metal3": 0.5, "Metal4": 0.5, "Metal5": 0.7, "TopMetal1": 2.0, "TopMetal2": 2.0}

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
CORE_I = db.DTrans()
CORE_Q = db.DTrans(db.DTrans.M90)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("quad_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def fail(message):
    """Stop with a message and a failing exit code; KLayout's -r hides a SystemExit and returns 0."""
    sys.stderr.write(message + "\n")
    sys.stderr.flush()
    os._exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, side=CORE_I):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box.transformed(side))


def square(layer, x, y, size, side=CORE_I):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)


def cut_grid(cut, x, y, columns, rows, side=CORE_I, space=None):
    pitch = CUT_SIZE[cut] + (CUT_SPACE[cut] if space is None else space)
    for column in range(columns):
        for row in range(rows):
            square(cut, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch,
                   CUT_SIZE[cut], side)


def cut_line(layer, start, end, fixed, size, pitch, vertical=False, side=CORE_I):
    count = int((end - start - size) / pitch + 1e-6) + 1
    first = (start + end) / 2 - (count - 1) * pitch / 2
    for number in range(count):
        along = first + number * pitch
        square(layer, fixed if vertical else along, along if vertical else fixed, size, side)


def via_fill(cut, x1, y1, x2, y2, side=CORE_I):
    """As many cuts as fit in a box, 0.05 um inside its edges, at the spacing of large arrays."""
    space = ARRAY_SPACE.get(cut, CUT_SPACE[cut])
    pitch = CUT_SIZE[cut] + space
    columns = int((x2 - x1 - 0.1 - CUT_SIZE[cut]) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 0.1 - CUT_SIZE[cut]) / pitch + 1e-6) + 1
    cut_grid(cut, (x1 + x2) / 2, (y1 + y2) / 2, columns, rows, side, space)


def stack(x, y, lowest, highest, side=CORE_I, double=False):
    """Pads on every metal from lowest to highest at one spot, with the vias between them."""
    first, last = METALS.index(lowest), METALS.index(highest)
    for level in range(first, last + 1):
        grow = 0.2 if double and level < 4 else 0.0
        square(METALS[level], x, y, PAD[METALS[level]] + grow, side)
    for level in range(first, last):
        count = 2 if double and level < 4 else 1
        cut_grid(CUTS[level], x, y, count, count, side)


def place(cell, x, y, flip=False, side=CORE_I):
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), side * trans))


def label(name, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(name, x, y))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        fail(f"quad_core: the kit has no PCell {name}")
    print(f"quad_core: PCell {name} {parameters}")
    return cell


def um(text):
    return float(text.rstrip("u"))


def column_x(column):
    return INNER_COLUMN_X - PITCH * (8 - column)


def middle(span):
    return (span[0] + span[1]) / 2


def track_y(number):
    return LOWEST_TRACK_Y + number * TRACK_PITCH


def branch_y(cap_y):
    return cap_y + BASE_CAP_UM / 2


# devices
print(f"quad_core: reading npn13G2 from {KIT_CELLS}")
kit = db.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
base_cap = pcell("cmim", w=f"{BASE_CAP_UM}u", l=f"{BASE_CAP_UM}u")
drive_cap = pcell("cmim", w=f"{DRIVE_CAP_UM}u", l=f"{DRIVE_CAP_UM}u")
bias_resistor = pcell("rhigh", w=BIAS_RESISTOR[0], l=BIAS_RESISTOR[1])
drive_resistor = pcell("rppd", w=DRIVE_RESISTOR[0], l=DRIVE_RESISTOR[1])
slice_caps = [pcell("cmim", w=f"{size}u", l=f"{size}u") for size in SLICE_CAP_UM]
slice_mos = pcell("nmos", **SLICE_MOS)
slice_resistor = pcell("rppd", **SLICE_RESISTOR)
bank_caps = [pcell("cmim", w=f"{width}u", l=f"{length}u") for width, length in BANK_CAP_UM]
switch = pcell("nmos", **BANK_SWITCH)
pull_down = pcell("rhigh", **PULL_DOWN)
band_resistors = [pcell("rppd", **size) for size in BAND_RESISTOR]
band_caps = [pcell("cmim", w=f"{width}u", l=f"{length}u") for width, length in BAND_CAP_UM]
bias_length = um(BIAS_RESISTOR[1])
drive_length = um(DRIVE_RESISTOR[1])
base_cap_y = (BASE_CAP_Y, BASE_CAP_Y + BASE_CAP_UM + 2.0)


def mos_shape(parameters):
    """Finger count, finger width, gate length, finger pitch and cell width of one kit nmos."""
    fingers = int(parameters["ng"])
    length = um(parameters["l"])
    pitch = length + 0.38
    return fingers, um(parameters["w"]) / fingers, length, pitch, fingers * pitch + 0.3


SLICE_SHAPE = mos_shape(SLICE_MOS)
SWITCH_SHAPE = mos_shape(BANK_SWITCH)
COPY_PITCH = SLICE_SHAPE[4] + COPY_GAP
TAIL_STRAP = math.ceil(TAIL_MA / MA_PER_UM * 10 - 1e-6) / 10

# check that re-sized devices still meet their wiring
if LOWEST_TRACK_Y - 2.4 - DRIVE_CAP_UM < DRIVE_RESISTOR_Y + drive_length + 1.2:
    fail("quad_core: the capacitors no longer fit their rows")
if SLICE_X + (SLICE_COLUMNS - 1) * COPY_PITCH + SLICE_SHAPE[4] > GATE_BUS[0] - 0.4:
    fail("quad_core: the varactor copies reach the gate bus; move GATE_BUS and SLICE_CAP_X")
if SWITCH_GAP / 2 + SWITCH_SHAPE[4] > SWITCH_NODE_X[0] - 0.4:
    fail("quad_core: the band switches reach the switch node bus; move SWITCH_NODE_X and BANK_CAP_X")
if max(SLICE_CAP_X + size for size in SLICE_CAP_UM) - 0.18 > -TUNE_X - 0.82 - 1.64:
    fail("quad_core: the slice capacitors reach the shield on the centre line")
for bit, (width, length) in enumerate(BANK_CAP_UM):
    if not BANK_CAP_X + 0.5 < PULL_DOWN_X[bit] < BANK_CAP_X + width - 0.5:
        fail(f"quad_core: the pull-down of bit {bit} misses its capacitor; move PULL_DOWN_X")


def hbt(x, row, collector, base, side):
    """One npn13G2 with Metal2 stubs from collector and base to their tracks."""
    place(npn, x, row * ROW, flip=row == 1, side=side)
    toward = 1 if row == 0 else -1
    row_y = row * ROW

    # collector stub, offset so that the stubs of the two rows pass each other
    via_y = row_y + toward * 1.13
    stub_x = x - toward * 0.45
    track = COLLECTOR[collector]
    rect("Metal2", stub_x - 0.25, via_y - toward * 0.13, stub_x + 0.25, track[1] if row == 0 else track[0], side)
    square("Via1", stub_x, via_y, 0.19, side)
    cut_grid("Via2", stub_x, middle(track), 1, 2, side)

    # emitter to Metal3
    cut_grid("Via2", x, row_y, 2, 2, side)

    if base is None:
        return

    # base stub
    via_y = row_y - toward * 1.14
    track = BASE[base][row]
    rect("Metal2", x - 0.25, via_y + toward * 0.105, x + 0.25, track[0] if row == 0 else track[1], side)
    square("Via1", x, via_y, 0.19, side)
    square("Via2", x, middle(track), 0.19, side)


def pair(columns, side):
    """Common-centroid pair, p on the i_p (q_p) collector and n on the other."""
    for row in (0, 1):
        for position, column in enumerate(columns):
            polarity = CENTROID[row][position]
            hbt(column_x(column), row, polarity, polarity, side)
    left, right = column_x(columns[0]), column_x(columns[-1])
    for row in (0, 1):
        rect("Metal3", left - 0.45, EMITTER[row][0], right + 0.45, EMITTER[row][1], side)
        for polarity in "pn":
            rect("Metal3", left - 0.5, BASE[polarity][row][0], right + 0.5, BASE[polarity][row][1], side)


def clamps(side):
    """Diode-connected npn13G2 across the tank, one each way."""
    x = column_x(CLAMP_COLUMN)
    for row, (collector, emitter) in enumerate((("p", "n"), ("n", "p"))):
        hbt(x, row, collector, None, side)
        toward = 1 if row == 0 else -1
        row_y = row * ROW

        # tie base to collector
        rect("Metal1", x + 0.9, row_y - toward * 1.26, x + 1.45, row_y - toward * 1.02, side)
        rect("Metal1", x + 0.9, row_y + toward * 1.01, x + 1.45, row_y + toward * 1.25, side)
        rect("Metal1", x + 1.15, row_y - toward * 1.26, x + 1.45, row_y + toward * 1.25, side)

        # run the emitter to the other collector track
        track = COLLECTOR[emitter]
        rect("Metal3", x - 0.45, row_y - toward * 0.45, x + 0.45, track[0] if row == 0 else track[1], side)


def substrate_rings(side):
    """Contacts and Metal1 on the shared npn13G2 rings."""
    left, right = column_x(0) - 3.15, column_x(8) + 3.15
    bottom, upper = RING_Y[0][0], RING_Y[-1][1]
    for span in RING_Y:
        cut_line("Cont", left + 0.2, right - 0.2, middle(span), 0.16, 0.4, side=side)
        rect("Metal1", left + 0.1, middle(span) - 0.15, right - 0.1, middle(span) + 0.15, side)
    for column in range(-1, 9):
        x = column_x(column) + 2.9
        for low, high in zip(RING_Y[:-1], RING_Y[1:]):
            cut_line("Cont", low[1] + 0.3, high[0] - 0.3, x, 0.16, 0.4, vertical=True, side=side)
        rect("Metal1", x - 0.15, bottom + 0.1, x + 0.15, upper - 0.1, side)

    # tie the rings to the vss strap
    for span in RING_Y:
        rect("Metal1", VSS_STRAP_X[0], middle(span) - 0.15, left + 0.4, middle(span) + 0.15, side)
        square("Via1", middle(VSS_STRAP_X), middle(span), 0.19, side)


def strap(x, width, low, high, crossings, side):
    """Vertical Metal4 strap with Via3 onto the Metal3 tracks that it joins."""
    rect("Metal4", x - width / 2, low, x + width / 2, high, side)
    for span in crossings:
        square("Via3", x, middle(span), 0.19, side)


def resistor(cell, x, y, length, side):
    """Vertical rppd centred on x; returns the centres of its bottom and top contacts."""
    place(cell, x - 0.25, y, side=side)
    return y - 0.28, y + length + 0.28


def bias_and_straps(side):
    sw_p, sw_emitter, sw_n = (column_x(column) + 2.9 for column in (0, 1, 2))
    cpl_p, cpl_emitter, cpl_n = (column_x(column) + 2.9 for column in (5, 6, 7))

    # emitter straps, down to the tail pins, on Metal4 with Metal5 above
    for x in (sw_emitter, cpl_emitter):
        left, right = x - TAIL_STRAP / 2, x + TAIL_STRAP / 2
        rect("Metal4", left, BOTTOM, right, EMITTER[1][1], side)
        rect("Metal5", left, BOTTOM, right, EMITTER[1][1], side)
        for span in EMITTER:
            via_fill("Via3", left, span[0], right, span[1], side)
        via_fill("Via4", left, BOTTOM, right, EMITTER[1][1], side)

    # bias resistors below the HBT rows
    for x in (sw_p, sw_n, cpl_p, cpl_n):
        bottom, upper = resistor(bias_resistor, x, RESISTOR_Y, bias_length, side)
        stack(x, upper, "Metal1", "Metal4", side)
        square("Via1", x, bottom, 0.19, side)

    # base straps, up to the capacitors and drive resistors
    rk_bottom, rk_top = DRIVE_RESISTOR_Y - 0.28, DRIVE_RESISTOR_Y + drive_length + 0.28
    strap(sw_p, 0.6, RESISTOR_Y + bias_length, base_cap_y[1] - 0.05, BASE["p"], side)
    strap(sw_n, 0.6, RESISTOR_Y + bias_length, base_cap_y[0] - 0.15, BASE["n"], side)
    strap(cpl_p, 0.6, RESISTOR_Y + bias_length, rk_bottom + 0.25, BASE["p"], side)
    strap(cpl_n, 0.6, RESISTOR_Y + bias_length, rk_bottom + 0.25, BASE["n"], side)
    return cpl_p, cpl_n, rk_bottom, rk_top


def capacitors(side, cpl_p, cpl_n, rk_bottom, rk_top):
    sw_p, sw_n = column_x(0) + 2.9, column_x(2) + 2.9
    spine_n, spine_p = SPINE_X["n"], SPINE_X["p"]

    # base coupling, xksin under xksip, top plates out to the spines
    for right, y, strap_x, spine_x in zip(BASE_CAP_RIGHT, base_cap_y, (sw_n, sw_p), (spine_p, spine_n)):
        place(base_cap, right - BASE_CAP_UM, y, side=side)
        square("Via4", strap_x, y - 0.3, 0.19, side)
        rect("TopMetal1", right - 0.6, branch_y(y) - 1.0, spine_x + 1.0, branch_y(y) + 1.0, side)

    # drive resistors and capacitors beside the channel
    lower_y, upper_y = lower_drive_cap_y(), upper_drive_cap_y()
    cap_x = -DRIVE_CAP_X - DRIVE_CAP_UM / 2
    place(drive_cap, cap_x, lower_y, side=side)
    place(drive_cap, cap_x, upper_y, side=side)
    resistor(drive_resistor, cpl_n, DRIVE_RESISTOR_Y, drive_length, side)
    stack(cpl_n, rk_bottom, "Metal1", "Metal4", side)
    stack(cpl_n, rk_top, "Metal1", "Metal5", side)
    rect("Metal5", cpl_n - 0.4, rk_top - 0.4, cpl_n + 0.4, lower_y - 0.6, side)
    route_x = cap_x - 2.9
    resistor(drive_resistor, route_x, DRIVE_RESISTOR_Y, drive_length, side)
    rect("Metal4", cpl_p - 0.3, rk_bottom - 0.25, route_x + 0.25, rk_bottom + 0.25, side)
    stack(route_x, rk_bottom, "Metal1", "Metal4", side)
    stack(route_x, rk_top, "Metal1", "Metal4", side)
    rect("Metal4", route_x - 0.3, rk_top, route_x + 0.3, upper_y - 0.1, side)
    rect("Metal5", route_x - 0.35, upper_y - 0.6, cap_x, upper_y + 0.4, side)
    square("Via4", route_x, upper_y - 0.3, 0.19, side)


def lower_drive_cap_y():
    """Lower drive capacitors end as far below the channel as the upper ones start above it."""
    return LOWEST_TRACK_Y - 1.0 - CHANNEL_CLEARANCE - DRIVE_CAP_UM


def upper_drive_cap_y():
    return track_y(6) + 1.0 + CHANNEL_CLEARANCE


def slice_pairs(number):
    return math.ceil(SLICE_COPIES[number] / (2 * SLICE_COLUMNS))


def slice_height(number):
    return max(SLICE_CAP_UM[number] + 1.2, slice_pairs(number) * PAIR_PITCH - 0.2)


def switch_rows(bit):
    return math.ceil(BANK_COPIES[bit] / 2)


def switch_height(bit):
    rows = switch_rows(bit)
    return 6.8 * (rows // 2) + (3.9 if rows % 2 else 0.5)


def bank_height(bit):
    return max(BANK_CAP_UM[bit][1] + 1.2, switch_height(bit))


def pull_down_bottom(bit):
    """Height of the vss end of a pull-down, which runs down under the slices from its bank row."""
    return bank_y[bit] + bank_height(bit) / 2 - um(PULL_DOWN["l"]) - 0.56


# stack the slices from the core upward, then the bank rows from bit 3
slice_y = [BUS_Y + 3.8]
for number in range(1, len(SLICE_CAP_UM)):
    slice_y.append(slice_y[-1] + slice_height(number - 1) + ROW_GAP)
slice_top = slice_y[-1] + slice_height(len(SLICE_CAP_UM) - 1)
bank_bottom = slice_top + 1.4
bank_y = {}
level = bank_bottom
for bit in reversed(range(len(BANK_COPIES))):
    bank_y[bit] = level
    level += bank_height(bit) + ROW_GAP
bank_top = level - ROW_GAP
band_line_y = [bank_top + 1.4 + BAND_LINE_PITCH * bit for bit in range(len(BANK_COPIES))]
bus_tap_y = [BUS_Y + 0.15 + 0.6 * number for number in range(len(TAP_X))]
bus_vtune_y = BUS_Y + 2.7
vss_reach = {"p": -TUNE_X, "n": TUNE_X - middle(VSS_STRAP_X)}


def tuning_frame(side, polarity):
    """From the tuning frame of one tank node of a core to the cell."""
    mirror = db.DTrans.M90 if polarity == "n" else db.DTrans.R0
    return side * db.DTrans(mirror, db.DVector(TUNE_X, 0))


def gate_strap(x0, y, shape, reach, side):
    """Contacted poly strap across the gate ends of one MOS copy, with Metal1 out to reach."""
    fingers, _, length, pitch, _ = shape
    first = x0 + 0.34
    last = first + (fingers - 1) * pitch + length
    rect("GatPoly", first - 0.1, y - 0.16, last + 0.1, y + 0.16, side)
    for finger in range(fingers):
        square("Cont", first + finger * pitch + length / 2, y, 0.16, side)
    rect("Metal1", min(first + length / 2 - 0.14, reach), y - 0.13, max(last - length / 2 + 0.14, reach), y + 0.13, side)


def slice_resistor_ends(number):
    """Heights of the gate and tap ends of a slice resistor, the lowest row's turned up."""
    length = um(SLICE_RESISTOR["l"])
    size = SLICE_CAP_UM[number]
    cap_y = slice_y[number] + (slice_height(number) - size) / 2
    if number == 0:
        gate = cap_y + 0.3
        return gate, gate + length + 0.56
    gate = cap_y + size - 0.3
    return gate, gate - length - 0.56


def slice_row(number, side):
    """One slice on both tank nodes of a core, its copies beside its coupling capacitor."""
    _, finger_width, _, _, width = SLICE_SHAPE
    y = slice_y[number]
    size = SLICE_CAP_UM[number]
    pairs = slice_pairs(number)
    block = pairs * PAIR_PITCH - 0.2
    block_y = y + (slice_height(number) - block) / 2
    cap_y = y + (slice_height(number) - size) / 2
    cap_middle = cap_y + size / 2
    gate_x = middle(GATE_BUS)
    outer = SLICE_X + (SLICE_COLUMNS - 1) * COPY_PITCH + width
    resistor_x = SLICE_RESISTOR_X[number % 2]
    gate_y, tap_y = slice_resistor_ends(number)
    resistor_y = min(gate_y, tap_y) + 0.28
    for polarity in "pn":
        local = tuning_frame(side, polarity)

        # place the copies in pairs of rows about a vtune comb, each with its own gate strap
        copy = 0
        for pair in range(pairs):
            bottom = block_y + pair * PAIR_PITCH + 0.5
            top = bottom + 2 * finger_width + COMB
            for row, (origin, strap_y) in enumerate(((bottom, bottom - 0.34), (top, top + 0.34))):
                if copy == SLICE_COPIES[number]:
                    continue
                for column in range(SLICE_COLUMNS):
                    if copy < SLICE_COPIES[number]:
                        x = SLICE_X + column * COPY_PITCH
                        place(slice_mos, x, origin, flip=row == 1, side=local)
                        gate_strap(x, strap_y, SLICE_SHAPE, gate_x + 0.3, local)
                        copy += 1
                square("Via1", gate_x, strap_y, 0.19, local)
            comb = (bottom + finger_width, bottom + finger_width + COMB)
            rect("Metal1", SLICE_X + 0.07, comb[0], outer - 0.07, comb[1], local)
            cut_line("Via1", SLICE_X + 0.1, outer - 0.1, middle(comb), 0.19, 0.41, side=local)
            rect("Metal2", 0, comb[0], outer - 0.07, comb[1], local)
            if polarity == "p":
                cut_grid("Via2", 0, middle(comb), 2, 1, local)

        # join the gate bus to the bottom plate
        for metal in ("Metal2", "Metal3", "Metal4"):
            rect(metal, GATE_BUS[0], block_y, GATE_BUS[1], block_y + block, local)
        via_fill("Via2", GATE_BUS[0], block_y, GATE_BUS[1], block_y + block, local)
        via_fill("Via3", GATE_BUS[0], block_y, GATE_BUS[1], block_y + block, local)
        rect("Metal5", GATE_BUS[0], cap_y - 0.6, SLICE_CAP_X + 1.0, cap_y + size + 0.6, local)
        via_fill("Via4", GATE_BUS[0], max(block_y, cap_y - 0.6), GATE_BUS[1], min(block_y + block, cap_y + size + 0.6), local)

        # branch the top plate to the spine
        place(slice_caps[number], SLICE_CAP_X, cap_y, side=local)
        rect("TopMetal1", SPINE_OFFSET - 1.0, cap_middle - 1.0, SLICE_CAP_X + 1.5, cap_middle + 1.0, local)
        square("TopVia2", SPINE_OFFSET, cap_middle, 0.9, local)

        # run the gate resistor under the capacitor to its tap line
        place(slice_resistor, resistor_x - um(SLICE_RESISTOR["w"]) / 2, resistor_y, side=local)
        stack(resistor_x, gate_y, "Metal1", "Metal5", local)
        square("Via1", resistor_x, tap_y, 0.19, local)
        rect("Metal2", resistor_x - 0.25, tap_y - 0.15, TAP_X[number] + 0.15, tap_y + 0.15, local)
        square("Via2", TAP_X[number], tap_y, 0.19, local)


def bank_row(bit, side):
    """One band bit of a core: its switch copies between the two switch nodes, and a capacitor to each tank node."""
    fingers, finger_width, _, pitch, width = SWITCH_SHAPE
    y = bank_y[bit]
    cap_width, cap_length = BANK_CAP_UM[bit]
    block_y = y + (bank_height(bit) - switch_height(bit)) / 2
    cap_y = y + (bank_height(bit) - cap_length) / 2
    cap_middle = cap_y + cap_length / 2
    gate_x = BAND_GATE_X[bit]
    local = tuning_frame(side, "p")

    # Place the switch copies in two columns about the gate lines, even stripes to s_n and odd to
    # s_p. Strap each stripe on Metal2 only over the half of its finger nearer its own comb. Full
    # straps ran the two switch nodes side by side and added about 25 fF to bit 3's off capacitance.
    copy = 0
    lowest_strap = None
    for row in range(switch_rows(bit)):
        flipped = row % 2 == 1
        bottom = block_y + 1.3 + 6.8 * (row // 2) + (2.7 if flipped else 0.0)
        if flipped:
            strap_y = bottom + finger_width + 0.34
            combs = ((bottom + finger_width + 0.8, bottom + finger_width + 1.3), (bottom - 0.6, bottom - 0.1))
        else:
            strap_y = bottom - 0.34
            combs = ((bottom - 1.3, bottom - 0.8), (bottom + finger_width + 0.1, bottom + finger_width + 0.6))
        lowest_strap = strap_y if lowest_strap is None else min(lowest_strap, strap_y)
        stripes = ([], [])
        for x0 in (-SWITCH_GAP / 2 - width, SWITCH_GAP / 2):
            if copy == BANK_COPIES[bit]:
                continue
            place(switch, x0, bottom + finger_width if flipped else bottom, flip=flipped, side=local)
            gate_strap(x0, strap_y, SWITCH_SHAPE, gate_x + (0.15 if x0 < 0 else -0.15), local)
            for stripe in range(fingers + 1):
                x = x0 + 0.15 + stripe * pitch
                comb = combs[stripe % 2]
                stripes[stripe % 2].append(x)
                if comb[0] < bottom:
                    near = (bottom, bottom + finger_width / 2 - 0.1)
                else:
                    near = (bottom + finger_width / 2 + 0.1, bottom + finger_width)
                rect("Metal1", x - 0.105, near[0], x + 0.105, near[1], local)
                cut_line("Via1", near[0] + 0.05, near[1] - 0.05, x, 0.19, 0.41, vertical=True, side=local)
                rect("Metal2", x - 0.13, min(near[0], comb[0]), x + 0.13, max(near[1], comb[1]), local)
                square("Via2", x, middle(comb), 0.19, local)
            copy += 1
        square("Via1", gate_x, strap_y, 0.19, local)
        rect("Metal3", -SWITCH_NODE_X[1], combs[0][0], max(stripes[0]) + 0.2, combs[0][1], local)
        rect("Metal3", min(stripes[1]) - 0.2, combs[1][0], SWITCH_NODE_X[1], combs[1][1], local)

    # lift the gate line to its band line
    rect("Metal2", gate_x - 0.15, lowest_strap - 0.2, gate_x + 0.15, band_line_y[bit] + 0.15, local)
    for cut in ("Via2", "Via3"):
        square(cut, gate_x, band_line_y[bit], 0.19, local)
    rect("Metal3", gate_x - 0.15, band_line_y[bit] - 0.25, gate_x + 0.15, band_line_y[bit] + 0.25, local)

    for polarity in "pn":
        local = tuning_frame(side, polarity)

        # join the switch node to the bottom plate
        low, high = block_y, block_y + switch_height(bit)
        rect("Metal3", SWITCH_NODE_X[0], low, SWITCH_NODE_X[1], high, local)
        rect("Metal4", SWITCH_NODE_X[0], low, SWITCH_NODE_X[1], high, local)
        via_fill("Via3", SWITCH_NODE_X[0], low, SWITCH_NODE_X[1], high, local)
        rect("Metal5", SWITCH_NODE_X[0], cap_y - 0.6, BANK_CAP_X + 1.0, cap_y + cap_length + 0.6, local)
        via_fill("Via4", SWITCH_NODE_X[0], max(low, cap_y - 0.6), SWITCH_NODE_X[1], min(high, cap_y + cap_length + 0.6), local)

        # branch the top plate to the spine
        place(bank_caps[bit], BANK_CAP_X, cap_y, side=local)
        rect("TopMetal1", SPINE_OFFSET - 1.0, cap_middle - 1.0, BANK_CAP_X + 1.2, cap_middle + 1.0, local)
        square("TopVia2", SPINE_OFFSET, cap_middle, 0.9, local)

        # run the pull-down under the capacitors, vss end out to the strap
        x = PULL_DOWN_X[bit]
        bottom = pull_down_bottom(bit)
        place(pull_down, x - um(PULL_DOWN["w"]) / 2, bottom + 0.28, side=local)
        stack(x, cap_middle, "Metal1", "Metal5", local)
        rect("Metal1", x - 0.23, bottom - 0.2, vss_reach[polarity] + 0.3, bottom + 0.2, local)
        if polarity == "n":
            square("Via1", vss_reach[polarity], bottom, 0.19, local)


# check that each pull-down ends above the buses and clear of the slice resistors' contacts
resistor_ends = [end for number in range(len(SLICE_CAP_UM)) for end in slice_resistor_ends(number)]
for bit in range(len(BANK_COPIES)):
    if pull_down_bottom(bit) < slice_y[0] or min(abs(pull_down_bottom(bit) - end) for end in resistor_ends) < 0.8:
        fail(f"quad_core: the pull-down of bit {bit} ends on a slice resistor or a bus; move PULL_DOWN_X or the rows")


def tuning(side):
    """Varactor slices and band bank of a core, with the vss, vtune and tap wiring of its centre line."""
    for number in range(len(SLICE_CAP_UM)):
        slice_row(number, side)
    for bit in range(len(BANK_COPIES)):
        bank_row(bit, side)
    local = tuning_frame(side, "p")

    # tie the substrate and run vtune along the centre line
    rect("Activ", -0.3, BUS_Y + 0.05, 0.3, slice_top, local)
    rect("pSD", -0.33, BUS_Y + 0.02, 0.33, slice_top + 0.03, local)
    cut_line("Cont", BUS_Y + 0.15, slice_top - 0.1, 0, 0.16, 0.4, vertical=True, side=local)
    rect("Metal1", -0.2, BUS_Y, 0.2, bank_bottom - 0.5, local)
    rect("Metal3", -0.5, bus_vtune_y - 0.3, 0.5, slice_top, local)
    cut_grid("Via2", 0, bus_vtune_y, 2, 1, local)

    # tie the substrate beside the switches
    for polarity in "pn":
        local = tuning_frame(side, polarity)
        low = bank_bottom - 0.9
        rect("Activ", middle(SWITCH_NODE_X) - 0.3, low, middle(SWITCH_NODE_X) + 0.3, bank_top, local)
        rect("pSD", middle(SWITCH_NODE_X) - 0.33, low - 0.03, middle(SWITCH_NODE_X) + 0.33, bank_top + 0.03, local)
        cut_line("Cont", low + 0.1, bank_top - 0.1, middle(SWITCH_NODE_X), 0.16, 0.4, vertical=True, side=local)
        rect("Metal1", middle(SWITCH_NODE_X) - 0.2, low, middle(SWITCH_NODE_X) + 0.2, bank_top, local)
        rect("Metal1", 0, low, middle(SWITCH_NODE_X), low + 0.4, local)

        # drop the tap lines to the buses
        for number, x in enumerate(TAP_X):
            high = max(slice_resistor_ends(number))
            rect("Metal3", x - 0.15, bus_tap_y[number] - 0.15, x + 0.15, high + 0.15, local)
            square("Via2", x, bus_tap_y[number], 0.19, local)


def spines(side, channel_taps):
    for polarity, x in SPINE_X.items():
        rect("TopMetal2", x - 1.0, SPINE_BOTTOM, x + 1.0, bank_top, side)
        stack(x, middle(COLLECTOR[polarity]), "Metal3", "TopMetal2", side, double=True)

    # taps onto TopMetal1 branches and channel tracks
    for y in (branch_y(base_cap_y[0]), channel_taps["p"]):
        square("TopVia2", SPINE_X["p"], y, 0.9, side)
    for y in (branch_y(base_cap_y[1]), channel_taps["n"]):
        square("TopVia2", SPINE_X["n"], y, 0.9, side)


def core(side, name, channel_taps):
    print(f"quad_core: drawing core {name}")
    pair(SWITCH_COLUMNS, side)
    pair(COUPLING_COLUMNS, side)
    clamps(side)
    for span in COLLECTOR.values():
        rect("Metal3", column_x(0) - 0.8, span[0], column_x(8) + 0.8, span[1], side)
    substrate_rings(side)
    capacitors(side, *bias_and_straps(side))
    tuning(side)
    spines(side, channel_taps)
    vss_top = max(pull_down_bottom(bit) for bit in range(len(BANK_COPIES))) + 0.3
    rect("Metal2", VSS_STRAP_X[0], BOTTOM + 0.6, VSS_STRAP_X[1], vss_top, side)


core(CORE_I, "I", {"p": track_y(1), "n": track_y(2)})
core(CORE_Q, "Q", {"p": track_y(5), "n": track_y(4)})

# coupling channel
# Core Q is driven crossed, so the channel cannot be a mirror image. The tracks are ordered
# shield, q_p, q_n, shield, i_n, i_p, shield from the top, which gives i_p and q_p, and i_n and
# q_n, the same track and stub lengths. The shields keep the tanks of I and Q from coupling to
# each other through neighbouring tracks and drive capacitor plates.
print("quad_core: drawing the coupling channel")
spine_p, spine_n = SPINE_X["p"], SPINE_X["n"]
edge = DRIVE_CAP_X + 1.0
lower_tap = lower_drive_cap_y() + DRIVE_CAP_UM - 0.35 - 0.95
upper_tap = upper_drive_cap_y() + 0.35 + 0.95
tracks = (
    (track_y(1), spine_p, edge, DRIVE_CAP_X, lower_tap),  # i_p to xkcqn
    (track_y(2), spine_n, edge, DRIVE_CAP_X, upper_tap),  # i_n to xkcqp
    (track_y(4), -spine_n, -edge, -DRIVE_CAP_X, lower_tap),  # q_n to xkcin
    (track_y(5), -spine_p, -edge, -DRIVE_CAP_X, upper_tap),  # q_p to xkcip
)
for y, spine_x, end_x, stub_x, tap_y in tracks:
    outer = spine_x - 1.0 if spine_x < 0 else spine_x + 1.0
    rect("TopMetal1", outer, y - 1.0, end_x, y + 1.0)
    square("TopVia2", stub_x, y, 0.9)
    square("TopVia2", stub_x, tap_y, 0.9)
    rect("TopMetal2", stub_x - 1.0, min(y, tap_y) - 0.95, stub_x + 1.0, max(y, tap_y) + 0.95)

# shields on the centre line, tied to the rings
# The drive capacitors of I and Q face each other across the centre line. Unshielded, they
# couple each core's drive node to the other's and the tank nodes of I and Q to each other.
shield_y = track_y(3)
rect("TopMetal1", -edge - 0.5, shield_y - 1.0, edge + 0.5, shield_y + 1.0)
stack(0, shield_y, "Metal2", "TopMetal1")
outer_shield = DRIVE_CAP_X + DRIVE_CAP_UM / 2 + 1.1
for y in (track_y(0), track_y(6)):
    rect("TopMetal1", -outer_shield, y - 1.0, outer_shield, y + 1.0)
for low, high in ((lower_drive_cap_y(), track_y(0) - 1.0), (track_y(6) + 1.0, upper_drive_cap_y() + DRIVE_CAP_UM)):
    rect("Metal5", -0.82, low - 0.6, 0.82, high + 0.6)
    rect("TopMetal1", -0.82, low, 0.82, high)
    cut_line("TopVia1", low + 0.5, high - 0.5, 0, 0.42, 2.0, vertical=True)
    stack(0, middle((low, high)), "Metal2", "Metal5")
ring_top = middle(RING_Y[-1])
rect("Metal2", -0.15, ring_top - 0.25, 0.15, upper_drive_cap_y() + DRIVE_CAP_UM)
rect("Metal1", column_x(8) + 2.75, ring_top - 0.15, -column_x(8) - 2.75, ring_top + 0.15)
square("Via1", 0, ring_top, 0.19)

# shared buses
print("quad_core: drawing buses and pins")
vss_y = BOTTOM + 0.85
rect("Metal1", VSS_STRAP_X[0], vss_y - 0.25, -VSS_STRAP_X[0], vss_y + 0.25)
for x in (middle(VSS_STRAP_X), -middle(VSS_STRAP_X)):
    square("Via1", x, vss_y, 0.19)
vbase_y = RESISTOR_Y - 0.28
rect("Metal2", column_x(0) + 2.35, vbase_y - 0.25, -column_x(0) - 2.35, vbase_y + 0.25)

# run vss, the taps and vtune across the cell below the slices
rect("Metal1", VSS_STRAP_X[0], BUS_Y, -VSS_STRAP_X[0], BUS_Y + 0.5)
for x in (middle(VSS_STRAP_X), -middle(VSS_STRAP_X)):
    square("Via1", x, BUS_Y + 0.25, 0.19)
for number, x in enumerate(TAP_X):
    rect("Metal2", TUNE_X - x - 0.15, bus_tap_y[number] - 0.15, x - TUNE_X + 0.15, bus_tap_y[number] + 0.15)
rect("Metal2", TUNE_X - 0.5, bus_vtune_y - 0.3, 0.5 - TUNE_X, bus_vtune_y + 0.3)

# Shield the slice capacitors of I and Q from each other on the centre line, on TopMetal1 joined
# to the centre shield of the channel. The top plates of the p slices face each other there and
# coupled the two tanks by about 1.3 fF unshielded, which moved the extracted lag by 0.2 degrees.
rect("TopMetal1", -0.82, upper_drive_cap_y() + DRIVE_CAP_UM, 0.82, slice_top)
cut_line("TopVia1", slice_y[0] + 0.5, slice_top - 0.5, 0, 0.42, 2.0, vertical=True)
rect("Metal5", -0.35, slice_y[0], 0.35, slice_top)
stack(0, slice_y[0] + 0.5, "Metal1", "Metal5")

# run the band lines from the gate filters to the switches of both cores
for bit, y in enumerate(band_line_y):
    end = TUNE_X + BAND_GATE_X[bit]
    rect("Metal4", end - 0.15, y - 0.15, 0.15 - end, y + 0.15)

# draw the gate RC of each band bit above the banks
print("quad_core: drawing the band gate filters")
units = []
cursor = 0.0
for bit in BAND_ORDER:
    resistor_width = um(BAND_RESISTOR[bit]["w"])
    cap_x = cursor + resistor_width + 1.5
    units.append((bit, cursor + 0.2, cap_x))
    cursor = cap_x + BAND_CAP_UM[bit][0] + 1.2
shift = -(cursor - 0.6) / 2
band_cap_y = bank_top + 6.0
island_y = band_cap_y - 1.7
for bit, resistor_x, cap_x in units:
    resistor_x += shift
    cap_x += shift
    width, length = BAND_CAP_UM[bit]
    resistor_width = um(BAND_RESISTOR[bit]["w"])
    resistor_length = um(BAND_RESISTOR[bit]["l"])
    island_x = cap_x + width / 2
    if abs(island_x) < 1.5:
        fail("quad_core: a band capacitor's top plate lands on the vss strap; change BAND_ORDER")

    # drop the top plate to the band line
    place(band_caps[bit], cap_x, band_cap_y)
    rect("TopMetal1", island_x - 1.0, island_y - 1.0, island_x + 1.0, band_cap_y + 1.0)
    stack(island_x, island_y, "Metal2", "TopMetal1")
    rect("Metal3", island_x - 0.15, band_line_y[bit] - 0.15, island_x + 0.15, island_y)
    square("Via3", island_x, band_line_y[bit], 0.19)

    # run the resistor from the band pin to the top plate
    middle_x = resistor_x + resistor_width / 2
    place(band_resistors[bit], resistor_x, island_y + 0.28)
    square("Via1", middle_x, island_y, 0.19)
    rect("Metal2", middle_x - 0.25, island_y - 0.15, island_x, island_y + 0.15)
    pin_y = island_y + resistor_length + 0.56
    square("Via1", middle_x, pin_y, 0.19)
    rect("Metal2", middle_x - max(0.25, resistor_width / 2), pin_y - 0.2, middle_x + max(0.25, resistor_width / 2), pin_y + 0.2)
    label(f"band{bit}", "Metal2", middle_x, pin_y)

# join the bottom plates and tie them to the vss strap
rect("Metal5", shift + 0.2, band_cap_y - 0.6, -shift - 0.2, band_cap_y + 0.6)
vss_stack_y = bank_top + 0.5
stack(0, vss_stack_y, "Metal1", "Metal5")
rect("Metal5", -0.5, vss_stack_y, 0.5, band_cap_y)
rect("Metal1", -0.3, BUS_Y, 0.3, vss_stack_y + 0.25)

# pins
for polarity, x in SPINE_X.items():
    label(f"i_{polarity}", "TopMetal2", x, bank_top - PIN_LENGTH / 2)
    label(f"q_{polarity}", "TopMetal2", -x, bank_top - PIN_LENGTH / 2)
for name, column in (("sw", 1), ("cpl", 6)):
    x = column_x(column) + 2.9
    label(f"ti_{name}", "Metal4", x, BOTTOM + 0.3)
    label(f"tq_{name}", "Metal4", -x, BOTTOM + 0.3)
label("vtune", "Metal2", 0, bus_vtune_y)
for number, y in enumerate(bus_tap_y):
    label(f"tap{number + 1}", "Metal2", 0, y)
label("vbase", "Metal2", 0, vbase_y)
label("vss", "Metal1", 0, vss_y)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"quad_core: wrote {output}, {box.width():.1f} um x {box.height():.1f} um")
