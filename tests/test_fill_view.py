import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import METAL_NOFILL, NOFILL  # noqa: E402

ELEMENT = ROOT / "build" / "gds" / "kazdel_delay.gds"
SOURCE = ROOT / "build" / "extraction" / "kazdel_delay.gds"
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


# SIGNED ELEMENT AND ITS EXTRACTION SOURCE
def test_element_has_every_nofill_layer():
    layout = read(ELEMENT)
    (top,) = layout.top_cells()
    assert top.name == "kazdel_delay"
    drawn = shapes_by_layer(layout, top)
    assert sorted(layer for layer in drawn if layer[1] == 23) == sorted(NOFILL)


def test_extraction_source_is_the_element_without_metal_nofill():
    element, source = read(ELEMENT), read(SOURCE)
    (top,) = source.top_cells()
    assert top.name == "kazdel_delay"
    original = shapes_by_layer(element, element.top_cell())
    copied = shapes_by_layer(source, top)
    assert sorted(original.keys() - copied.keys()) == sorted(METAL_NOFILL)
    assert not copied.keys() - original.keys()
    for layer, shapes in copied.items():
        assert (shapes ^ original[layer]).is_empty(), f"layer {layer} differs"


def test_nofill_covers_array_and_front_end():
    layout = read(ELEMENT)
    top = layout.top_cell()
    array = region(layout, top, MIM)
    bodies = region(layout, top, POLYRES)
    assert not array.is_empty() and not bodies.is_empty()
    for layer in NOFILL:
        cover = region(layout, top, layer)
        assert (array - cover).is_empty(), f"{layer} leaves part of the array open"
        if layer == (1, 23):
            # holes over the poly, so the rppd bodies stay outside the obstruction
            assert (bodies & cover).is_empty()
        else:
            assert (bodies - cover).is_empty(), f"{layer} leaves part of the resistors open"
