import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut layer above each metal: (name, size, space, space in arrays over 3 x 3, enclosure)
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.42),
}

# fill exclusion, the kit's nofill datatype on every layer that chip fill adds
FRONT_NOFILL = [(1, 23), (5, 23)]
METAL_NOFILL = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
NOFILL = FRONT_NOFILL + METAL_NOFILL
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}


def grid(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{grid(value):g}u"


class Pin:
    """A terminal as a metal box in the coordinates of the cell that holds it."""

    def __init__(self, metal, x1, y1, x2, y2):
        self.metal = metal
        self.box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def moved(self, trans):
        box = self.box.transformed(trans)
        return Pin(self.metal, box.left, box.bottom, box.right, box.top)

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


class Device:
    """A drawn device: its cell, its pins and its outline."""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins
        self.frame = cell.dbbox()


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.devices = {}

    def layer(self, name):
        if isinstance(name, tuple):
            return self.layout.layer(*name)
        return self.layout.layer(*LAYERS[name])

    # SHAPES
    def box(self, cell, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, cell, name, x1, y1, x2, y2, width):
        """A straight wire from point to point, or an L that runs along x first."""
        half = width / 2
        if abs(y1 - y2) > 1e-6:
            self.box(cell, name, x2 - half, min(y1, y2) - half, x2 + half, max(y1, y2) + half)
        if abs(x1 - x2) > 1e-6:
            self.box(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.layer(TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))

    def nofill(self, cell, x1, y1, x2, y2, layers=NOFILL, active_holes=None):
        """The nofill layers over the box; active_holes (a Region) is cut out of the Activ one."""
        for layer in layers:
            if layer == NOFILL[0] and active_holes is not None:
                area = db.Region(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)).to_itype(self.layout.dbu))
                cell.shapes(self.layer(layer)).insert(area - active_holes)
            else:
                self.box(cell, layer, x1, y1, x2, y2)

    def poly_areas(self, cell, grow=0.1):
        """Every GatPoly and PolyRes shape in the cell with the contacts on it, merged and grown."""
        def region(name):
            return db.Region(cell.begin_shapes_rec(self.layer(name)))

        poly = region("GatPoly") + region("PolyRes")
        areas = poly + region("Cont").interacting(poly)
        return areas.merged().sized(round(grow / self.layout.dbu))

    # CELLS
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, child, x, y, mirror_x=False, mirror_y=False):
        """Place child with its origin at (x, y), mirrored across its own axes if asked."""
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror_x, mirror_y]
        trans = db.DTrans(rotation, db.DVector(grid(x), grid(y)))
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def put(self, cell, device, x, y, mirror_x=False, mirror_y=False):
        """Place a device so that its outline's lower left corner lands on (x, y); returns its pins there."""
        frame = device.frame
        probe = db.DTrans({(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                           (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror_x, mirror_y], db.DVector())
        moved = frame.transformed(probe)
        trans = self.place(cell, device.cell, x - moved.left, y - moved.bottom, mirror_x, mirror_y)
        return {name: [pin.moved(trans) for pin in pins] for name, pins in device.pins.items()}

    def shapes_of(self, cell, name):
        found = []
        for item in cell.begin_shapes_rec(self.layer(name)).each():
            if not item.shape().is_text():
                found.append(item.shape().dbbox().transformed(item.dtrans()))
        return found

    # VIAS
    def cuts(self, cell, metal, x1, y1, x2, y2, inset_x=None, inset_y=None):
        """Fill a box with the cuts above metal; the box is the overlap of the two metals."""
        name, size, space, array_space, enclosure = CUTS[metal]
        inset_x = enclosure if inset_x is None else inset_x
        inset_y = enclosure if inset_y is None else inset_y
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)

        def count(length, gap, inset):
            return max(0, int((length - 2 * inset + gap) / (size + gap) + 1e-6))

        # Any two-dimensional array takes the wider spacing, because arrays that abut count as one.
        nx, ny = count(x2 - x1, space, inset_x), count(y2 - y1, space, inset_y)
        if nx > 1 and ny > 1:
            nx, ny = count(x2 - x1, array_space, inset_x), count(y2 - y1, array_space, inset_y)
            space = array_space
        if nx == 0 or ny == 0:
            raise ValueError(f"no {name} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um at ({x1:.3f}, {y1:.3f})")
        pitch = size + space
        x0 = grid((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = grid((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return nx * ny

    def via(self, cell, bottom, upper, x1, y1, x2, y2, inset_x=None, inset_y=None):
        """Metal on every level from bottom to upper over the box, with a cut array between each pair."""
        levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
        for metal in levels:
            self.box(cell, metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(cell, metal, x1, y1, x2, y2, inset_x, inset_y)

    def join(self, cell, pin, metal, x1, y1, x2, y2):
        """Stack from a pin's metal to metal over the box, which must lie on the pin."""
        low, high = sorted((pin.metal, metal), key=METALS.index)
        if low != high:
            self.via(cell, low, high, x1, y1, x2, y2)

    # DEVICES
    def mos(self, kind, w, l, ng, drain_in_m1=False):
        """MOS with its gate strapped below the fingers and every source and drain strip on a cut column.

        Fingers of 0.8 um or more carry a source bar of Metal3 over the active area and a drain bar of
        Metal2 and Metal3 above it, every strip joined to its bar by via columns along its whole length.
        Shorter fingers have both bars above the active area. Even strips are sources, odd strips drains.
        With drain_in_m1 the drain strips stay bare Metal1, for a device whose drain joins a tap beside it.
        """
        key = ("mos", kind, w, l, ng, drain_in_m1)
        if key in self.devices:
            return self.devices[key]
        finger = w / ng
        if finger > 4 + 1e-9:
            raise SystemExit(f"{kind} w={w:g}u ng={ng}: fingers are 4 um at most")

        # The PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts, and KLayout goes on.
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"{kind} w={w:g}u ng={ng}: a {finger:g} um finger would be drawn without contacts")
        cell = self.layout.create_cell(f"{kind}_{w:g}_{l:g}_{ng}{'_k' if drain_in_m1 else ''}".replace(".", "p"))
        device = self.pcell(kind, w=um(w), l=um(l), ng=str(ng))
        self.place(cell, device, 0, 0)
        strips = sorted((b for b in self.shapes_of(device, "Metal1") if b.top >= finger - 1e-3), key=lambda b: b.left)
        strips = [b for i, b in enumerate(strips) if i == 0 or abs(b.left - strips[i - 1].left) > 1e-3]
        xs = [(b.left + b.right) / 2 for b in strips]
        gates = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3)) for b in self.shapes_of(device, "GatPoly")})

        # gate strap below the active area, one contact per finger
        y_gate = -0.40
        poly_bottom = min(g[2] for g in gates)
        self.box(cell, "GatPoly", gates[0][0] - 0.085, y_gate - 0.15, gates[-1][1] + 0.085, poly_bottom + 0.01)
        for left, right, _ in gates:
            self.place(cell, self.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1),
                       (left + right) / 2, y_gate)
        gate_left = gates[0][0] - 0.1
        gate_right = max(gates[-1][1] + 0.1, gate_left + 0.6)
        self.box(cell, "Metal1", gate_left, y_gate - 0.13, gate_right, y_gate + 0.13)
        pins = {"g": [Pin("Metal1", gate_left, y_gate - 0.13, gate_right, y_gate + 0.13)]}

        sources, drains = xs[0::2], xs[1::2]
        if finger >= 0.8:
            # source strips: Metal1 and Metal2 columns over the fingers, Metal3 bar across them
            for x in sources:
                self.box(cell, "Metal1", x - 0.105, 0, x + 0.105, finger)
                self.box(cell, "Metal2", x - 0.1, 0, x + 0.1, finger)
                self.cuts(cell, "Metal1", x - 0.105, 0, x + 0.105, finger, inset_x=0.005)
                self.cuts(cell, "Metal2", x - 0.1, 0, x + 0.1, finger, inset_x=0.005)
            self.box(cell, "Metal3", xs[0] - 0.1, 0, xs[-1] + 0.1, finger)
            pins["s"] = [Pin("Metal3", xs[0] - 0.1, 0, xs[-1] + 0.1, finger)]

            # drain strips run on up into a Metal2 and Metal3 bar above the active area
            top = finger + 1.2
            if drain_in_m1:
                pins["d"] = [Pin("Metal1", x - 0.08, 0, x + 0.08, finger) for x in drains]
            else:
                for x in drains:
                    self.box(cell, "Metal1", x - 0.105, 0, x + 0.105, top)
                    self.box(cell, "Metal2", x - 0.1, 0, x + 0.1, top)
                    self.cuts(cell, "Metal1", x - 0.105, 0, x + 0.105, top, inset_x=0.005)
                left, right = drains[0] - 0.1, drains[-1] + 0.1
                if right - left < 0.6:
                    left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
                self.via(cell, "Metal2", "Metal3", left, finger + 0.3, right, top)
                pins["d"] = [Pin("Metal3", left, finger + 0.3, right, top)]
        else:
            # short fingers: both bars above the active area, one cut a strip
            bar_y = {"s": finger + 0.35, "d": finger + 0.95}
            for side, group in (("s", sources), ("d", drains)):
                y = bar_y[side]
                for x in group:
                    self.box(cell, "Metal1", x - 0.08, finger - 0.1, x + 0.08, y + 0.15)
                    self.box(cell, "Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
                    self.cuts(cell, "Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15, inset_x=0.005, inset_y=0.05)
                left, right = group[0] - 0.145, group[-1] + 0.145
                if right - left < 0.6:
                    left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
                self.box(cell, "Metal2", left, y - 0.15, right, y + 0.15)
                pins[side] = [Pin("Metal2", left, y - 0.15, right, y + 0.15)]
        result = Device(cell, pins)
        self.devices[key] = result
        return result

    def rppd(self, w, l):
        """rppd with each head strapped over its full width on Metal1 to Metal3."""
        key = ("rppd", w, l)
        if key in self.devices:
            return self.devices[key]
        cell = self.layout.create_cell(f"rppd_{w:g}_{l:g}".replace(".", "p"))
        device = self.pcell("rppd", w=um(w), l=um(l), b="0")
        self.place(cell, device, 0, 0)
        bars = sorted(self.shapes_of(device, "Metal1"), key=lambda b: b.bottom)
        pins = {}

        # Each head's Metal1 is widened away from the body, so the strap takes two rows of cuts.
        for name, bar, outward in (("a", bars[0], -1), ("b", bars[-1], 1)):
            inner = bar.top if outward < 0 else bar.bottom
            outer = inner + outward * 0.95
            self.box(cell, "Metal1", bar.left, inner, bar.right, outer)
            self.via(cell, "Metal1", "Metal3", bar.left, inner, bar.right, outer)
            pins[name] = [Pin("Metal3", bar.left, inner, bar.right, outer)]
        result = Device(cell, pins)
        self.devices[key] = result
        return result

    # TAPS AND RING
    def tap(self, cell, kind, x, y, width, height):
        """ntap1 or ptap1 with the lower left corner of its active area at (x, y); returns its Metal1."""
        tap = self.pcell(kind, w=um(width), l=um(height))
        self.place(cell, tap, x, y)
        metal = tap.dbbox_per_layer(self.layer("Metal1"))
        return Pin("Metal1", x + metal.left, y + metal.bottom, x + metal.right, y + metal.top)

    def ntap(self, cell, x, y, width, height):
        return self.tap(cell, "ntap1", x, y, width, height)

    def ptap(self, cell, x, y, width, height):
        return self.tap(cell, "ptap1", x, y, width, height)

    def ring(self, cell, x1, y1, x2, y2, width=0.78):
        """Substrate ring whose inner edge is the box given; returns its four Metal1 sides."""
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        across = grid(x2 - x1 + 2 * width)
        bottom = self.ptap(cell, x1 - width, y1 - width, across, width)
        top = self.ptap(cell, x1 - width, y2, across, width)

        # sides stop at the top and bottom bars, because overlapping contacts merge into bars
        left = self.ptap(cell, x1 - width, y1, width, y2 - y1)
        right = self.ptap(cell, x2, y1, width, y2 - y1)
        for side in (left, right):
            self.box(cell, "Metal1", side.box.left, bottom.box.bottom, side.box.right, top.box.top)
        return {"bottom": bottom, "top": top, "left": left, "right": right}

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
