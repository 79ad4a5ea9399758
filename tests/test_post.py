import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kazdel
from kazdel import post
from kazdel.waveform import MeasurementError, read_table
from synthetic import EDGE, impulse, power_mw, trigger, write_codes, write_impulse, write_power, write_table

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def run_post(folder, bench):
    # The post runs from the project's root as signoff starts it, with -P so that the root does not shadow
    # the kazdel these tests imported.
    package = str(Path(kazdel.__file__).resolve().parent.parent)
    result = subprocess.run([sys.executable, "-P", "-m", "kazdel.post", bench], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=package))
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures, result.stderr


def test_codes_known_delays(tmp_path):
    delays = 300e-12 + 10e-12 * np.arange(16)
    delays[8:] += 3e-12
    write_codes(tmp_path / "codes.txt", delays)
    code, figures, _ = run_post(tmp_path, "codes")
    assert code == 0
    assert float(figures["good_codes"]) == 16
    assert float(figures["full_scale_ps"]) == pytest.approx(153, abs=0.2)
    assert float(figures["lsb_ps"]) == pytest.approx(10.2, abs=0.02)
    lsb = 153 / 15
    assert float(figures["dnl_lsb"]) == pytest.approx(13 / lsb - 1, abs=0.02)
    assert float(figures["delay_code_00_ps"]) == pytest.approx(300, abs=0.2)


def test_codes_missing_impulse_is_not_measured(tmp_path):
    write_codes(tmp_path / "codes.txt", 300e-12 + 10e-12 * np.arange(16), drop=5)
    code, figures, error = run_post(tmp_path, "codes")
    assert float(figures["good_codes"]) == 14
    assert "full_scale_ps" not in figures and "dnl_lsb" not in figures
    assert "not measured" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run_post(tmp_path, "codes")
    assert code == 1 and not figures


def test_garbled_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text(" time v(trig_src) v(out) v(vdd)\n0 0 0 1.2\n1e-12 0 zz 1.2\n")
    code, figures, error = run_post(tmp_path, "codes")
    assert code == 1 and "not numbers" in error


def test_short_row_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" time v(trig_src) v(out) v(vdd)\n0 0 0 1.2\n1e-12 0 0\n")
    with pytest.raises(MeasurementError):
        read_table(path)


def test_unknown_bench_is_refused():
    assert post.main(["post", "nothing"]) == 2


# IMPULSE
@pytest.mark.parametrize("peaks, widths", [((0.5, 0.8), (100e-12, 230e-12)), ((0.8, 0.5), (230e-12, 100e-12)),
                                           ((0.5, 0.8), (230e-12, 100e-12)), ((0.8, 0.5), (100e-12, 230e-12))])
def test_impulse_takes_the_lowest_peak_and_the_worst_width(tmp_path, peaks, widths):
    write_impulse(tmp_path / "impulse.txt", peaks, widths)
    code, figures, _ = run_post(tmp_path, "impulse")
    assert code == 0
    assert float(figures["peak_code_00_v"]) == pytest.approx(peaks[0], abs=1e-3)
    assert float(figures["width_code_15_ps"]) == pytest.approx(widths[1] * 1e12, abs=0.5)
    assert float(figures["peak_v"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["width_ps"]) == pytest.approx(230, abs=0.5)


@pytest.mark.parametrize("widths", [(85e-12, 200e-12), (200e-12, 85e-12)])
def test_impulse_width_worst_on_the_low_side(tmp_path, widths):
    write_impulse(tmp_path / "impulse.txt", (0.7, 0.7), widths)
    code, figures, _ = run_post(tmp_path, "impulse")
    assert code == 0
    assert float(figures["width_ps"]) == pytest.approx(85, abs=0.5)


def test_impulse_missing_fails(tmp_path):
    write_impulse(tmp_path / "impulse.txt", (0.6, 0.0), (150e-12, 150e-12))
    code, figures, error = run_post(tmp_path, "impulse")
    assert code == 1 and "peak_v" not in figures and "no positive impulse" in error


# POWER
@pytest.mark.parametrize("drawn", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_power_takes_the_larger_code(tmp_path, drawn):
    write_power(tmp_path / "power.txt", drawn)
    code, figures, _ = run_post(tmp_path, "power")
    assert code == 0
    assert float(figures["power_code_00_mw"]) == pytest.approx(power_mw(drawn[0]), rel=1e-3)
    assert float(figures["power_code_15_mw"]) == pytest.approx(power_mw(drawn[1]), rel=1e-3)
    assert float(figures["power_mw"]) == pytest.approx(power_mw(7e-3), rel=1e-3)
    assert float(figures["trigger_rate_mhz"]) == pytest.approx(100, rel=1e-6)


def test_power_of_a_known_supply_current(tmp_path):
    # 50 uA idle and 6 mA for one tenth of each period at 1.2 V is 0.78 mW
    write_power(tmp_path / "power.txt", (6e-3, 6e-3))
    code, figures, _ = run_post(tmp_path, "power")
    assert float(figures["power_mw"]) == pytest.approx(0.78, rel=1e-3)


@pytest.mark.parametrize("drawn, idle", [((-4e-3, -7e-3), -50e-6), ((0.0, 0.0), 0.0), ((4e-3, -7e-3), 0.0)])
def test_power_that_is_not_positive_fails(tmp_path, drawn, idle):
    # The supply's current with the sign turned, or none at all
    write_power(tmp_path / "power.txt", drawn, idle=idle)
    code, figures, error = run_post(tmp_path, "power")
    assert code == 1 and "power_mw" not in figures and "not positive" in error


def test_power_needs_ten_edges(tmp_path):
    write_power(tmp_path / "power.txt", (4e-3, 7e-3))
    lines = (tmp_path / "power.txt").read_text().split("\n")
    (tmp_path / "power.txt").write_text("\n".join(lines[: len(lines) * 8 // 10]) + "\n")
    code, figures, error = run_post(tmp_path, "power")
    assert code == 1 and "power_mw" not in figures


# CODES, EVERY PRINTED FIGURE
# A bow of 0.1 n (15 - n) ps on 10 ps steps, code 6 late by 4 ps, code 11 2 ps earlier than code 10, and a second
# impulse after code 3. Full scale 150 ps, so the steps are 10 ps and the worst DNL is the step of -2 ps.
BOWED = 300e-12 + 10e-12 * np.arange(16) + 0.1e-12 * np.arange(16) * (15 - np.arange(16))
BOWED[6] += 4e-12
BOWED[11] = BOWED[10] - 2e-12


def write_bowed_codes(path):
    time = np.arange(0, 96e-9, 1e-12)
    rises = 3e-9 + 6e-9 * np.arange(16)
    output = np.zeros_like(time)
    for rise, value in zip(rises, BOWED):
        output = np.maximum(output, impulse(time, rise + EDGE / 2 + value, 0.5, 140e-12))
    output = np.maximum(output, impulse(time, rises[3] + EDGE / 2 + BOWED[3] + 1.5e-9, 0.4, 140e-12))
    write_table(path, {"time": time, "v(trig_src)": trigger(time, rises, 1.5e-9, VDD), "v(out)": output,
                       "v(vdd)": np.full_like(time, VDD)})


def test_codes_prints_every_figure(tmp_path):
    write_bowed_codes(tmp_path / "codes.txt")
    code, figures, error = run_post(tmp_path, "codes")
    assert code == 0 and not error
    assert len(figures) == 2 * 16 + 6
    for number, value in enumerate(BOWED):
        assert float(figures[f"impulses_code_{number:02d}"]) == (2 if number == 3 else 1)
        assert float(figures[f"delay_code_{number:02d}_ps"]) == pytest.approx(value * 1e12, abs=0.01)
    assert float(figures["good_codes"]) == 14
    assert float(figures["full_scale_ps"]) == pytest.approx(150, abs=0.01)
    assert float(figures["lsb_ps"]) == pytest.approx(10, abs=0.001)
    assert float(figures["nonpositive_steps"]) == 1
    assert float(figures["dnl_lsb"]) == pytest.approx(1.2, abs=1e-3)
    # code 6 at 369.4 ps against 360 ps on the endpoint line
    assert float(figures["inl_lsb"]) == pytest.approx(0.94, abs=1e-3)
