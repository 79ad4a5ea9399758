import pytest

from kazdel import crossings
from kazdel.waveform import MeasurementError


def runs(tmp_path, lines):
    for bench in ("codes", "timing"):
        for corner in ("hot", "cold"):
            folder = tmp_path / f"{bench}-{corner}" / "spec"
            folder.mkdir(parents=True)
            text = "row,where,value,unit,netlist\n" + "".join(line.format(corner=corner) for line in lines[bench])
            (folder / "values.csv").write_text(text)


def test_rows_land_under_their_own_crossing(tmp_path):
    runs(tmp_path, {"codes": ["full_scale,{corner},120,ps,layout\n"],
                    "timing": ["timing_edges,{corner},16,edges,layout\n", "timing_edges,tt,3,edges,layout\n"]})
    table = crossings.collect(tmp_path, ("codes", "timing"), ("hot", "cold"))
    assert table == {"full_scale": {"hot": 120.0, "cold": 120.0}, "timing_edges": {"hot": 16.0, "cold": 16.0}}
    text = crossings.markdown(table, ("hot", "cold"))
    assert text.splitlines()[2] == "| full_scale | 120 | 120 |"


def test_a_missing_or_empty_run_fails(tmp_path):
    runs(tmp_path, {"codes": ["full_scale,tt,120,ps,layout\n"], "timing": ["timing_edges,{corner},16,edges,layout\n"]})
    with pytest.raises(MeasurementError):
        crossings.collect(tmp_path, ("codes",), ("hot",))
    with pytest.raises(MeasurementError):
        crossings.collect(tmp_path, ("timing", "impulse"), ("hot",))
    (tmp_path / "timing-hot" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ntiming_edges,hot,x,edges,layout\n")
    with pytest.raises(MeasurementError):
        crossings.collect(tmp_path, ("timing",), ("hot",))
