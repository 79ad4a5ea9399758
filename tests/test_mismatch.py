import numpy as np
import pytest

from kazdel import mismatch
from kazdel.waveform import MeasurementError

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, dnl, extra=""):
    lines = [HEADER, "dnl,tt,0.2,LSB,schematic\n"]
    lines += [f"dnl_mismatch,tt sample {n + 1},{value},LSB,schematic\n" for n, value in enumerate(dnl)]
    lines += [f"steps_positive_mismatch,tt sample {n + 1},0.0,steps,schematic\n" for n in range(len(dnl))]
    path.write_text("".join(lines) + extra)
    return path


def test_known_statistics(tmp_path):
    values = [0.10, 0.30, 0.20, 0.25]
    path = write_values(tmp_path / "values.csv", values)
    figures = mismatch.summary(mismatch.sample_values(path, "dnl_mismatch"))
    assert figures["mean"] == pytest.approx(0.2125)
    assert figures["sigma"] == pytest.approx(np.std(values, ddof=1))
    assert figures["worst"] == pytest.approx(0.30) and figures["worst_sample"] == 2


def test_worst_in_both_orders(tmp_path):
    forward = mismatch.summary(mismatch.sample_values(write_values(tmp_path / "a.csv", [0.1, 0.4]), "dnl_mismatch"))
    backward = mismatch.summary(mismatch.sample_values(write_values(tmp_path / "b.csv", [0.4, 0.1]), "dnl_mismatch"))
    assert forward["worst"] == backward["worst"] == pytest.approx(0.4)
    assert (forward["worst_sample"], backward["worst_sample"]) == (2, 1)


def test_nominal_row_is_not_a_sample(tmp_path):
    path = write_values(tmp_path / "values.csv", [0.1, 0.2])
    assert mismatch.sample_values(path, "dnl_mismatch").tolist() == [0.1, 0.2]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.sample_values(tmp_path / "absent.csv", "dnl_mismatch")
    garbled = write_values(tmp_path / "garbled.csv", [0.1, 0.2], "dnl_mismatch,tt sample 3,nan?,LSB,schematic\n")
    with pytest.raises(MeasurementError):
        mismatch.sample_values(garbled, "dnl_mismatch")
    with pytest.raises(MeasurementError):
        mismatch.sample_values(write_values(tmp_path / "none.csv", []), "dnl_mismatch")
    with pytest.raises(MeasurementError):
        mismatch.summary([0.1, float("nan")])
