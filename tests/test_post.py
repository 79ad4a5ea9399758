import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kazdel import post
from kazdel.waveform import MeasurementError, read_table
from synthetic import write_codes

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def run_post(folder, bench):
    result = subprocess.run([sys.executable, "-m", "kazdel.post", bench], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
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
