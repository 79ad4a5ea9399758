import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import placement  # noqa: E402

GDS = ROOT / "build" / "gds" / "kazdel_delay.gds"
SCRIPT = ROOT / "layout" / "kazdel_delay.py"
B0_OFFSET = 8.48  # um, half a column pitch and half a row pitch, as the script states


def distance(a, b):
    return ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5


# KNOWN ANSWERS
def test_centroid():
    assert placement.centroid([(0.0, 0.0), (2.0, 0.0), (2.0, 4.0)]) == pytest.approx((4 / 3, 4 / 3), abs=1e-12)


def test_table_from_script(tmp_path):
    assert placement.table(SCRIPT) == ["2332", "3013", "31d3", "2332"]
    script = tmp_path / "script.py"
    script.write_text("CORE = ['2332']\n")
    with pytest.raises(ValueError):
        placement.table(script)


def test_grid_must_be_six_by_six():
    units = [(10.0 * c, 10.0 * r, "d") for r in range(6) for c in range(6)]
    assert placement.expected_bits(units, ["2332", "3013", "31d3", "2332"])[7] == "2"
    with pytest.raises(ValueError):
        placement.expected_bits(units[:-1], ["2332", "3013", "31d3", "2332"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        placement.unit_bits(tmp_path / "none.gds")


def test_unit_without_top_plate_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    for r in range(6):
        for c in range(6):
            cell.shapes(layout.layer(36, 0)).insert(db.DBox(10 * c, 10 * r, 10 * c + 8, 10 * r + 8))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(ValueError, match="no top plate"):
        placement.unit_bits(tmp_path / "bare.gds")


# THE DRAWN ELEMENT
def test_drawn_bits_match_the_table():
    misses, wanted, centre = placement.check(GDS, SCRIPT)
    assert misses == []
    for bit in "123":
        assert distance(wanted[bit], centre) < 0.01
    assert distance(wanted["0"], centre) == pytest.approx(B0_OFFSET, abs=0.01)


def test_rearranged_copy_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    with open(ROOT / "tests" / "faults" / "layout_rearranged_units.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], stdin=patch, cwd=tmp_path, check=True)
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(scratch))
    subprocess.run(["klayout", "-zz", "-r", "layout/kazdel_delay.py"], cwd=tmp_path, env=env, check=True,
                   capture_output=True)
    gds = tmp_path / "build" / "gds" / "kazdel_delay.gds"
    misses, wanted, _ = placement.check(gds, SCRIPT)
    assert [miss.split(":")[0] for miss in misses] == ["b0", "b1"]

    # b0 now switches the unit one column pitch (8.93 um plate and 1.6 um gap) to the right of its own
    (x, y, _), = [unit for unit in placement.unit_bits(gds) if unit[2] == "0"]
    assert x - wanted["0"][0] == pytest.approx(10.53, abs=0.01)
    assert y == pytest.approx(wanted["0"][1], abs=0.01)
