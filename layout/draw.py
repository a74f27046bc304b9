# ==============================================================================
# draw.py    Layout of the drawn blocks from the kit's PCells
# ==============================================================================

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "src"))

from indigo_vref.derivation import read_design_point, size_core  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and via rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "pSD": (14, 0), "EXTBlock": (111, 0),
}
METALS         = ["Metal1", "Metal2", "Metal3", "Metal4"]
LABEL_DATATYPE = 25
VIA            = 0.19
PAD            = 0.5        # metal landing of every via, square
WIRE           = 0.5


# ------------------------------------------------------------------------------
# Shared machinery
# ------------------------------------------------------------------------------

def load_pcells():
    """Register the kit's PCell library SG13_dev."""
    if not os.environ.get("PDK_ROOT"):
        sys.exit("draw.py: PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import pya                   # noqa: F401  the PCell library needs it loaded
    import sg13g2_pycell_lib     # noqa: F401  registers SG13_dev


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_gds(layout, cell, path):
    """Write cell and its subcells alone to path."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(path, options)


class Canvas:
    """Boxes, vias and port labels in one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """Straight wire of one width, centred on its ends and reaching past them by half."""
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, bottom, top):
        """Via stack from metal bottom to metal top, landed on square pads."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.wire(METALS[level], x, y, x, y, PAD)
        for level in range(first, last):
            self.box(f"Via{level + 1}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"draw.py: the kit has no PCell {name}")
    return cell


# ------------------------------------------------------------------------------
# vref_core: placement
# ------------------------------------------------------------------------------

# npn13G2 (Nx=1) about its emitter: collector bar at +1.13, base bar at -1.14
ARRAY = 9                   # devices along each side, dummies not counted
NPN_PITCH_X = 6.7           # pSD of neighbours abutting
NPN_PITCH_Y = 7.11
NPN_EDGE = (3.35, 3.78)     # pSD beyond the emitter, at the sides and the top
NPN_BOTTOM = 3.33           # and below it
COLLECTOR_X = 0.925         # half length of the collector bar
STRAP_X = (0.80, 1.80)      # Metal1 from collector bar to base bar, right of the emitter
NODE_X = 1.45               # Metal2 node column, clear of the emitter's Metal2
NODE_W = 0.5
BAR_Y = (1.01, 1.25)        # collector bar, extended along a unit row
BASE_Y = -1.26
RAIL_W = 0.8                # Metal3 emitter rail per device row
A_COLUMN = 3                # node columns that take A and E down to the channel
E_COLUMN = 5

RES_PITCH = 1.4             # rppd units along the row, salicide blocks abutting
HEAD = 0.28                 # Metal1 of a head beyond the body
RES_IMPLANT = (0.18, 0.61)  # pSD and EXTBlock beyond the bodies, in x and y
LANE_A = 1.5                # distance of the two link lanes from the heads
LANE_B = 2.7
END_LEVEL = 3.6             # via stacks of the chain ends, beyond the lanes
TRACK_PITCH = 1.2           # Metal3 tracks between the row and the array
ARRAY_GAP = 5.0             # last track to the lowest emitter
TAP_W = 1.0                 # substrate ring
TAP_GAP = 2.0               # ring to what it surrounds
TAP_CORNER = 0.4            # strips apart at the corners, so their contacts and pSD keep clear
TIE_ROWS = (3, 6)           # unit rows with a tie strip below them
TIE_GAP = 1.7               # pSD to pSD across a tie strip


def row_order(r0_units, r1_units):
    """Resistor of each unit along the row: R1A and R1B alternate about R0 in the middle."""
    left = r1_units // 2
    right = r1_units - left
    return (["DUMMY"] + ["R1A", "R1B"] * left + ["R0"] * r0_units
            + ["R1B", "R1A"] * right + ["DUMMY"])


def chain_ends(name, segments):
    """Nets at the two ends of a chain, and the nets at the joints between its units."""
    if name == "R0":
        return "B", "E", {}
    top, tap = ("A", "TA") if name == "R1A" else ("B", "TB")
    return top, "VSS", {segments.top_units - 1: tap}


def unit_net(column, row):
    """Node of the array device at (column, row): the centre unit is A, the others E."""
    return "A" if column // 3 == 1 and row // 3 == 1 else "E"


# ------------------------------------------------------------------------------
# vref_core
# ------------------------------------------------------------------------------

def draw_core(layout):
    """Draw vref_core into layout (PCell library loaded) and return its cell."""
    segments = size_core(read_design_point()).segments
    top = layout.create_cell("vref_core")
    canvas = Canvas(layout, top)
    length = segments.length * 1e6
    width = segments.width * 1e6

    # Resistor row, bodies from y = 0 to length
    unit = pcell(layout, "rppd", w=f"{width:g}u", l=f"{length:g}u")
    order = row_order(segments.r0_units, segments.r1_units)
    centre_of = [index * RES_PITCH + width / 2 for index in range(len(order))]
    for index, _ in enumerate(order):
        canvas.place(unit, centre_of[index] - width / 2, 0.0)

    # pSD and EXTBlock over the whole row: the units' own would leave notches
    for layer in ("pSD", "EXTBlock"):
        canvas.box(layer, -RES_IMPLANT[0], -RES_IMPLANT[1],
                   centre_of[-1] + width / 2 + RES_IMPLANT[0], length + RES_IMPLANT[1])
    head = {"bottom": -HEAD, "top": length + HEAD}
    outward = {"bottom": -1.0, "top": 1.0}

    def level(side, distance):
        return head[side] + outward[side] * distance

    # Chains run left to right, their joints alternating between bottom and
    # top. A chain to VSS with an even count starts at the bottom, so that its
    # VSS end lands at the bottom next to the ring.
    ends = {}               # net -> list of (x, side) of chain ends
    tap_labels = []
    flip = {"bottom": "top", "top": "bottom"}
    for name in ("R1A", "R1B", "R0"):
        positions = [index for index, item in enumerate(order) if item == name]
        first, last, joints = chain_ends(name, segments)
        count = len(positions)
        start = 1 if last == "VSS" and count % 2 == 0 else 0
        sides = ["bottom" if (joint + start) % 2 == 0 else "top" for joint in range(count - 1)]
        lane = LANE_A if name == "R1A" else LANE_B
        for joint, side in enumerate(sides):
            here, there = centre_of[positions[joint]], centre_of[positions[joint + 1]]
            if name == "R0":
                canvas.wire("Metal1", here, head[side], there, head[side], 0.3)
                y = head[side]
                layer = "Metal1"
            else:
                y = level(side, lane)
                for x in (here, there):
                    canvas.wire("Metal1", x, head[side], x, y)
                    canvas.via(x, y, "Metal1", "Metal2")
                canvas.wire("Metal2", here, y, there, y)
                layer = "Metal2"
            if joint in joints:
                tap_labels.append((layer, joints[joint], (here + there) / 2, y))
        first_side, last_side = (flip[sides[0]], flip[sides[-1]]) if sides else ("top", "bottom")
        ends.setdefault(first, []).append((centre_of[positions[0]], first_side))
        ends.setdefault(last, []).append((centre_of[positions[-1]], last_side))

    # Channel of Metal3 tracks between the row and the array
    channel_base = level("top", END_LEVEL)
    tracks = {"A": channel_base + TRACK_PITCH, "B": channel_base + 2 * TRACK_PITCH,
              "E": channel_base + 3 * TRACK_PITCH}
    array_y0 = tracks["E"] + ARRAY_GAP + NPN_PITCH_Y
    row_centre = centre_of[len(order) // 2]

    # Array drops must keep clear of the chain ends' risers on Metal4
    riser_x = [x for net, places in ends.items() if net != "VSS" for x, _ in places]
    best = None
    for step in range(0, 20):
        shift = step * 0.1
        array_x0 = row_centre + shift - (ARRAY // 2) * NPN_PITCH_X
        drops = [array_x0 + column * NPN_PITCH_X + NODE_X for column in (A_COLUMN, E_COLUMN)]
        clearance = min(abs(drop - x) for drop in drops for x in riser_x)
        if best is None or clearance > best[0]:
            best = (clearance, array_x0)
    array_x0 = best[1]
    if best[0] < 1.0:
        sys.exit(f"draw.py: array drops come within {best[0]:.2f} um of a resistor riser")

    # npn13G2 array, 9 x 9 devices in 3 x 3 units inside a ring of dummies
    npn = pcell(layout, "npn13G2", Nx=1)
    all_x = [array_x0 + column * NPN_PITCH_X for column in range(-1, ARRAY + 1)]
    all_y = [array_y0 + row * NPN_PITCH_Y + TIE_GAP * sum(row >= start for start in TIE_ROWS)
             for row in range(-1, ARRAY + 1)]
    column_x, row_y = all_x[1:-1], all_y[1:-1]
    for column, x in enumerate(all_x):
        for row, y in enumerate(all_y):
            canvas.place(npn, x, y)
            for offset in (-0.45, 0.45):
                canvas.box("Via2", x + offset - VIA / 2, y - VIA / 2, x + offset + VIA / 2, y + VIA / 2)
            if column in (0, ARRAY + 1) or row in (0, ARRAY + 1):
                # dummy: collector and base joined to the emitter on Metal1
                canvas.box("Metal1", x - 0.3, y + BASE_Y, x + 0.3, y + BAR_Y[1])
            else:
                canvas.box("Metal1", x + STRAP_X[0], y + BASE_Y, x + STRAP_X[1], y + BAR_Y[1])
                canvas.via(x + NODE_X, y, "Metal1", "Metal2")

    # Node columns on Metal2 and collector bars on Metal1, broken between unlike units
    for column, x in enumerate(column_x):
        start = 0
        for row in range(1, ARRAY + 1):
            if row == ARRAY or unit_net(column, row) != unit_net(column, start):
                canvas.box("Metal2", x + NODE_X - NODE_W / 2, row_y[start] + BASE_Y,
                           x + NODE_X + NODE_W / 2, row_y[row - 1] + BAR_Y[1])
                start = row
    for row, y in enumerate(row_y):
        start = 0
        for column in range(1, ARRAY + 1):
            if column == ARRAY or unit_net(column, row) != unit_net(start, row):
                canvas.box("Metal1", column_x[start] - COLLECTOR_X, y + BAR_Y[0],
                           column_x[column - 1] + STRAP_X[1], y + BAR_Y[1])
                start = column

    # Tie strips between unit rows, and one below the dummies as far from them as the ring above
    tie_y = [row_y[start - 1] + NPN_EDGE[1] + (TIE_GAP - TAP_W) / 2 for start in TIE_ROWS]
    tie_y.append(all_y[0] - NPN_BOTTOM - TAP_GAP - TAP_W)

    # Substrate ring bounds
    left = min(-0.5, all_x[0] - NPN_EDGE[0]) - TAP_GAP - TAP_W
    right = max(centre_of[-1] + width / 2 + 0.5, all_x[-1] + NPN_EDGE[0]) + TAP_GAP + TAP_W
    bottom = level("bottom", END_LEVEL) - TAP_GAP - TAP_W
    top_edge = all_y[-1] + NPN_EDGE[1] + TAP_GAP + TAP_W

    # Emitter rails on Metal3 to the ring's sides
    for y in all_y:
        canvas.box("Metal3", left + TAP_W / 2, y - RAIL_W / 2, right - TAP_W / 2, y + RAIL_W / 2)

    # Chain ends: VSS down to the ring, the others to Metal4 risers
    risers = {}
    for net, places in ends.items():
        for x, side in places:
            if net == "VSS":
                canvas.wire("Metal1", x, head[side], x, bottom + TAP_W / 2)
                continue
            y = level(side, END_LEVEL)
            canvas.wire("Metal1", x, head[side], x, y)
            canvas.via(x, y, "Metal1", "Metal4")
            risers.setdefault(net, []).append((x, y))

    # Array nodes down to the channel: A from inside its unit, E from below row 0
    a_x = column_x[A_COLUMN] + NODE_X
    a_y = row_y[3] + NPN_PITCH_Y / 2
    canvas.via(a_x, a_y, "Metal2", "Metal4")
    risers["A"].append((a_x, a_y))
    e_x = column_x[E_COLUMN] + NODE_X
    e_y = row_y[0] - NPN_PITCH_Y / 2
    canvas.box("Metal2", e_x - NODE_W / 2, e_y, e_x + NODE_W / 2, row_y[0] + BASE_Y)
    canvas.via(e_x, e_y, "Metal2", "Metal4")
    risers["E"].append((e_x, e_y))

    # Tracks on Metal3, risers on Metal4; risers of two nets must not meet
    spans = [(net, x, min(y, tracks[net]), max(y, tracks[net]))
             for net, places in risers.items() for x, y in places]
    for net, x, low, high in spans:
        for other, other_x, other_low, other_high in spans:
            if net < other and abs(x - other_x) < 1.0 and low < other_high and other_low < high:
                sys.exit(f"draw.py: risers of {net} and {other} meet at x = {x:.2f} um")
    for net, places in risers.items():
        track = tracks[net]
        xs = [x for x, _ in places]
        for x, y in places:
            canvas.wire("Metal4", x, y, x, track)
            canvas.via(x, track, "Metal3", "Metal4")
        canvas.wire("Metal3", min(xs), track, max(xs), track)
        if net in ("A", "B"):
            canvas.label("Metal3", net, (min(xs) + max(xs)) / 2, track)
    for layer, net, x, y in tap_labels:
        canvas.label(layer, net, x, y)

    # Dummies: both heads to the ring
    for index in (0, len(order) - 1):
        x = centre_of[index]
        side_x = left + TAP_W / 2 if index == 0 else right - TAP_W / 2
        canvas.wire("Metal1", x, head["bottom"], x, bottom + TAP_W / 2)
        canvas.wire("Metal1", x, head["top"], side_x, head["top"])

    # Substrate ring and tie strips, emitter rails landed on the ring's sides
    inner_w = right - left - 2 * TAP_W
    inner_h = top_edge - bottom - 2 * TAP_W
    horizontal = pcell(layout, "ptap1", w=f"{inner_w - 2 * TAP_CORNER:.3f}u", l=f"{TAP_W:g}u")
    vertical = pcell(layout, "ptap1", w=f"{TAP_W:g}u", l=f"{inner_h + 2 * TAP_W:.3f}u")
    canvas.place(vertical, left, bottom)
    canvas.place(vertical, right - TAP_W, bottom)
    for y0 in [bottom, top_edge - TAP_W] + tie_y:
        canvas.place(horizontal, left + TAP_W + TAP_CORNER, y0)
        canvas.box("Metal1", left, y0 + 0.1, right, y0 + TAP_W - 0.1)
    for x0 in (left, right - TAP_W):
        canvas.box("Metal1", x0 + 0.1, bottom, x0 + TAP_W - 0.1, top_edge)
        for y in all_y:
            canvas.via(x0 + TAP_W / 2, y, "Metal1", "Metal3")
    canvas.label("Metal1", "VSS", left + TAP_W / 2, (bottom + top_edge) / 2)
    return top


# ------------------------------------------------------------------------------
# vref_mirror: sizes, as in ip/vref_mirror.spice
# ------------------------------------------------------------------------------

UNIT_W           = 22.0     # um, one PMOS unit
UNIT_L           = 6.0      # um
FINGERS_PER_UNIT = 2        # even, so that every leg splits about the centre
SERIES_W         = 1.0      # um, output-leg rppd
SERIES_L         = 10.0     # um, 0 leaves the resistor out and joins NO to DOUT
DEGEN_W          = 0.5      # um, source rppd of each unit
DEGEN_L          = 58.0     # um
CBYP_SIDE        = 36.0     # um, cap_cmim from PG to VDD

# placement
ACTIV_GAP   = 1.0     # um between the fingers' diffusions
STRIP_W     = 0.3     # Metal1 from a source or drain down to its bus
BUS_W       = 0.6     # Metal2 buses below the row
BUS_PITCH   = 1.2
GATE_BUS_W  = 0.5     # Metal1 PG bus over the gate heads
CAP_GAP     = 6.0     # row to the bypass capacitor
CONT        = 0.16

SOURCE_NET = {"A": "SA", "B": "SB", "OUT": "SO", "DUMMY": "VDD"}
DRAIN_NET  = {"A": "DA", "B": "DB", "OUT": "NO", "DUMMY": "VDD"}
BUS_ORDER  = ("VDD", "SA", "SB", "SO", "DA", "DB", "NO")    # from the row downwards
DEGEN_NETS = ("SA", "SB", "SO", "SO")                      # source resistors, top down
DEGEN_PITCH = 2.0     # um between the source resistors
DEGEN_STEP  = 2.5     # um, each resistor set right of the one above


# ------------------------------------------------------------------------------
# vref_mirror: drawing
# ------------------------------------------------------------------------------

def finger_order():
    """Leg of each finger along the row, dummies included."""
    half = []
    for _ in range(FINGERS_PER_UNIT // 2):
        half += ["OUT", "A", "B", "OUT"]
    return ["DUMMY"] + half + half[::-1] + ["DUMMY"]


def draw_mirror(layout):
    """Draw vref_mirror into layout (PCell library SG13_dev loaded) and return its cell."""
    top = layout.create_cell("vref_mirror")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1),
                                               max(x0, x1), max(y0, y1)))

    def place(cell, x, y, rotation=0):
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DCplxTrans(1, rotation, False, x, y)))

    def label(name, text, x, y):
        number = LAYERS[name]
        top.shapes(layout.layer(number[0], LABEL_DATATYPE)).insert(
            db.DText(text, db.DTrans(x, y)))

    def via1(x, y):
        half = VIA / 2
        box("Via1", x - half, y - half, x + half, y + half)

    # fingers
    finger_w = UNIT_W / FINGERS_PER_UNIT
    finger = layout.create_cell("pmos", "SG13_dev", {
        "w": f"{finger_w:g}u", "l": f"{UNIT_L:g}u", "ng": 1})
    activ = db.Region(finger.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu)
    poly = db.Region(finger.begin_shapes_rec(layer["GatPoly"])).bbox().to_dtype(layout.dbu)
    strips = sorted((db.Region(finger.begin_shapes_rec(layer["Metal1"])).merged()
                     .each()), key=lambda p: p.bbox().left)
    strip_x = [p.bbox().center().x * layout.dbu for p in strips]

    order = finger_order()
    pitch = activ.width() + ACTIV_GAP
    height = activ.height()
    bus_y = {net: -1.5 - index * BUS_PITCH for index, net in enumerate(BUS_ORDER)}
    gate_y = poly.top + 0.35

    for index, leg in enumerate(order):
        x = index * pitch
        place(finger, x, 0)

        # sources on the left strip, drains on the right
        for strip, net in zip(strip_x, (SOURCE_NET[leg], DRAIN_NET[leg])):
            xs = x + strip
            bottom = bus_y[net] - 0.2
            box("Metal1", xs - STRIP_W / 2, bottom, xs + STRIP_W / 2, 0.3)
            via1(xs, bus_y[net])

        # gate head with one row of contacts
        box("GatPoly", x + poly.left, poly.top - 0.1, x + poly.right, gate_y + 0.25)
        count = int((poly.width() - 0.4) / 0.5) + 1
        start = x + poly.center().x - (count - 1) * 0.25
        for k in range(count):
            cx = start + k * 0.5
            box("Cont", cx - CONT / 2, gate_y - CONT / 2, cx + CONT / 2, gate_y + CONT / 2)

        # dummy gate, source and drain shorted to VDD
        if leg == "DUMMY":
            box("Metal1", x + strip_x[0] - 0.08, height - 0.3,
                x + strip_x[1] + 0.08, gate_y + GATE_BUS_W / 2)

    # PG bus over the gate heads, on Metal2 past the right dummy, whose gate
    # head is VDD on Metal1
    first = pitch + poly.left
    last = (len(order) - 2) * pitch + poly.right
    box("Metal1", first, gate_y - GATE_BUS_W / 2, last, gate_y + GATE_BUS_W / 2)
    bus_right = len(order) * pitch + 1.0
    via1(last - 0.3, gate_y)
    box("Metal2", last - 0.6, gate_y - 0.3, bus_right, gate_y + 0.3)

    # Metal2 buses
    row_right = (len(order) - 1) * pitch + activ.right
    for net, y in bus_y.items():
        right = row_right + CAP_GAP + 3.0 if net == "VDD" else row_right
        box("Metal2", 0, y - BUS_W / 2, right, y + BUS_W / 2)

    # well tie along the row
    row_left = activ.left
    tie_length = row_right - row_left
    tie = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{tie_length:.2f}u"})
    tie_y = gate_y + 1.2
    place(tie, row_left + tie_length, tie_y, 90)
    tie_metal = db.Region(tie.begin_shapes_rec(layer["Metal1"])).bbox().to_dtype(layout.dbu)
    for index in (0, len(order) - 1):
        x = index * pitch
        box("Metal1", x + strip_x[0] - 0.08, gate_y, x + strip_x[1] + 0.08,
            tie_y + tie_metal.left + 0.3)

    # one NWell over the row and the tie
    box("NWell", row_left - 0.5, -0.6, row_right + 0.5, tie_y + 1.5)

    # bypass capacitor
    cap = layout.create_cell("cmim", "SG13_dev", {
        "w": f"{CBYP_SIDE:g}u", "l": f"{CBYP_SIDE:g}u"})
    cap_x = row_right + CAP_GAP
    cap_y = bus_y["VDD"] - 1.0
    place(cap, cap_x, cap_y)

    # bottom plate (Metal5) to the VDD bus
    down = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    box("Metal5", cap_x - 2.0, bus_y["VDD"] - 0.6, cap_x, bus_y["VDD"] + 0.6)
    place(down, cap_x - 1.2, bus_y["VDD"])

    # top plate (TopMetal1) to the PG bus
    up = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
        "vt1_columns": 1, "vt1_rows": 1})
    up_x = bus_right - 1.0
    place(up, up_x, gate_y)
    box("TopMetal1", up_x - 1.0, gate_y - 1.0, cap_x + 2.0, gate_y + 1.0)

    # series resistor below the buses
    if SERIES_L > 0:
        series = layout.create_cell("rppd", "SG13_dev", {
            "w": f"{SERIES_W:g}u", "l": f"{SERIES_L:g}u"})
        series_y = bus_y[BUS_ORDER[-1]] - 2.5
        # l runs along y in the PCell, so R270 lays it along x from series_x
        series_x = 1.0
        place(series, series_x, series_y + SERIES_W, 270)
        heads = sorted(db.Region(series.begin_shapes_rec(layer["Metal1"])).merged().each(),
                       key=lambda p: p.bbox().bottom)
        head_in = series_x + heads[0].bbox().center().y * layout.dbu
        head_out = series_x + heads[-1].bbox().center().y * layout.dbu
        middle = series_y + SERIES_W / 2
        for x in (head_in, head_out):
            box("Metal1", x - 0.15, middle - 0.48, x + 0.15, middle + 0.48)
        via1(head_in, middle)
        box("Metal2", head_in - 0.3, middle - 0.3, head_in + 0.3, bus_y["NO"])
        label("Metal1", "DOUT", head_out, middle)
    else:
        label("Metal2", "DOUT", pitch, bus_y["NO"])

    # Source resistors below, each end on Metal3 to its bus, so the risers
    # cross the Metal2 buses
    def via2(x, y):
        half = VIA / 2
        box("Via2", x - half, y - half, x + half, y + half)

    def riser(x, y_from, y_to):
        via1(x, y_from)
        via2(x, y_from)
        box("Metal2", x - PAD / 2, y_from - PAD / 2, x + PAD / 2, y_from + PAD / 2)
        box("Metal3", x - 0.15, min(y_from, y_to) - PAD / 2, x + 0.15,
            max(y_from, y_to) + PAD / 2)
        via2(x, y_to)

    degen = layout.create_cell("rppd", "SG13_dev", {
        "w": f"{DEGEN_W:g}u", "l": f"{DEGEN_L:g}u"})
    degen_heads = sorted(db.Region(degen.begin_shapes_rec(layer["Metal1"])).merged().each(),
                         key=lambda p: p.bbox().bottom)
    top_y = (bus_y[BUS_ORDER[-1]] - 2.5 - 3.0) if SERIES_L > 0 else bus_y[BUS_ORDER[-1]] - 3.0
    for index, net in enumerate(DEGEN_NETS):
        y = top_y - index * DEGEN_PITCH
        x = 4.0 + index * DEGEN_STEP
        place(degen, x, y + DEGEN_W, 270)
        middle = y + DEGEN_W / 2
        head_in = x + degen_heads[0].bbox().center().y * layout.dbu
        head_out = x + degen_heads[-1].bbox().center().y * layout.dbu
        riser(head_in, middle, bus_y[net])
        riser(head_out, middle, bus_y["VDD"])

    # substrate tie for VSS
    sub = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    sub_y = top_y - len(DEGEN_NETS) * DEGEN_PITCH - 2.0
    place(sub, 0.0, sub_y)
    label("Metal1", "VSS", 0.5, sub_y + 0.5)

    # port labels
    label("Metal2", "VDD", pitch / 2, bus_y["VDD"])
    label("Metal2", "DA", pitch / 2, bus_y["DA"])
    label("Metal2", "DB", pitch / 2, bus_y["DB"])
    for net in ("SA", "SB", "SO"):
        label("Metal2", net, pitch / 2, bus_y[net])
    if SERIES_L > 0:
        label("Metal2", "NO", pitch / 2, bus_y["NO"])
    label("Metal1", "PG", (first + last) / 2, gate_y)
    return top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

PNG_WIDTH = 900             # pixels, keeps the datasheet picture small


def write_png(gds, cell_name, path, width_px=PNG_WIDTH):
    """Picture of one cell of a GDS in the kit's layer colours."""
    import klayout.lay as lay
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"draw.py: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    view.load_layer_props(properties)
    view.cellview(0).cell = cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # the kit's properties hide the port labels (datatype 25), so add them
    for number in sorted({info.layer for info in layout.layer_infos()
                          if info.datatype == LABEL_DATATYPE}):
        node = lay.LayerProperties()
        node.source = f"{number}/{LABEL_DATATYPE}"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    box = cell.dbbox().enlarged(2.0)
    height_px = round(width_px * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    view.save_image_with_options(path, width_px, height_px, 0, 0, 0, box, False)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

DRAWERS = {"vref_core": draw_core, "vref_mirror": draw_mirror}


def main(argv):
    arguments = argv[1:]
    png = None
    if "--png" in arguments:
        at = arguments.index("--png")
        if at + 1 >= len(arguments):
            sys.exit("draw.py: --png needs a file")
        png = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) != 2 or arguments[0] not in DRAWERS:
        sys.exit(f"usage: draw.py {{{'|'.join(DRAWERS)}}} OUT.gds [--png OUT.png]")
    name, gds = arguments
    load_pcells()
    layout = new_layout()
    cell = DRAWERS[name](layout)
    write_gds(layout, cell, gds)
    box = cell.dbbox()
    print(f"{gds}: {name} {box.width():.2f} x {box.height():.2f} um")
    if png:
        write_png(gds, name, png)
        print(f"{png}: picture of {name}")


if __name__ == "__main__":
    main(sys.argv)
