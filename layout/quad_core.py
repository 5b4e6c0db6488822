# Quadrature core layout

import os

import klayout.db as db

# device sizes
BASE_CAP_UM = 7.0  # xksip to xksqn
DRIVE_CAP_UM = 8.2  # xkcip to xkcqn
TANK_CAP_UM = 12.6  # xkdi and xkdq, the first knob when the band is re-centred
BIAS_RESISTOR = ("0.5u", "3.6u")  # xrsip to xrcqn
DRIVE_RESISTOR = ("0.5u", "2u")  # xrkip to xrkqn
VARACTOR_FINGERS = 64  # 1 um each, drawn as two rows about one shared gate strip to halve the tank wiring
VARACTOR_LENGTH = "0.5u"

# HBT grid, at the pitch where neighbouring npn13G2 cells share their substrate rings
PITCH = 5.8
ROW = 6.66
INNER_COLUMN_X = -6.15
SWITCH_COLUMNS = (0, 1, 2, 3)
CLAMP_COLUMN = 4
COUPLING_COLUMNS = (5, 6, 7, 8)
CENTROID = ("pnnp", "nppn")

# HBT tracks on Metal3, from the centre of row 0
EMITTER = ((-0.45, 0.45), (ROW - 0.45, ROW + 0.45))
COLLECTOR = {"n": (1.85, 2.65), "p": (4.01, 4.81)}
BASE = {"p": ((-2.2, -1.6), (ROW + 1.6, ROW + 2.2)), "n": ((-3.2, -2.6), (ROW + 2.6, ROW + 3.2))}
RING_Y = ((-3.13, -2.63), (3.08, 3.58), (ROW + 2.63, ROW + 3.13))

# tank spines on TopMetal2, core I; core Q is the mirror image
SPINE_X = {"n": -33.35, "p": -25.35}
SPINE_BOTTOM = 1.25
SPINE_TOP = 68.5
PIN_LENGTH = 2.0

# coupling channel on TopMetal1 between the lower and upper drive capacitors
TRACK_PITCH = 3.95
LOWEST_TRACK_Y = 26.0
CHANNEL_CLEARANCE = 1.4  # MIM edge to track, which keeps the top plates 1.64 um from the tracks
DRIVE_CAP_X = 6.3  # leaves room for a vss shield between the drive capacitors of I and Q
# Run the top plate of xkdi level with the middle shield, so that it lies as far from the
# channel tracks of I as its mirror image lies from those of Q.
TANK_BRANCH_Y = LOWEST_TRACK_Y + 3 * TRACK_PITCH

# capacitor anchors in core I, as right edges and bottoms of the MIM
BASE_CAP_RIGHT = (-38.0, -46.0)  # xksin, xksip
BASE_CAP_Y = 11.4
TANK_CAP_RIGHT = -39.0
TANK_CAP_Y = 29.2

# other rows
RESISTOR_Y = -8.3
DRIVE_RESISTOR_Y = 11.3
VARACTOR_GATE_Y = 64.0
VARACTOR_INNER_X = -3.1
VARACTOR_GAP = 0.6
BOTTOM = -10.6
VSS_STRAP_X = (-57.2, -56.6)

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


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, side=CORE_I):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box.transformed(side))


def square(layer, x, y, size, side=CORE_I):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)


def cut_grid(cut, x, y, columns, rows, side=CORE_I):
    pitch = CUT_SIZE[cut] + CUT_SPACE[cut]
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
        raise SystemExit(f"quad_core: the kit has no PCell {name}")
    print(f"quad_core: PCell {name} {parameters}")
    return cell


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
tank_cap = pcell("cmim", w=f"{TANK_CAP_UM}u", l=f"{TANK_CAP_UM}u")
bias_resistor = pcell("rppd", w=BIAS_RESISTOR[0], l=BIAS_RESISTOR[1])
drive_resistor = pcell("rppd", w=DRIVE_RESISTOR[0], l=DRIVE_RESISTOR[1])
row_fingers = VARACTOR_FINGERS // 2
varactor = pcell("nmos", w=f"{row_fingers}u", l=VARACTOR_LENGTH, ng=str(row_fingers))
varactor_width = varactor.dbbox().width()
finger_pitch = (varactor_width - 0.3) / row_fingers
varactor_x = {"p": VARACTOR_INNER_X - varactor_width}
varactor_x["n"] = varactor_x["p"] - VARACTOR_GAP - varactor_width
bias_length = float(BIAS_RESISTOR[1].rstrip("u"))
drive_length = float(DRIVE_RESISTOR[1].rstrip("u"))
base_cap_y = (BASE_CAP_Y, BASE_CAP_Y + BASE_CAP_UM + 2.0)

# check that re-sized devices still meet their wiring
if VARACTOR_FINGERS % 2:
    raise SystemExit("quad_core: the varactor needs an even finger count for its two rows")
for polarity, x0 in varactor_x.items():
    if not x0 + 1.0 < SPINE_X[polarity] < x0 + varactor_width - 1.0:
        raise SystemExit(f"quad_core: the {polarity} spine misses its varactor; move SPINE_X or VARACTOR_INNER_X")
if not TANK_CAP_Y + 1.0 < TANK_BRANCH_Y < TANK_CAP_Y + TANK_CAP_UM - 1.0:
    raise SystemExit("quad_core: TANK_CAP_UM is too small to reach its branch to the p spine")
if TANK_CAP_Y - 0.6 < base_cap_y[1] + BASE_CAP_UM + 0.8 or LOWEST_TRACK_Y - 2.4 - DRIVE_CAP_UM < DRIVE_RESISTOR_Y + drive_length + 1.2:
    raise SystemExit("quad_core: the capacitors no longer fit their rows")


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


def strap(x, width, low, high, crossings, side, cuts=1):
    """Vertical Metal4 strap with Via3 onto the Metal3 tracks that it joins."""
    rect("Metal4", x - width / 2, low, x + width / 2, high, side)
    for span in crossings:
        cut_grid("Via3", x, middle(span), cuts, cuts, side)


def resistor(cell, x, y, length, side):
    """Vertical rppd centred on x; returns the centres of its bottom and top contacts."""
    place(cell, x - 0.25, y, side=side)
    return y - 0.28, y + length + 0.28


def bias_and_straps(side):
    sw_p, sw_emitter, sw_n = (column_x(column) + 2.9 for column in (0, 1, 2))
    cpl_p, cpl_emitter, cpl_n = (column_x(column) + 2.9 for column in (5, 6, 7))

    # emitter straps, down to the tail pins
    for x in (sw_emitter, cpl_emitter):
        strap(x, 1.0, BOTTOM, EMITTER[1][1], EMITTER, side, cuts=2)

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

    # differential tank capacitor, bottom plate down to the n branch
    place(tank_cap, TANK_CAP_RIGHT - TANK_CAP_UM, TANK_CAP_Y, side=side)
    rect("TopMetal1", TANK_CAP_RIGHT - 0.6, TANK_BRANCH_Y - 1.0, spine_p + 1.0, TANK_BRANCH_Y + 1.0, side)
    n_branch = branch_y(base_cap_y[1])
    rect("Metal5", TANK_CAP_RIGHT - 5.5, n_branch - 0.6, TANK_CAP_RIGHT - 0.5, TANK_CAP_Y - 0.4, side)
    for x in (TANK_CAP_RIGHT - 4.5, TANK_CAP_RIGHT - 1.5):
        square("TopVia1", x, n_branch, 0.42, side)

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


def varactors(side):
    """Each varactor is two rows of fingers whose gates meet in one contacted strip."""
    y = VARACTOR_GATE_Y
    for polarity, x0 in varactor_x.items():
        place(varactor, x0, y + 0.34, side=side)
        place(varactor, x0, y - 0.34, flip=True, side=side)

        # gate strip between the rows
        start = x0 + 0.34
        for finger in range(row_fingers):
            x = start + finger * finger_pitch
            rect("GatPoly", x, y - 0.16, x + 0.5, y + 0.16, side)
            square("Cont", x + 0.25, y, 0.16, side)
        end = start + finger_pitch * (row_fingers - 1) + 0.5
        rect("Metal1", start, y - 0.13, end, y + 0.13, side)

        # source and drain combs to vtune
        first = x0 + 0.15
        for comb in ((y + 1.34, y + 1.74), (y - 1.74, y - 1.34)):
            rect("Metal1", first - 0.2, comb[0], first + finger_pitch * row_fingers + 0.2, comb[1], side)
            rect("Metal2", first - 0.2, comb[0], VARACTOR_INNER_X + 0.3, comb[1], side)
            for stripe in range(row_fingers + 1):
                square("Via1", first + stripe * finger_pitch, middle(comb), 0.19, side)

        # gate strip to its spine
        x = SPINE_X[polarity]
        for offset in (-0.41, 0.0, 0.41):
            square("Via1", x + offset, y, 0.19, side)
        rect("Metal2", x - 0.65, y - 0.25, x + 0.65, y + 0.25, side)
        stack(x, y, "Metal2", "TopMetal2", side, double=True)

    # substrate tie below the varactors
    tie = y - 2.3
    left, right = varactor_x["n"], VARACTOR_INNER_X
    rect("Activ", left, tie - 0.18, right, tie + 0.18, side)
    rect("pSD", left - 0.03, tie - 0.21, right + 0.03, tie + 0.21, side)
    cut_line("Cont", left + 0.1, right - 0.1, tie, 0.16, 0.4, side=side)
    rect("Metal1", min(VSS_STRAP_X[0], left + 0.05), tie - 0.15, right - 0.05, tie + 0.15, side)
    square("Via1", middle(VSS_STRAP_X), tie, 0.19, side)
    return tie


def spines(side, channel_taps):
    for polarity, x in SPINE_X.items():
        rect("TopMetal2", x - 1.0, SPINE_BOTTOM, x + 1.0, SPINE_TOP, side)
        stack(x, middle(COLLECTOR[polarity]), "Metal3", "TopMetal2", side, double=True)

    # taps onto TopMetal1 branches and channel tracks
    for y in (branch_y(base_cap_y[0]), TANK_BRANCH_Y, channel_taps["p"]):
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
    tie_y = varactors(side)
    spines(side, channel_taps)
    rect("Metal2", VSS_STRAP_X[0], BOTTOM + 0.6, VSS_STRAP_X[1], tie_y + 0.15, side)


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
rect("Metal2", VARACTOR_INNER_X - 0.3, VARACTOR_GATE_Y - 1.74, -VARACTOR_INNER_X + 0.3, VARACTOR_GATE_Y + 1.74)

# pins
for polarity, x in SPINE_X.items():
    label(f"i_{polarity}", "TopMetal2", x, SPINE_TOP - PIN_LENGTH / 2)
    label(f"q_{polarity}", "TopMetal2", -x, SPINE_TOP - PIN_LENGTH / 2)
for name, column in (("sw", 1), ("cpl", 6)):
    x = column_x(column) + 2.9
    label(f"ti_{name}", "Metal4", x, BOTTOM + 0.3)
    label(f"tq_{name}", "Metal4", -x, BOTTOM + 0.3)
label("vtune", "Metal2", 0, VARACTOR_GATE_Y)
label("vbase", "Metal2", 0, vbase_y)
label("vss", "Metal1", 0, vss_y)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"quad_core: wrote {output}, {box.width():.1f} um x {box.height():.1f} um")
