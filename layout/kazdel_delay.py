import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import FRONT_NOFILL, METAL_NOFILL, Drawing, Pin, grid  # noqa: E402

# DEVICE SIZES
# um: (w, l, ng) for MOS, (w, l) for rppd and cmim. Slice devices apply to all 15 slices.
SIZES = {
    "xr2": (35.2, 2),
    "xp1": (105.6, 0.13, 30),
    "xn1": (176, 0.13, 44),
    "xr1": (35.2, 8.2),
    "slice.xn": (5.28, 0.13, 2),
    "slice.xp": (17.6, 0.13, 5),
    "slice.xkeep": (1.32, 0.13, 1),
    "slice.xc": (8.93, 8.93),
    "xp2": (40, 0.13, 10),
    "xn2": (0.15, 0.13, 1),
    "xn3": (0.15, 0.13, 1),
    "xn4": (0.15, 0.13, 1),
    "xpi": (0.5, 0.13, 1),
    "xni": (1, 0.13, 1),
    "xnr": (1, 0.13, 1),
    "xpb0": (8.8, 0.13, 4),
    "xnb0": (4.4, 0.13, 2),
    "xpb1": (17.6, 0.13, 8),
    "xnb1": (8.8, 0.13, 4),
    "xpb2": (35.2, 0.13, 16),
    "xnb2": (17.6, 0.13, 8),
    "xpb3": (70.4, 0.13, 32),
    "xnb3": (35.2, 0.13, 16),
}

# CAPACITOR ARRAY
# Bit of each live unit, top row first; "d" is the dummy inside the core. A ring of dummies surrounds it.
# b1, b2 and b3 are point-symmetric about the centre. b0's one unit sits half a column pitch left of it
# and half a row pitch above, 8.48 um away.
ARRAY = ["2332",
         "3013",
         "31d3",
         "2332"]

GDS = "build/gds/kazdel_delay.gds"
EXTRACTION_GDS = "build/extraction/kazdel_delay.gds"

# PITCHES AND WIDTHS
SLICE_PITCH = 6.65      # slice rows; two of them make one array row
ACTIVE_TOP = 5.2        # slice active tops above their row's base
TRUNK = 3.0             # line trunk between the slice columns
TRACK = 0.39            # bit tracks, bit lines, turns and bus
TRACK_PITCH = 0.6
ROUTE = 1.0             # plate routes on Metal4
COLUMN_GAP = 1.6        # MIM to MIM across a row, for TopMetal1 spacing
ISLAND_DEPTH = 0.9      # top-plate landing below its unit's MIM

d = Drawing("kazdel_delay")
top = d.top


def mos(name, kind, **options):
    return d.mos(kind, *SIZES[name], **options)


def place(device, x, y, mirror_x=False, mirror_y=False):
    """Place a device by its own origin and return its pins in the top cell."""
    rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror_x, mirror_y]
    trans = db.DTrans(rotation, db.DVector(grid(x), grid(y)))
    top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    return {name: [pin.moved(trans) for pin in pins][0] for name, pins in device.pins.items()}


def box(name, x1, y1, x2, y2):
    d.box(top, name, x1, y1, x2, y2)


def hull(*boxes):
    result = db.DBox()
    for item in boxes:
        result += item.box if isinstance(item, Pin) else item
    return result


# INV1
# Resistor, NMOS, line, PMOS and resistor stand in one stack, so each current path is a
# short Metal3 sheet between full-width straps.
xr1, xn1, xp1, xr2 = d.rppd(*SIZES["xr1"]), mos("xn1", "nmos"), mos("xp1", "pmos"), d.rppd(*SIZES["xr2"])
r1 = place(xr1, 0, -xr1.frame.bottom)
x_mid = grid(xr1.frame.center().x)
y = r1["b"].box.top + 0.5 - xn1.frame.bottom
n1 = place(xn1, x_mid - xn1.frame.width() / 2 - xn1.frame.left, y)
y = n1["d"].box.top + 1.2 + xp1.frame.top
p1 = place(xp1, x_mid - xp1.frame.width() / 2 - xp1.frame.left, y, mirror_y=True)
r2 = place(xr2, 0, p1["g"].box.top + 0.6 - xr2.frame.bottom)

# source sheets between each MOS and its resistor
box("Metal3", n1["s"].box.left, r1["b"].box.bottom, n1["s"].box.right, n1["s"].box.top)
box("Metal3", p1["s"].box.left, p1["s"].box.bottom, p1["s"].box.right, r2["a"].box.top)

# line sheet between the two drain bars, with Metal4 over it for the trunk
line_box = hull(n1["d"], p1["d"])
box("Metal3", line_box.left, n1["d"].box.top, line_box.right, p1["d"].box.bottom)
d.via(top, "Metal3", "Metal4", line_box.left, line_box.bottom, line_box.right, line_box.top)

# well tap of the PMOS beside it, on Metal5 up to the vdd strap of the upper resistor
p_active = p1["s"].box
tap1 = d.ntap(top, p_active.right + 0.6, p_active.bottom, 1.0, p_active.height())
box("NWell", p_active.right - 0.1, p_active.bottom - 0.31, tap1.box.right + 0.4, p_active.top + 0.31)
d.via(top, "Metal1", "Metal5", tap1.box.left, tap1.box.bottom, tap1.box.right, tap1.box.top)
box("Metal5", tap1.box.left, tap1.box.bottom, tap1.box.right, r2["b"].box.top)

# gates of INV1: Metal2 over each gate bar, joined at the left of the stack
x_in = n1["g"].box.left - 2.0
for gate in (n1["g"], p1["g"]):
    b = gate.box
    d.box(top, "Metal2", x_in - 0.5, b.bottom, b.right, b.top)
    d.cuts(top, "Metal1", b.left, b.bottom, b.right, b.top, inset_x=0.05, inset_y=0.01)
box("Metal2", x_in - 0.5, n1["g"].box.bottom, x_in + 0.5, p1["g"].box.top)
x_left_edge = xr1.frame.left

# SLICE COLUMNS
base0 = r2["b"].box.top + 1.3
x_right = x_mid + TRUNK / 2     # trunk edges
x_left = x_mid - TRUNK / 2
xs_dev, xk_dev, xn_dev = mos("slice.xp", "pmos"), mos("slice.xkeep", "pmos", drain_in_m1=True), mos("slice.xn", "nmos")
f_p, f_k, f_n = (SIZES[n][0] / SIZES[n][2] for n in ("slice.xp", "slice.xkeep", "slice.xn"))

# column plan, in um from the trunk edge
U_WELL = 0.4
U_XP = U_WELL + 0.31
U_KEEP = U_XP + 2.85 + 0.4
U_NTAP = U_KEEP + 0.81 + 0.35
U_WELL_END = U_NTAP + 1.0 + 0.31
U_XN = U_WELL_END + 0.41
U_PTAP = U_XN + 1.32 + 0.3
U_TRACKS = U_PTAP + 0.78 + 0.55
BITS_ORDER = ["b0", "bn0", "b1", "bn1", "b2", "bn2", "b3", "bn3"]


def column_x(side, u):
    return x_right + u if side == "R" else x_left - u


def track_x(side, net):
    return column_x(side, U_TRACKS + TRACK_PITCH * BITS_ORDER.index(net) + TRACK / 2)


# Each array row of the core takes two slice rows, and its four units take the slots in the order
# (lower row, left), (lower row, right), (upper row, left), (upper row, right), so the plate routes
# of one row rise with the column they serve and never cross.
slot_of_unit = {}
bits_at = {}
for r in range(4):
    for c in range(4):
        bit = ARRAY[3 - r][c]
        if bit != "d":
            slot_of_unit[r, c] = (2 * r + c // 2, "LR"[c % 2])
            bits_at[slot_of_unit[r, c]] = int(bit)

rows = 8
top_row = base0 + (rows - 1) * SLICE_PITCH
plate_exit = {}   # slot: (x where its route leaves the slice, y1, y2)
for (row, side), bit in sorted(bits_at.items()):
    base = base0 + row * SLICE_PITCH
    yt = base + ACTIVE_TOP
    mirror = side == "L"

    def cx(u):
        return column_x(side, u)

    p = place(xs_dev, cx(U_XP), yt - f_p, mirror_x=mirror)
    k = place(xk_dev, cx(U_KEEP), yt - f_k, mirror_x=mirror)
    n = place(xn_dev, cx(U_XN), yt - f_n, mirror_x=mirror)

    # line bar from the trunk over both drain bars
    far = n["d"].box.right if side == "R" else n["d"].box.left
    for metal in ("Metal2", "Metal3"):
        box(metal, x_mid, yt + 0.3, far, yt + 1.2)

    # plate bar over the three sources, and the keeper's drain to the well tap
    near = p["s"].box.left if side == "R" else p["s"].box.right
    far = n["s"].box.right if side == "R" else n["s"].box.left
    box("Metal3", near, yt - f_k, far, yt)
    keeper_drain = k["d"].box
    box("Metal1", keeper_drain.left, yt - f_k, cx(U_NTAP + 0.5), yt)
    box("pSD", cx(U_XP + 2.85), yt - f_p - 0.3, cx(U_KEEP), yt + 0.3)

    # gates: stubs down to the two gate lines, which run out to the bit tracks
    y_bn, y_b = base + 0.35, base + 0.95
    for device, line in ((p, y_bn), (k, y_b), (n, y_b)):
        g = device["g"].box
        x = g.center().x
        d.cuts(top, "Metal1", x - 0.25, g.bottom, x + 0.25, g.top, inset_x=0.05, inset_y=0.01)
        box("Metal2", x - 0.25, g.bottom, x + 0.25, g.top)
        box("Metal2", x - 0.15, line - 0.15, x + 0.15, g.top)
    for line, net, start in ((y_bn, f"bn{bit}", p["g"].box.center().x), (y_b, f"b{bit}", k["g"].box.center().x)):
        x = track_x(side, net)
        box("Metal2", start, line - 0.15, x + (0.15 if side == "R" else -0.15), line + 0.15)
        d.cuts(top, "Metal2", x - 0.15, line - 0.15, x + 0.15, line + 0.15)

    # plate onto Metal4; a left slice drops its route to its gate lines' height to pass the trunk
    d.cuts(top, "Metal3", near, yt - f_k, far, yt)
    box("Metal4", near, yt - f_k, far, yt)
    if side == "R":
        plate_exit[row, side] = (near, yt - f_k, yt)
    else:
        box("Metal4", near - ROUTE, base + 0.1, near, yt)
        plate_exit[row, side] = (near - ROUTE, base + 0.1, base + 0.1 + ROUTE)

# wells, taps and bit tracks of each column
column_bottom = base0 + 0.2
column_top = top_row + ACTIVE_TOP + 1.2
ntaps, ptaps = {}, {}
for side in "LR":
    well_bottom = base0 + 0.9
    well_top = top_row + ACTIVE_TOP + 0.45
    x1, x2 = column_x(side, U_WELL), column_x(side, U_WELL_END)
    box("NWell", x1, well_bottom, x2, well_top)
    tap_left = min(column_x(side, U_NTAP), column_x(side, U_NTAP + 1.0))
    ntaps[side] = d.ntap(top, tap_left, well_bottom + 0.24, 1.0, well_top - well_bottom - 0.48)
    tap_left = min(column_x(side, U_PTAP), column_x(side, U_PTAP + 0.78))
    ptaps[side] = d.ptap(top, tap_left, column_bottom, 0.78, column_top - column_bottom)

    # the well tap's Metal1 runs down onto the upper resistor's vdd head
    t = ntaps[side].box
    box("Metal1", t.left, r2["b"].box.bottom + 0.1, t.right, t.bottom + 0.1)

# TRUNK
# Metal4 from the line sheet up over the PMOS and its resistor, then Metal2 and Metal3 between the columns.
# The whole bank current changes layer here, so the change is twice the trunk's width and two cuts deep.
trunk_change = base0 - 1.0
box("Metal4", x_mid - TRUNK, line_box.bottom, x_mid + TRUNK, r2["b"].box.bottom - 0.3)
box("Metal4", x_left, line_box.bottom, x_right, base0 - 0.2)
d.via(top, "Metal2", "Metal4", x_mid - TRUNK, trunk_change, x_mid + TRUNK, base0 - 0.2)
for metal in ("Metal2", "Metal3"):
    box(metal, x_left, trunk_change, x_right, column_top)

# UPPER RESISTOR HEAD TO VDD
# The strap rises to Metal5 everywhere but where the trunk and in cross it on Metal4.
head = r2["b"].box
box("Metal5", head.left, head.bottom, head.right, head.top)
x_inb_cross = grid(x_in - 4.2) + 0.66
for x1, x2 in ((head.left, x_inb_cross - 1.2), (x_inb_cross + 1.2, x_left - 0.4), (x_right + 0.4, head.right)):
    if x2 > x1:
        d.via(top, "Metal3", "Metal5", x1, head.bottom, x2, head.top)

# LOWER RESISTOR HEAD TO VSS
foot = r1["a"].box
d.via(top, "Metal3", "Metal5", foot.left, foot.bottom, foot.right, foot.top)

# RESET INVERTER
# It stands beside INV1 on the in spine, and only inb climbs the left column to the dly reset.
xni_dev, xpi_dev = mos("xni", "nmos"), mos("xpi", "pmos")
x_reset = grid(x_in - 4.2)
ni = place(xni_dev, x_reset, n1["g"].box.top + 1.0)
pi = place(xpi_dev, x_reset + 2.2, ni["d"].box.top + 1.6)
tap_ni = d.ptap(top, x_reset - 1.3, ni["s"].box.bottom, 0.78, 1.0)
tap_pi = d.ntap(top, x_reset + 2.2, pi["d"].box.top + 0.6, 1.0, 1.0)
box("NWell", x_reset + 2.2 - 0.31, pi["s"].box.bottom - 0.31, x_reset + 2.2 + 1.31, tap_pi.box.top + 0.5)
box("Metal1", tap_ni.box.left, ni["s"].box.bottom + 0.2, ni["s"].box.left, ni["s"].box.bottom + 0.6)
for gate in (ni["g"], pi["g"]):
    g = gate.box
    box("Metal1", g.left, g.bottom, x_in + 0.5, g.top)
    d.cuts(top, "Metal1", x_in - 0.5, g.bottom, x_in + 0.5, g.top, inset_x=0.05, inset_y=0.01)
box("Metal2", x_in - 0.5, n1["g"].box.bottom, x_in + 0.5, pi["g"].box.top)

# sources on Metal5: vss from the lower resistor's foot, vdd from the upper resistor's head
d.via(top, "Metal3", "Metal5", ni["s"].box.left, ni["s"].box.bottom, ni["s"].box.right + 0.2, ni["s"].box.top)
box("Metal5", ni["s"].box.left, r1["a"].box.bottom, ni["s"].box.right + 0.2, ni["s"].box.top)
vdd_pad = db.DBox(pi["s"].box.left - 0.2, pi["s"].box.top - 0.3, pi["s"].box.right + 0.2, pi["s"].box.top)
d.via(top, "Metal2", "Metal5", vdd_pad.left, vdd_pad.bottom, vdd_pad.right, vdd_pad.top, inset_y=0.05)
box("Metal5", vdd_pad.left, vdd_pad.bottom, tap_pi.box.right, r2["b"].box.top)
d.via(top, "Metal1", "Metal5", tap_pi.box.left, tap_pi.box.bottom, tap_pi.box.right, tap_pi.box.top)

# inb over the upper resistor on Metal4 to the left column's track
x_inb_track = track_x("L", "bn3") - TRACK_PITCH
inb = hull(ni["d"], pi["d"])
box("Metal3", ni["d"].box.left, ni["d"].box.bottom, ni["d"].box.right, pi["d"].box.top)
d.via(top, "Metal2", "Metal3", pi["d"].box.left, pi["d"].box.bottom, pi["d"].box.right, pi["d"].box.top, inset_y=0.05)
box("Metal3", ni["d"].box.left, pi["d"].box.bottom, pi["d"].box.right, pi["d"].box.top)
d.via(top, "Metal3", "Metal4", ni["d"].box.left, ni["d"].box.bottom, ni["d"].box.right, ni["d"].box.top)
box("Metal4", ni["d"].box.left, ni["d"].box.bottom, ni["d"].box.right, base0 - 0.2)
box("Metal4", min(ni["d"].box.left, x_inb_track - 0.5), base0 - 1.0, max(ni["d"].box.right, x_inb_track + 0.5), base0 - 0.2)
d.via(top, "Metal3", "Metal4", x_inb_track - 0.15, base0 - 1.0, x_inb_track + 0.15, base0 - 0.2)

# CMIM ARRAY
# Six by six units: the 4 x 4 core and a ring of dummies. One Metal5 sheet is every bottom plate and
# vss; each live top plate lands on its own island cut out of it below the unit.
unit = d.pcell("cmim", w=f"{SIZES['slice.xc'][0]:g}u", l=f"{SIZES['slice.xc'][1]:g}u")
side_mim = SIZES["slice.xc"][0]
column_pitch = side_mim + COLUMN_GAP
row_pitch = 2 * SLICE_PITCH
x_array = grid(max(xr1.frame.right, track_x("R", "bn3") + 4.0 * TRACK_PITCH + 2.0) + 1.0)


def mim_x(j):
    return x_array + 0.6 + j * column_pitch


def mim_y(i):
    return base0 + 0.7 + (i - 1) * row_pitch


sheet = db.DBox(x_array, mim_y(0) - 0.6, mim_x(5) + side_mim + 0.6, mim_y(5) + side_mim + 0.6)
holes = db.Region()
dbu = d.layout.dbu
lanes = {}
for i in range(6):
    for j in range(6):
        x, y = mim_x(j), mim_y(i)
        d.place(top, unit, x, y)
        lane = x + side_mim / 2
        island = db.DBox(lane - 0.75, y - ISLAND_DEPTH - 1.0, lane + 0.75, y - ISLAND_DEPTH)
        box("TopMetal1", lane - 1.05, island.bottom - 0.15, lane + 1.05, y + 0.5)
        d.cuts(top, "Metal5", island.left, island.bottom, island.right, island.top, inset_x=0.1, inset_y=0.1)
        core = 1 <= i <= 4 and 1 <= j <= 4 and ARRAY[4 - i][j - 1] != "d"
        if core:
            holes.insert(island.enlarged(0.3, 0.3).to_itype(dbu))
            box("Metal5", island.left, island.bottom, island.right, island.top)
            box("Metal4", island.left, island.bottom, island.right, island.top)
            d.cuts(top, "Metal4", island.left, island.bottom, island.right, island.top)
            lanes[i - 1, j - 1] = (lane, island)
top.shapes(d.layer("Metal5")).insert((db.Region(sheet.to_itype(dbu)) - holes).transformed(db.ICplxTrans()))

# PLATE ROUTES
# Metal4 from each slice across to its unit's lane, then down to the island.
for (r, c), (lane, island) in lanes.items():
    x_start, y1, y2 = plate_exit[slot_of_unit[r, c]]
    box("Metal4", x_start, y1, lane + ROUTE / 2, y2)
    box("Metal4", lane - ROUTE / 2, island.bottom, lane + ROUTE / 2, y2)


# INV2 AND THE DLY RESET
# One row over the trunk's upper end. The trunk meets the gate bars of the PMOS and the NMOS stack,
# which are joined on Metal1.
y_row = column_top + 3.1
xp2_dev, xnr_dev = mos("xp2", "pmos"), mos("xnr", "nmos")
stack_dev = mos("xn2", "nmos")
p2 = place(xp2_dev, x_mid - 2.7, y_row)
tap_p2 = d.ntap(top, p2["s"].box.left - 1.5, y_row, 1.0, 4.0)
box("NWell", tap_p2.box.left - 0.4, y_row - 0.31, p2["s"].box.right + 0.4, y_row + 4.31)
x = p2["s"].box.right + 1.2
stack = []
for name in ("xn2", "xn3", "xn4"):
    stack.append(place(stack_dev, x, y_row))
    x += 1.6
nr = place(xnr_dev, x + 0.2, y_row)
tap_nr = d.ptap(top, nr["s"].box.right + 0.6, y_row, 0.78, 1.0)
y_gate = p2["g"].box.center().y
box("Metal1", p2["g"].box.left, y_gate - 0.13, stack[-1]["g"].box.right, y_gate + 0.13)
box("Metal1", x_left, y_gate - 0.8, x_right, y_gate + 0.13)
for metal in ("Metal2", "Metal3"):
    box(metal, x_left, column_top - 0.5, x_right, y_gate + 0.13)
d.via(top, "Metal1", "Metal3", x_left, y_gate - 0.8, x_right, y_gate - 0.2)

# out: the PMOS drain bar carried over the stack to the reset's drain
out_y = p2["d"].box
box("Metal3", out_y.left, out_y.bottom, nr["d"].box.right, out_y.top)
box("Metal3", nr["d"].box.left, nr["d"].box.bottom, nr["d"].box.right, out_y.top)
# The stack's drain bar reaches out to the left, clear of the jumpers below.
b = stack[0]["d"].box
box("Metal2", b.left - 1.0, b.bottom, b.right, b.top)
box("Metal3", b.left - 1.0, b.bottom, b.left - 0.7, out_y.top)
d.cuts(top, "Metal2", b.left - 1.0, b.bottom, b.left - 0.7, b.top)

# the stack's inner nodes: stack1 on a Metal3 jumper, stack2 on Metal4 over it
a, b = stack[0]["s"].box, stack[1]["d"].box
xa, xb = a.right - 0.15, b.left + 0.15
d.cuts(top, "Metal2", xa - 0.15, a.bottom, xa + 0.15, a.top)
d.cuts(top, "Metal2", xb - 0.15, b.bottom, xb + 0.15, b.top)
box("Metal3", xa - 0.15, a.bottom, xa + 0.15, b.top)
box("Metal3", xa - 0.15, b.bottom, xb + 0.15, b.top)
a, b = stack[1]["s"].box, stack[2]["d"].box
d.via(top, "Metal2", "Metal4", a.left, a.bottom, a.right, a.top, inset_y=0.05)
d.via(top, "Metal2", "Metal4", b.left, b.bottom, b.right, b.top, inset_y=0.05)
box("Metal4", a.left, a.bottom, a.right, b.top)
box("Metal4", a.left, b.bottom, b.right, b.top)

# supplies: vdd on Metal5 from the left, vss on Metal5 from the array
vdd_top = db.DBox(tap_p2.box.left, p2["s"].box.bottom, p2["s"].box.right, p2["s"].box.top)
d.via(top, "Metal3", "Metal5", p2["s"].box.left, p2["s"].box.bottom, p2["s"].box.right, p2["s"].box.top)
d.via(top, "Metal1", "Metal5", tap_p2.box.left, tap_p2.box.bottom, tap_p2.box.right, tap_p2.box.top)
box("Metal5", vdd_top.left, vdd_top.bottom, vdd_top.right, vdd_top.top)
a = stack[2]["s"].box
d.via(top, "Metal2", "Metal5", a.left, a.bottom, a.right, a.top, inset_y=0.05)
d.via(top, "Metal3", "Metal5", nr["s"].box.left, nr["s"].box.bottom, nr["s"].box.right, nr["s"].box.top)
d.via(top, "Metal1", "Metal5", tap_nr.box.left, tap_nr.box.bottom, tap_nr.box.right, tap_nr.box.top)
box("Metal5", a.left, a.bottom, x_array + 0.5, nr["s"].box.top)

# inb along the row's lower edge on Metal4, up into the reset's gate
g = nr["g"].box
y_inb = y_gate - 1.4
box("Metal1", g.left, y_inb - 0.35, g.right, g.top)
d.via(top, "Metal1", "Metal4", g.left, y_inb - 0.35, g.right, y_gate - 0.3)
d.via(top, "Metal3", "Metal4", x_inb_track - 0.15, y_inb - 0.35, x_inb_track + 0.15, y_inb + 0.35)
box("Metal4", x_inb_track - 0.5, y_inb - 0.35, g.right, y_inb + 0.35)
box("Metal3", x_inb_track - TRACK / 2, base0 - 1.0, x_inb_track + TRACK / 2, y_inb + 0.35)

# vdd from the upper resistor's head to the row, on Metal5 over the left column
x_vdd = column_x("L", U_KEEP)
box("Metal5", min(x_vdd, vdd_top.left) - 0.0, r2["b"].box.bottom, x_vdd + 2.0, r2["b"].box.top)
box("Metal5", x_vdd, r2["b"].box.bottom, x_vdd + 2.0, vdd_top.top)
box("Metal5", x_vdd, vdd_top.bottom, vdd_top.right, vdd_top.top)

# BIT TRACKS AND BUS
# Each column has a track for every bit and its complement; a bus over the top row joins them.
# A bit's track carries the gate kick of all its slices, so every joint on the way from its inverter has
# two cuts. With one cut each, b3's kick through Magic's high-resistance vias doubled the DNL at ss_cold.


def joint(x, y, dx=0, dy=0):
    """Two Via2 cuts where a Metal2 and a Metal3 wire cross at (x, y), on a pad run 0.4 um out along (dx, dy)."""
    pad = db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    pad = hull(pad, pad.moved(db.DVector(0.4 * dx, 0.4 * dy)))
    for metal in ("Metal2", "Metal3"):
        box(metal, pad.left, pad.bottom, pad.right, pad.top)
    d.cuts(top, "Metal2", pad.left, pad.bottom, pad.right, pad.top)


row_top = out_y.top
bus = {net: row_top + 0.8 + k * TRACK_PITCH for k, net in enumerate(BITS_ORDER)}
for side in "LR":
    for net in BITS_ORDER:
        x = track_x(side, net)
        low = column_bottom
        box("Metal3", x - TRACK / 2, low, x + TRACK / 2, bus[net] + TRACK / 2)
        joint(x, bus[net], dy=-1)
for net, y in bus.items():
    box("Metal2", track_x("L", net) - TRACK / 2, y - TRACK / 2, track_x("R", net) + TRACK / 2, y + TRACK / 2)

# BIT INVERTERS
# Below the array, pairs of NMOS and PMOS, each with its own tap. The right column's tracks turn
# under the array's left ring to reach them.
y_inv = 1.2
x = x_array + 8.0
bit_lines = {net: y_inv + 13.6 + k * TRACK_PITCH for k, net in enumerate(BITS_ORDER)}
x_down = {net: x_array + 1.0 + k * TRACK_PITCH for k, net in enumerate(BITS_ORDER)}
pairs = {}
for bit in (3, 2, 1, 0):
    pn = place(mos(f"xnb{bit}", "nmos"), x, y_inv)
    pp = place(mos(f"xpb{bit}", "pmos"), x, y_inv + 11.2, mirror_y=True)
    width = max(pn["s"].box.right, pp["s"].box.right, pn["d"].box.right, pp["d"].box.right) - x
    tn = d.ptap(top, x + width + 0.6, y_inv, 0.78, 2.2)
    tp = d.ntap(top, x + width + 0.6, y_inv + 9.0, 1.0, 2.2)
    pairs[bit] = (pn, pp, tn, tp)
    x += width + 4.0
inverters_right = x

box("NWell", x_array + 8.0 - 0.31, y_inv + 9.0 - 0.31, x - 4.0 + 0.4 + 1.0 + 0.6, y_inv + 9.0 + 2.2 + 0.31)

# Sources: NMOS to the vss sheet on Metal5, PMOS to a vdd strap on Metal4 that runs back to INV1.
y_vdd = y_inv + 9.0 + 2.2 + 1.0
for bit, (pn, pp, tn, tp) in pairs.items():
    for pin in (pn["s"], tn):
        b = pin.box
        d.via(top, pin.metal, "Metal5", b.left, b.bottom, b.right, b.top)
    for pin in (pp["s"], tp):
        b = pin.box
        d.via(top, pin.metal, "Metal4", b.left, b.bottom, b.right, b.top)
        box("Metal4", b.left, b.bottom, b.right, y_vdd + 0.6)

    # drains joined between the rows, gates joined on Metal2 at the pair's left
    drains = hull(pn["d"], pp["d"])
    box("Metal3", drains.left, pn["d"].box.bottom, drains.right, pp["d"].box.top)
    for gate in (pn["g"], pp["g"]):
        g = gate.box
        box("Metal1", g.left - 1.2, g.bottom, g.right, g.top)
        d.cuts(top, "Metal1", g.left - 1.2, g.bottom, g.left - 0.6, g.top, inset_x=0.05, inset_y=0.01)
    x_gate = pn["g"].box.left - 0.9
    box("Metal2", x_gate - 0.3, pn["g"].box.bottom, x_gate + 0.3, pp["g"].box.top)

    # risers to the bit lines above the row: the gate on Metal3 straight up, the drain beside the well tap
    y_b, y_bn = bit_lines[f"b{bit}"], bit_lines[f"bn{bit}"]
    d.cuts(top, "Metal2", x_gate - 0.3, pp["g"].box.top - 0.6, x_gate + 0.3, pp["g"].box.top)
    box("Metal3", x_gate - 0.15, pp["g"].box.top - 0.6, x_gate + 0.15, y_b + 0.15)
    x_riser = tp.box.right + 0.6
    box("Metal3", drains.right - 0.5, pn["d"].box.bottom, x_riser + 0.15, pn["d"].box.top)
    box("Metal3", x_riser - 0.15, pn["d"].box.bottom, x_riser + 0.15, y_bn + 0.15)
    for net, x_pin, side in ((f"b{bit}", x_gate, 1), (f"bn{bit}", x_riser, -1)):
        y = bit_lines[net]
        joint(x_pin, y, dx=side)
        box("Metal2", x_down[net] - TRACK / 2, y - TRACK / 2, x_pin + 0.15, y + TRACK / 2)
box("Metal4", x_array + 7.0, y_vdd, x - 2.0, y_vdd + 0.6)

# vdd strap back along the array's edge and onto the upper resistor's head
x_vdd_edge = xr1.frame.right + 0.9
box("Metal4", x_vdd_edge - 0.5, y_vdd, x_array + 7.0, y_vdd + 0.6)
box("Metal4", x_vdd_edge - 0.5, y_vdd, x_vdd_edge + 0.5, r2["b"].box.top)
box("Metal4", x_right + 0.4, r2["b"].box.bottom, x_vdd_edge + 0.5, r2["b"].box.top)

# vss: the Metal5 sheet reaches down over the bit inverters and across the lower resistor, whose foot
# returns the whole bank current, so the plate covers the resistor's body and not its foot alone
box("Metal5", x_array, 0.5, sheet.right, sheet.bottom + 0.5)
box("Metal5", foot.left, foot.bottom, x_array + 1.0, r1["b"].box.bottom - 0.5)

# right column tracks turn under the array's left ring and come down over the bit inverters
for net in BITS_ORDER:
    k = BITS_ORDER.index(net)
    x_track = track_x("R", net)
    y_turn = base0 + 1.65 + k * TRACK_PITCH
    joint(x_track, y_turn, dy=1)
    box("Metal2", x_track - TRACK / 2, y_turn - TRACK / 2, x_down[net] + TRACK / 2, y_turn + TRACK / 2)
    joint(x_down[net], y_turn, dy=-1)
    box("Metal3", x_down[net] - TRACK / 2, bit_lines[net] - TRACK / 2, x_down[net] + TRACK / 2, y_turn + TRACK / 2)
    joint(x_down[net], bit_lines[net], dy=1)

# SUBSTRATE TIES
# The left column's tap strip climbs to the guard ring, the right one meets the vss sheet by INV2.
t = ptaps["L"].box
ring_inner = db.DBox(top.dbbox().left - 1.0, top.dbbox().bottom - 1.0, top.dbbox().right + 1.0, top.dbbox().top + 1.0)
box("Metal1", t.left, t.top - 0.5, t.right, ring_inner.top + 0.2)
t = ptaps["R"].box
box("Metal1", t.left, t.top - 0.5, t.right, y_row - 0.3)
d.via(top, "Metal1", "Metal5", t.left, y_row - 1.5, t.right, y_row - 0.3)
box("Metal5", t.left, y_row - 1.5, x_array + 0.5, y_row - 0.3)

# GUARD RING
# Tied to the vss sheet at the array's corners and at INV1's foot.
ring = d.ring(top, ring_inner.left, ring_inner.bottom, ring_inner.right, ring_inner.top)
for x1, y1, x2, y2 in ((sheet.right - 3.0, sheet.top - 1.0, sheet.right, sheet.top),
                       (sheet.right - 1.0, sheet.bottom, sheet.right, sheet.bottom + 3.0)):
    d.via(top, "Metal1", "Metal5", x1, y1, x2, y2)
box("Metal1", sheet.right - 3.0, sheet.top - 1.0, ring_inner.right + 0.3, sheet.top)
box("Metal1", sheet.right - 1.0, sheet.bottom, ring_inner.right + 0.3, sheet.bottom + 3.0)
d.via(top, "Metal1", "Metal5", foot.left + 1.0, ring_inner.bottom - 0.6, foot.right - 1.0, ring_inner.bottom - 0.1)
box("Metal5", foot.left + 1.0, ring_inner.bottom - 0.6, foot.right - 1.0, foot.top)

# PORT LABELS
# vdd and vss at INV1, the supplies' end of the element
d.label(top, "Metal5", "vdd", r2["b"].box.left + 1.0, r2["b"].box.center().y)
d.label(top, "Metal5", "vss", foot.left + 1.0, foot.center().y)
d.label(top, "Metal2", "in", x_in, n1["g"].box.center().y)
d.label(top, "Metal3", "line", x_mid, base0 + 2.0)
d.label(top, "Metal3", "out", out_y.center().x, out_y.center().y)
for bit in range(4):
    d.label(top, "Metal2", f"b{bit}", x_down[f"b{bit}"], bit_lines[f"b{bit}"])

# FILL EXCLUSION
# Activ and GatPoly nofill over the array, INV1, the slices, the line up to INV2 and the plate routes.
# Magic reads Activ nofill as an obstruction that takes the place of any poly outside Activ (gate straps,
# rppd bodies), so that layer has holes over the poly.
# The metal nofill covers the same areas, below.
holes = d.poly_areas(top)
fill_areas = [(sheet.left, sheet.bottom, sheet.right, sheet.top), (xr1.frame.left, 0, sheet.left, row_top)]
for area in fill_areas:
    d.nofill(top, *area, layers=FRONT_NOFILL, active_holes=holes)

# SIZE AND GDS
# The extraction source is the element without its metal nofill: the kit's Magic technology reads each
# metal nofill layer as obstruction tiles on that metal's plane, which shield every capacitance across
# them (the line's extracted wiring fell from 293 to 19 fF). make element extracts the element from it.
# The element itself carries every nofill layer.
d.write(EXTRACTION_GDS)
for area in fill_areas:
    d.nofill(top, *area, layers=METAL_NOFILL)
frame = top.dbbox()
print(f"kazdel_delay {frame.width():.1f} x {frame.height():.1f} um, {frame.width() * frame.height():.0f} um^2")
d.write(GDS)
