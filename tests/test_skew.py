from pathlib import Path

import numpy as np
import pytest

from kazdel import netlist, skew
from kazdel.model import model_channel
from kazdel.steering import steering
from kazdel.waveform import MeasurementError

VDD = 1.2
ROOT = Path(__file__).resolve().parent.parent
STEP = 0.5e-12
EDGES = (1e-9, 5e-9)


def ramp(time, middle, width, level):
    return level * np.clip((time - middle) / width + 0.5, 0, 1)


def impulse(time, start, level=0.8, rise=40e-12, flat=100e-12):
    """Trapezoid whose leading edge crosses half its peak at start + rise / 2."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise - flat) / rise, 0, 1)
    return level * (up - down)


def write_run(path, second, first=(300e-12,) * 4, drop=None, trigger=None):
    time = np.arange(0, 7e-9, STEP)
    source = ramp(time, EDGES[0], 100e-12, VDD) - ramp(time, EDGES[0] + 2e-9, 100e-12, VDD) + ramp(time, EDGES[1], 100e-12, VDD)
    if trigger is not None:
        source = trigger(source)
    columns = {"time": time, "v(trig_src)": source}
    for number in range(4):
        output = np.zeros_like(time)
        for edge, value in zip(EDGES, (first[number], second[number])):
            if value is not None:
                output += impulse(time, edge + value - 20e-12)
        columns[f"v(out{number})"] = output
    columns["v(vdd)"] = np.full_like(time, VDD)
    if drop:
        del columns[drop]
    lines = [" ".join(columns)] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_second_edge_delays(tmp_path):
    second = (410e-12, 456e-12, 504e-12, 552e-12)
    delays = skew.measure(write_run(tmp_path / "skew.txt", second))
    assert delays == pytest.approx(second, abs=0.01e-12)


def test_no_impulse_on_second_edge_fails(tmp_path):
    with pytest.raises(MeasurementError, match="channel 2"):
        skew.measure(write_run(tmp_path / "skew.txt", (410e-12, 456e-12, None, 552e-12)))


def test_no_impulse_on_first_edge_fails(tmp_path):
    with pytest.raises(MeasurementError, match="channel 0"):
        skew.measure(write_run(tmp_path / "skew.txt", (410e-12,) * 4, first=(None, 300e-12, 300e-12, 300e-12)))


def test_swapped_trigger_fails(tmp_path):
    with pytest.raises(MeasurementError):
        skew.measure(write_run(tmp_path / "skew.txt", (410e-12,) * 4, trigger=lambda source: VDD - source))


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="out3"):
        skew.measure(write_run(tmp_path / "skew.txt", (410e-12,) * 4, drop="v(out3)"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        skew.measure(tmp_path / "skew.txt")


def test_model_channel_swaps_only_the_element():
    channel = netlist.logical_lines((ROOT / "cells/kazdel_channel.spice").read_text())
    swapped = model_channel("\n".join(channel), "kazdel_channel").splitlines()
    changed = [(old, new) for old, new in zip(channel, swapped) if old != new]
    assert len(channel) == len(swapped)
    assert len(changed) == 1
    assert changed[0][0].split()[:-1] == changed[0][1].split()[:-1]
    assert changed[0][1].split()[-1] == "kazdel_delay_model"


@pytest.mark.parametrize("text", [
    ".subckt kazdel_channel a b\nxreceiver a b kazdel_receiver\n.ends\n",
    ".subckt kazdel_channel a b\nxdelay a b kazdel_former\n.ends\n",
    ".subckt kazdel_channel a b\nxdelay a b kazdel_delay\nxdelay b a kazdel_delay\n.ends\n",
])
def test_model_channel_needs_one_element(text):
    with pytest.raises(MeasurementError):
        model_channel(text, "kazdel_channel")


def test_missing_model_file_fails(tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    assert "kazdel_delay_model" not in skew.bench_text("tt", "transistors", tmp_path, ROOT)
    with pytest.raises(MeasurementError, match="model.spice"):
        skew.bench_text("tt", "model", tmp_path, ROOT)


def test_failed_run_gets_a_row():
    delays = np.array([410e-12, 456e-12, 504e-12, 552e-12])
    results = [skew.Result("tt", "model", delays, steering(delays)),
               skew.Result("ss_hot", "model", error="the model bench exited with 2")]
    text = skew.render(results, "Run note.")
    assert text.startswith("..") and "kazdel/skew.py" in text.splitlines()[0]
    assert "run failed, ``the model bench exited with 2``" in text
    assert "ss_hot, model" in text and "The run failed" in text
    assert "     - 46.00" in text and "     - 142.00" in text


def test_missed_row_fails_the_fit(tmp_path, monkeypatch):
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho 'row model_full_scale, missed: 6.1 percent (at most 5) at tt'\necho 'Not a sign-off.'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(fake))
    reason = skew.fit_model("tt", tmp_path / "tt")
    assert "exited with 1" in reason and "model_full_scale, missed" in reason


def test_every_run_failing_still_writes_the_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    assert skew.main(["skew", "--runs", str(tmp_path / "nothing")]) == 1
    text = (tmp_path / "doc" / "skew.rst").read_text()
    for corner in skew.CORNERS:
        assert f"{corner}, model" in text
    assert text.count("run failed") == 2 * (len(skew.CORNERS) + len(skew.TRANSISTOR_CORNERS))
    assert ".spiceinit is missing" in text


# WHOLE TABLE FROM KNOWN DELAYS
# Each corner and view with its own unequal steps, and the model at tt 10 to 1 ps early against the transistors.
KNOWN = {
    ("tt", "model"): (400e-12, 447e-12, 503e-12, 551e-12),
    ("tt", "transistors"): (410e-12, 456e-12, 504e-12, 552e-12),
    ("ss_hot", "model"): (500e-12, 560e-12, 625e-12, 690e-12),
    ("ss_cold", "model"): (560e-12, 630e-12, 700e-12, 775e-12),
    ("ff_cold", "model"): (350e-12, 385e-12, 423e-12, 455e-12),
}
LIGHT = 299792458.0


def degrees_for(slope):
    return np.degrees(np.arcsin(LIGHT * slope))


def known_line(delays):
    """Least-squares slope against x_k = k d, and each element's residual, for four elements."""
    delays = np.array(delays)
    offsets = np.arange(4) - 1.5
    slope = float(offsets @ delays) / 5 / skew.SPACING
    return slope, delays - delays.mean() - slope * skew.SPACING * offsets


def list_tables(text):
    tables, current = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
        elif line.startswith("   * - "):
            current.append([line[7:]])
        elif line.startswith("     - "):
            current[-1].append(line[7:])
    return tables


def test_table_from_known_delays(tmp_path, monkeypatch):
    def simulate(corner, view, run, root):
        folder = run / "skew" / view
        folder.mkdir(parents=True, exist_ok=True)
        return skew.measure(write_run(folder / "skew.txt", KNOWN[corner, view]))

    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(skew, "simulate", simulate)
    assert skew.main(["skew", "--runs", str(tmp_path / "runs")]) == 0
    text = (tmp_path / "doc" / "skew.rst").read_text()
    steering_rows, *channel_tables = list_tables(text)

    order = [(corner, view) for corner in skew.CORNERS for view in ("model", "transistors") if (corner, view) in KNOWN]
    assert [row[:2] for row in steering_rows[1:]] == [[corner, skew.VIEWS[view]] for corner, view in order]
    assert len(channel_tables) == len(order)
    for row, rows, key in zip(steering_rows[1:], channel_tables, order):
        delays = KNOWN[key]
        slope, residuals = known_line(delays)
        assert float(row[2]) == pytest.approx(degrees_for(slope), abs=0.006), key
        assert float(row[3]) == pytest.approx(degrees_for(slope / 5), abs=0.0006), key
        pairs = [degrees_for((later - earlier) / skew.SPACING) for earlier, later in zip(delays, delays[1:])]
        assert [float(cell) for cell in row[4:7]] == pytest.approx(pairs, abs=0.006), key
        assert row[7] == "measured"
        for number, cells in enumerate(rows[1:]):
            assert cells[:2] == [str(number), f"{skew.CODES[number]:04b}"]
            assert float(cells[2]) == pytest.approx(delays[number] * 1e12, abs=0.006)
            assert float(cells[3]) == pytest.approx((delays[number] - delays[0]) * 1e12, abs=0.006)
            assert float(cells[4]) == pytest.approx(residuals[number] * 1e12, abs=0.006)
            assert float(cells[5]) == pytest.approx(360 * 4e9 * residuals[number], abs=0.006)

    model_angle = degrees_for(known_line(KNOWN["tt", "model"])[0])
    transistor_angle = degrees_for(known_line(KNOWN["tt", "transistors"])[0])
    assert model_angle - transistor_angle > 0
    assert (f"differ from the transistors' by -10.00 to -1.00 ps, and its angle by {model_angle - transistor_angle:+.2f} "
            "degrees") in " ".join(text.split())
