import os

import klayout.db as db

# DEVICE SIZES
# um: (w, l, ng) for MOS, (w, l) for rppd and cmim. Slice devices apply to all 15 slices.
SIZES = {
    "xr2": (35.2, 4),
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
# Bit of each unit, top row first; "d" is the dummy. Every bit is point-symmetric about the centre.
ARRAY = ["2332",
         "3013",
         "31d3",
         "2332"]
SLICE_BITS = [0, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3]

# SPACINGS
GAP = 0.8           # between device groups, covers NWell spacing
INNER_GAP = 0.3     # between cells of one group
PITCH = 0.9         # routing tracks
TRACK = 0.4         # track width
STUB = 0.2          # Metal3 and Metal4 verticals
ARRAY_GAP = 1.0     # cmim bottom plates, column to column
ISLAND_DROP = 1.3   # top-plate landing below its unit
TM1_SPACE = 1.64    # also TopMetal1's minimum width

GDS = "build/gds/kazdel_delay.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kazdel_delay")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}
LABEL = (10, 25)    # Metal2 text
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def layer(name):
    return layout.layer(*LAYERS[name])


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    if x1 == x2:
        box(cell, name, x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        box(cell, name, x1, y1 - width / 2, x2, y2 + width / 2)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(grid(x), grid(y))))


def via(cell, bottom, upper, x, y):
    if bottom == upper:
        return
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)

    # a lone pad inside a stack is below the minimum metal area
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)] if bottom in METALS else []:
        if name in ("Metal2", "Metal3", "Metal4"):
            box(cell, name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def shapes_of(cell, name):
    found = []
    for item in cell.begin_shapes_rec(layer(name)).each():
        if not item.shape().is_text():
            found.append(item.shape().dbbox().transformed(item.dtrans()))
    return found


def um(value):
    return f"{value:g}u"


# DEVICE CELLS
# A cell holds one device with its straps. Pins are (terminal, x, y, metal) in cell coordinates.

def mos_cell(kind, w, l, ng):
    finger = w / ng
    if finger > 4 + 1e-9:
        raise SystemExit(f"{kind} w={w:g}u ng={ng}: fingers are 4 um at most")

    # The PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts, and KLayout goes on.
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"{kind} w={w:g}u ng={ng}: a {finger:g} um finger would be drawn without contacts")
    cell = layout.create_cell(f"{kind}_{w:g}_{l:g}_{ng}".replace(".", "p"))
    device = pcell(kind, w=um(w), l=um(l), ng=str(ng))
    place(cell, device, 0, 0)
    strips = sorted((b for b in shapes_of(device, "Metal1") if b.top >= finger - 1e-3), key=lambda b: b.left)
    strips = [b for i, b in enumerate(strips) if i == 0 or abs(b.left - strips[i - 1].left) > 1e-3]
    gates = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3)) for b in shapes_of(device, "GatPoly")})
    x_strip = [(b.left + b.right) / 2 for b in strips]

    # gate strap below the active area, one contact per finger
    y_gate = -0.40
    poly_bottom = min(g[2] for g in gates)
    box(cell, "GatPoly", gates[0][0] - 0.085, y_gate - 0.15, gates[-1][1] + 0.085, poly_bottom + 0.01)
    for left, right, _ in gates:
        via(cell, "GatPoly", "Metal1", (left + right) / 2, y_gate)
    x_gate = x_strip[-1] if ng > 1 else x_strip[0] - 0.6
    box(cell, "Metal1", min(x_gate - 0.145, gates[0][0] - 0.1), y_gate - 0.13, max(x_gate + 0.145, gates[-1][1] + 0.1), y_gate + 0.13)

    # source and drain bars above the active area
    pins = {"g": (x_gate, y_gate, "Metal1")}
    bar_y = {"even": finger + 0.35, "odd": finger + 0.95}
    for side, first in (("even", 0), ("odd", 1)):
        xs = x_strip[first::2]
        y = bar_y[side]
        for x in xs:
            box(cell, "Metal1", x - 0.08, finger - 0.1, x + 0.08, y + 0.105)
            via(cell, "Metal1", "Metal2", x, y)
        # a one-strip bar is stretched away from its neighbour to reach the minimum area
        stretch = 0.22 if len(xs) == 1 else 0.0
        box(cell, "Metal2", xs[0] - 0.145 - stretch * (first == 0), y - 0.15, xs[-1] + 0.145 + stretch * first, y + 0.15)
        pins[side] = (xs[0], y, "Metal2")
    return cell, pins


def rppd_cell(w, l):
    cell = layout.create_cell(f"rppd_{w:g}_{l:g}".replace(".", "p"))
    device = pcell("rppd", w=um(w), l=um(l), b="0")
    place(cell, device, 0, 0)
    bars = sorted(shapes_of(device, "Metal1"), key=lambda b: b.bottom)
    low, high = bars[0], bars[-1]
    y_low, y_high = (low.bottom + low.top) / 2, (high.bottom + high.top) / 2
    right = device.dbbox().right

    # upper terminal brought out to the right, so both pins drop to the channel
    box(cell, "Metal1", high.left, high.bottom, right + 0.8, high.top)
    return cell, {"a": (low.left + 0.3, y_low, "Metal1"), "b": (right + 0.55, y_high, "Metal1")}


cells = {}


def device_cell(kind, size):
    key = (kind, size)
    if key not in cells:
        cells[key] = rppd_cell(*size) if kind == "rppd" else mos_cell(kind, *size)
    return cells[key]


# NETLIST
# (name, kind, size, {terminal: net}); MOS even strips take the source, odd strips the drain.

def mos(name, kind, drain, gate, source, size=None):
    return (name, kind, SIZES[size or name], {"odd": drain, "g": gate, "even": source})


def res(name, a, b):
    return (name, "rppd", SIZES[name], {"a": a, "b": b})


TAP = None


# Slices stand in the row in the array's column order, so each top plate drops to a slice below its own column.
unit_slice = {}
free = {bit: [i for i, b in enumerate(SLICE_BITS) if b == bit] for bit in range(4)}
for c in range(4):
    for r in range(4):
        if ARRAY[r][c] != "d":
            unit_slice[r, c] = free[int(ARRAY[r][c])].pop(0)
ORDER = list(unit_slice.values())


def bank():
    def keeper(i):
        return mos(f"xs{i}.xkeep", "pmos", "vdd", f"b{SLICE_BITS[i]}", f"plate{i}", "slice.xkeep")

    def gate_p(i):
        return mos(f"xs{i}.xp", "pmos", "line", f"bn{SLICE_BITS[i]}", f"plate{i}", "slice.xp")

    def gate_n(i):
        return mos(f"xs{i}.xn", "nmos", "line", f"b{SLICE_BITS[i]}", f"plate{i}", "slice.xn")

    # Slices pair up round a shared well tap, and their NMOS pair up round a substrate tap.
    groups = [[TAP, gate_n(ORDER[0])]]
    for a in range(0, len(ORDER), 2):
        b = a + 1
        if b < len(ORDER):
            groups.append([keeper(ORDER[a]), gate_p(ORDER[a]), TAP, gate_p(ORDER[b]), keeper(ORDER[b])])
            groups.append([gate_n(ORDER[b]), TAP] + ([gate_n(ORDER[b + 1])] if b + 1 < len(ORDER) else []))
        else:
            groups.append([keeper(ORDER[a]), gate_p(ORDER[a]), TAP])
    return groups


# DEVICE ROW
# Groups of one device type share a well and a tap. Cells sit side by side on y = 0,
# so every pin has an x of its own. The reset inverter (xpi, xni) stands beside INV1 and only
# inb crosses to xnr at INV2, because in carried across the row slowed the receiver's edge
# past its limit.
row = [[mos("xpb3", "pmos", "bn3", "b3", "vdd"), TAP, mos("xpb2", "pmos", "bn2", "b2", "vdd")],
       [mos("xnb3", "nmos", "bn3", "b3", "vss"), TAP, mos("xnb2", "nmos", "bn2", "b2", "vss")],
       [mos("xpb1", "pmos", "bn1", "b1", "vdd"), TAP, mos("xpb0", "pmos", "bn0", "b0", "vdd")],
       [mos("xnb1", "nmos", "bn1", "b1", "vss"), TAP, mos("xnb0", "nmos", "bn0", "b0", "vss")],
       [res("xr2", "pullup", "vdd")], [res("xr1", "vss", "source")],
       [mos("xpi", "pmos", "inb", "in", "vdd"), TAP], [mos("xni", "nmos", "inb", "in", "vss"), TAP],
       [mos("xp1", "pmos", "line", "in", "pullup"), TAP], [mos("xn1", "nmos", "line", "in", "source"), TAP]]
slice_start = len(row)
row += bank()
slice_end = len(row)
row += [[mos("xp2", "pmos", "out", "line", "vdd"), TAP],
        [mos("xn2", "nmos", "out", "line", "stack1"), mos("xn3", "nmos", "stack1", "line", "stack2"),
         mos("xn4", "nmos", "stack2", "line", "vss"), mos("xnr", "nmos", "out", "inb", "vss"), TAP]]

pins, footprints = [], []
x = 0.0
for index, group in enumerate(row):
    kind = next(item[1] for item in group if item)
    built = [device_cell(item[1], item[2]) if item else None for item in group]
    frames = [cell.dbbox() for cell, _ in filter(None, built)]
    floor = min(frame.bottom for frame in frames)
    well_top = max(frame.top for frame in frames) - floor
    if kind == "pmos":
        # The well tap runs the full well height. A shorter one leaves a notch where the
        # deck's generated buried layer meets the tap's own, which fails NBL.a.
        well_bottom = -0.31 - floor
        tap = pcell("ntap1", w="1u", l=um(grid(well_top + 0.31 - well_bottom - 0.48)))
        tap_y = well_bottom + 0.24
    else:
        tap = pcell("ptap1", w="0.78u", l="0.78u")
        tap_y = 0.3
    group_left = x
    for item, entry in zip(group, built):
        if item is None:
            frame = tap.dbbox()
            place(top, tap, x - frame.left, tap_y)
            active = tap.dbbox_per_layer(layer("Activ"))
            pins.append(("vdd" if kind == "pmos" else "vss", x - frame.left + active.center().x, tap_y + 0.5 * min(active.height(), 1.0), "Metal1", index))
        else:
            cell, cell_pins = entry
            frame = cell.dbbox()
            dx, dy = x - frame.left, -floor
            place(top, cell, dx, dy)
            for terminal, net in item[3].items():
                px, py, metal = cell_pins[terminal]
                pins.append((net, px + dx, py + dy, metal, index))
            footprints.append((x, x + frame.width(), frame.top + dy))
        x += frame.width() + INNER_GAP
    x -= INNER_GAP
    if kind == "pmos":
        box(top, "NWell", group_left, well_bottom, x, well_top + 0.31)
    x += GAP
row_right = x - GAP

# LOWER CHANNEL
# Each net gets a Metal2 track. Nets whose spans do not overlap share one.
spans = {}
for net, px, py, metal, _ in pins:
    if not net.startswith("plate"):
        left, right = spans.get(net, (px, px))
        spans[net] = (min(left, px), max(right, px))
tracks, ends = {}, []

# The line takes the track next to the row, for short stubs, and the track beyond it stays
# empty along the line to keep its coupling down. in comes next in the same way, because its
# wiring loads the receiver. vss has a track of its own, which runs on to the ring at both ends.
for net in sorted(spans, key=lambda n: (n != "line", n != "in", n != "vss", spans[n][0])):
    left, right = spans[net]
    level = next((i for i, end in enumerate(ends) if end < left - 1.0), None) if net != "vss" else None
    if level is None:
        level = len(ends)
        ends.append(right)
    ends[level] = right if net != "vss" else float("inf")
    tracks[net] = -1.5 - level * PITCH
    if net in ("line", "in"):
        ends.append(right)
for net, (left, right) in spans.items():
    wire(top, "Metal2", left - 0.3, tracks[net], right + 0.3, tracks[net], TRACK)
for net, px, py, metal, _ in pins:
    if net in tracks:
        via(top, metal, "Metal3", px, py)
        wire(top, "Metal3", px, py, px, tracks[net], STUB)
        via(top, "Metal2", "Metal3", px, tracks[net])
channel_bottom = min(tracks.values()) - 1.2

# CMIM ARRAY
unit = pcell("cmim", w=um(SIZES["slice.xc"][0]), l=um(SIZES["slice.xc"][1]))
plate_box = unit.dbbox_per_layer(layer("Metal5"))
top_box = unit.dbbox_per_layer(layer("TopMetal1"))
column_pitch = plate_box.width() + ARRAY_GAP
row_pitch = top_box.top - plate_box.bottom + ISLAND_DROP + 0.82 + TM1_SPACE + 0.1
levels = len(SLICE_BITS)
array_width = 4 * column_pitch - ARRAY_GAP
slice_left = pins[[p[4] for p in pins].index(slice_start)][1]
slice_right = max(p[1] for p in pins if p[4] == slice_end - 1)
x_array = (slice_left + slice_right) / 2 - array_width / 2 - plate_box.left
lanes = [top_box.left + 0.82 + i * (top_box.width() - 1.64) / 3 for i in range(4)]

# PLATE SEGMENTS
# The plate channel clears only the cells beneath it, so the tall resistors elsewhere cost no height.
span = (min(slice_left, x_array + plate_box.left) - 1.0, max(slice_right, x_array + 3 * column_pitch + plate_box.right) + 1.0)
y_plate = 1.2 + max(cell_top for left, right, cell_top in footprints if right > span[0] and left < span[1])
plates = {}
for net, px, py, metal, _ in pins:
    if net.startswith("plate"):
        via(top, metal, "Metal3", px, py)
        wire(top, "Metal3", px, py, px, y_plate, STUB)
        via(top, "Metal2", "Metal3", px, y_plate)
        plates.setdefault(net, []).append(px)
for net, xs in plates.items():
    wire(top, "Metal2", min(xs) - 0.3, y_plate, max(xs) + 0.3, y_plate, TRACK)

# UNITS
# Each top plate lands on its own Metal5 island in the gap below its unit.
y_array = y_plate + (levels + 1) * PITCH + ISLAND_DROP + 2.5 - plate_box.bottom
connections = []
for r, line_bits in enumerate(ARRAY):
    for c, bit in enumerate(line_bits):
        ox = x_array + c * column_pitch
        oy = y_array + (3 - r) * row_pitch
        place(top, unit, ox, oy)
        lane = ox + lanes[r]
        island = oy + plate_box.bottom - ISLAND_DROP
        box(top, "TopMetal1", lane - 0.82, island, lane + 0.82, oy + top_box.bottom + 0.5)
        if bit == "d":
            # dummy: landing joined to its own bottom plate, so both plates sit on vss
            place(top, pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), lane, island)
            box(top, "Metal5", lane - 0.31, island, lane + 0.31, oy + plate_box.bottom + 0.1)
        else:
            via(top, "Metal4", "TopMetal1", lane, island)
            connections.append((ORDER.index(unit_slice[r, c]), unit_slice[r, c], lane, island))

# bottom plates joined row by row and at both ends
for r in range(4):
    oy = y_array + (3 - r) * row_pitch
    box(top, "Metal5", x_array + plate_box.left, oy + plate_box.bottom, x_array + 3 * column_pitch + plate_box.right, oy + plate_box.top)
array_left = x_array + plate_box.left
array_right = x_array + 3 * column_pitch + plate_box.right
array_top = y_array + 3 * row_pitch + plate_box.top
array_bottom = y_array + plate_box.bottom
for edge in (array_left - 1.0, array_right):
    box(top, "Metal5", edge, array_bottom, edge + 1.0, array_top + 2.78)

# PLATE ROUTES
# Metal2 up from the slice, Metal3 across on its own level, Metal4 up to the unit's landing.
for position, slice_index, lane, island in sorted(connections):
    xs = plates[f"plate{slice_index}"]
    x_slice = (min(xs) + max(xs)) / 2
    y_level = y_plate + (position + 1) * PITCH
    wire(top, "Metal2", x_slice, y_plate, x_slice, y_level, STUB)
    via(top, "Metal2", "Metal3", x_slice, y_level)
    wire(top, "Metal3", x_slice, y_level, lane, y_level, STUB)
    via(top, "Metal3", "Metal4", lane, y_level)
    wire(top, "Metal4", lane, y_level, lane, island, STUB)

# GUARD RING
left = grid(min(-3.0, array_left - 3.0))
right = grid(max(row_right + 3.0, array_right + 3.0))
bottom = grid(channel_bottom - 0.78)
upper = grid(array_top + 2.0)
width = right - left
place(top, pcell("ptap1", w=um(grid(width + 1.56)), l="0.78u"), left - 0.78, bottom)
place(top, pcell("ptap1", w=um(grid(width + 1.56)), l="0.78u"), left - 0.78, upper)
# sides stop at the top and bottom bars, because overlapping contacts merge into bars
side = pcell("ptap1", w="0.78u", l=um(grid(upper - bottom - 0.78)))
place(top, side, left - 0.78, bottom + 0.78)
place(top, side, right, bottom + 0.78)
for x_side in (left - 0.78, right):
    box(top, "Metal1", x_side + 0.14, bottom + 0.14, x_side + 0.64, upper + 0.64)
for edge in (array_left - 0.5, array_right + 0.5):
    place(top, pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2), edge, upper + 0.39)
box(top, "Metal2", left - 0.6, tracks["vss"] - TRACK / 2, right + 0.6, tracks["vss"] + TRACK / 2)
for x_end in (left - 0.39, right + 0.39):
    via(top, "Metal1", "Metal2", x_end, tracks["vss"])

# PORT LABELS
for port in ("in", "out", "line", "b0", "b1", "b2", "b3", "vdd", "vss"):
    x_label = spans[port][0] if port != "vss" else left
    top.shapes(layout.layer(*LABEL)).insert(db.DText(port, db.DTrans(x_label, tracks[port])))

frame = top.dbbox()
print(f"kazdel_delay {frame.width():.1f} x {frame.height():.1f} um")
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
