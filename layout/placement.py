import ast
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS
CONDUCTORS = [("Cont", 6), ("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30),
              ("Via3", 49), ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126)]
LABELS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
ACTIV, GATPOLY, POLYRES, MIM = (1, 0), (5, 0), (128, 0), (36, 0)


def table(script):
    """ARRAY from the layout script, read without running it."""
    for node in ast.parse(Path(script).read_text()).body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "ARRAY":
            return ast.literal_eval(node.value)
    raise ValueError(f"no ARRAY in {script}")


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def unit_bits(gds):
    """Each cmim unit's centre and the bit whose slices its top plate reaches, or "d" for a plate on vss.

    The nets come from the layout's own conductors and contacts, and a unit's bit is the labelled gate net
    of the transistors on its plate, so the answer does not depend on the layout script.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name, layer):
        return l2n.make_polygon_layer(layout.layer(layer[0], layer[1]), name)

    # conductors, and MOS devices whose poly leaves out the rppd bodies
    activ, polyres = polygons("Activ", ACTIV), polygons("PolyRes", POLYRES)
    poly = polygons("GatPoly", GATPOLY) - polyres
    l2n.register(poly, "poly")
    sd = activ - poly
    l2n.register(sd, "sd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": activ & poly, "P": poly})
    stack = [sd, poly] + [polygons(name, (number, 0)) for name, number in CONDUCTORS]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in ((sd, stack[2]), (poly, stack[2])):
        l2n.connect(lower, upper)
    for lower, upper in zip(stack[2:], stack[3:]):
        l2n.connect(lower, upper)
    metals = dict(zip([name for name, _ in CONDUCTORS], stack[2:]))
    for name, number in LABELS.items():
        text = l2n.make_text_layer(layout.layer(number, 25), f"{name}.text")
        l2n.connect(metals[name], text)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())

    # devices by the nets on their source and drain
    on_net = {}
    for device in circuit.each_device():
        terminals = {t.name: device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
        for name in ("S", "D"):
            if terminals[name] is not None:
                on_net.setdefault(terminals[name].cluster_id, []).append(terminals["G"])

    mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    units = []
    for polygon in mim.each():
        centre = polygon.bbox().center()
        plate = l2n.probe_net(metals["TopMetal1"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if plate is None:
            raise ValueError(f"no top plate on the unit at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
        names = {gate.name for gate in on_net.get(plate.cluster_id, []) if gate is not None and gate.name}
        if plate.name == "vss":
            bit = "d"
        else:
            bits = {name for name in names if re.fullmatch(r"b\d", name)}
            if len(bits) != 1:
                raise ValueError(f"the unit at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) reaches "
                                 f"gates of {sorted(bits) or 'no bit'}")
            bit = bits.pop()[1]
        units.append((centre.x * layout.dbu, centre.y * layout.dbu, bit))
    return units


def expected_bits(units, array):
    """The table's bit at each unit, the units being a six by six grid whose ring holds dummies."""
    columns = sorted({round(x, 3) for x, _, _ in units})
    rows = sorted({round(y, 3) for _, y, _ in units}, reverse=True)
    if len(units) != 36 or len(columns) != 6 or len(rows) != 6:
        raise ValueError(f"{len(units)} units on {len(columns)} columns and {len(rows)} rows, not six by six")
    expected = []
    for x, y, _ in units:
        r, c = rows.index(round(y, 3)), columns.index(round(x, 3))
        expected.append(array[r - 1][c - 1] if 1 <= r <= 4 and 1 <= c <= 4 else "d")
    return expected


def centroids(points_by_bit):
    return {bit: centroid(points) for bit, points in points_by_bit.items()}


def check(gds, script, tolerance=0.01):
    """Misses of the drawn bits against the script's table: unit counts and centroids, in um."""
    units = unit_bits(gds)
    expected = expected_bits(units, table(script))
    drawn, wanted = {}, {}
    for (x, y, bit), want in zip(units, expected):
        drawn.setdefault(bit, []).append((x, y))
        wanted.setdefault(want, []).append((x, y))
    misses = []
    for bit in sorted(set(drawn) | set(wanted)):
        if len(drawn.get(bit, [])) != len(wanted.get(bit, [])):
            misses.append(f"b{bit}: {len(drawn.get(bit, []))} units drawn, {len(wanted.get(bit, []))} in the table")
            continue
        (x, y), (x0, y0) = centroid(drawn[bit]), centroid(wanted[bit])
        if abs(x - x0) > tolerance or abs(y - y0) > tolerance:
            misses.append(f"b{bit}: centroid ({x:.3f}, {y:.3f}) um, the table's ({x0:.3f}, {y0:.3f}) um")
    return misses, centroids(wanted), centroid([(x, y) for x, y, _ in units])


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kazdel_delay.gds"
    found, _, _ = check(gds, sys.argv[2] if len(sys.argv) > 2 else "layout/kazdel_delay.py")
    for miss in found:
        print(miss)
    sys.exit(1 if found else 0)
