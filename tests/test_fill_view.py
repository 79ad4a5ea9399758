import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import FRONT_NOFILL, METAL_NOFILL, NOFILL  # noqa: E402

ELEMENT = ROOT / "build" / "gds" / "kazdel_delay.gds"
PLACED = ROOT / "build" / "gds" / "kazdel_delay_nofill.gds"
MIM = (36, 0)
POLYRES = (128, 0)


def read(path):
    assert path.is_file(), f"{path} is missing; make build writes it"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, layer, recursive=True):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def shapes_by_layer(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index))
        if not shapes.is_empty():
            found[(info.layer, info.datatype)] = shapes.merged()
    return found


# SIGNED VIEW
def test_element_has_no_metal_nofill():
    layout = read(ELEMENT)
    (top,) = layout.top_cells()
    assert top.name == "kazdel_delay"
    drawn = shapes_by_layer(layout, top)
    assert sorted(layer for layer in drawn if layer[1] == 23) == sorted(FRONT_NOFILL)


# PLACEMENT VIEW
def test_placement_view_adds_only_nofill():
    element, placed = read(ELEMENT), read(PLACED)
    (top,) = placed.top_cells()
    assert top.name == "kazdel_delay_nofill"
    children = [(placed.cell(inst.cell_index).name, inst.trans.to_s()) for inst in top.each_inst()]
    assert children == [("kazdel_delay", "r0 0,0")]

    own = [placed.get_info(index) for index in placed.layer_indexes() if not top.shapes(index).is_empty()]
    assert sorted((info.layer, info.datatype) for info in own) == sorted(METAL_NOFILL)

    # the element inside the view is the element that is signed
    inner = placed.cell("kazdel_delay")
    original = shapes_by_layer(element, element.top_cell())
    copied = shapes_by_layer(placed, inner)
    assert original.keys() == copied.keys()
    for layer, shapes in original.items():
        assert (shapes ^ copied[layer]).is_empty(), f"layer {layer} differs"


def test_nofill_covers_array_and_front_end():
    placed = read(PLACED)
    top = placed.top_cell()
    inner = placed.cell("kazdel_delay")
    array = region(placed, inner, MIM)
    bodies = region(placed, inner, POLYRES)
    assert not array.is_empty() and not bodies.is_empty()
    for layer in NOFILL:
        cover = region(placed, top, layer)
        assert (array - cover).is_empty(), f"{layer} leaves part of the array open"
        if layer == (1, 23):
            # holes over the poly, so the rppd bodies stay outside the obstruction
            assert (bodies & cover).is_empty()
        else:
            assert (bodies - cover).is_empty(), f"{layer} leaves part of the resistors open"
