import numpy as np
import pytest

from kazdel import sensitivity
from kazdel.waveform import MeasurementError
from synthetic import write_codes


def write_run(folder, vdd, temp, delays, drop=None):
    """A codes run folder: its deck's corner lines and one triangular impulse after each rising trigger."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"KAZDEL channel\n.temp {temp}\n.param vdd={vdd}\n.end\n")
    write_codes(folder / "codes.txt", delays, drop, vdd)


def delays_at(code_0, code_15):
    return np.linspace(code_0, code_15, 16)


def test_supply_slope_known_answer(tmp_path):
    # 0.6 ps/mV at code 0 and 0.7 ps/mV at code 15, delay falling as the supply rises
    for vdd in (1.08, 1.2, 1.32):
        offset = (vdd - 1.2) * 1e3
        write_run(tmp_path / "spec" / "codes" / f"tt_vdd_{vdd}", vdd, 27,
                  delays_at((410 - 0.6 * offset) * 1e-12, (550 - 0.7 * offset) * 1e-12))
    figures = sensitivity.report(sensitivity.sweep_points(tmp_path))
    assert figures["code_00"] == pytest.approx(-0.6, abs=0.005)
    assert figures["code_15"] == pytest.approx(-0.7, abs=0.005)
    assert figures["full_scale"] == pytest.approx(-0.1, abs=0.005)


def test_temperature_slope_sign_and_order(tmp_path):
    # Folders named against the temperature order, so the slope must follow the decks
    for name, temp in zip("abc", (85, 27, -40)):
        write_run(tmp_path / "spec" / "codes" / name, 1.2, temp,
                  delays_at((400 + 0.5 * temp) * 1e-12, (540 + 0.8 * temp) * 1e-12))
    figures = sensitivity.report(sensitivity.sweep_points(tmp_path))
    assert figures["code_00"] == pytest.approx(0.5, abs=0.005)
    assert figures["code_15"] == pytest.approx(0.8, abs=0.005)


def test_slope_is_least_squares():
    assert sensitivity.slope([0, 1, 2], [0, 1, 5]) == pytest.approx(2.5)
    assert sensitivity.slope([2, 1, 0], [5, 1, 0]) == pytest.approx(2.5)


def test_sweep_of_both_quantities_is_refused(tmp_path):
    write_run(tmp_path / "spec" / "codes" / "a", 1.08, -40, delays_at(500e-12, 650e-12))
    write_run(tmp_path / "spec" / "codes" / "b", 1.32, 85, delays_at(350e-12, 480e-12))
    with pytest.raises(MeasurementError):
        sensitivity.report(sensitivity.sweep_points(tmp_path))


def test_missing_impulse_fails(tmp_path):
    write_run(tmp_path / "spec" / "codes" / "a", 1.08, 27, delays_at(500e-12, 650e-12))
    write_run(tmp_path / "spec" / "codes" / "b", 1.32, 27, delays_at(350e-12, 480e-12), drop=15)
    with pytest.raises(MeasurementError):
        sensitivity.sweep_points(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        sensitivity.sweep_points(tmp_path)
    write_run(tmp_path / "spec" / "codes" / "a", 1.08, 27, delays_at(500e-12, 650e-12))
    write_run(tmp_path / "spec" / "codes" / "b", 1.32, 27, delays_at(350e-12, 480e-12))
    (tmp_path / "spec" / "codes" / "b" / "run.sp").write_text("KAZDEL channel\n.end\n")
    with pytest.raises(MeasurementError):
        sensitivity.sweep_points(tmp_path)
    assert sensitivity.main(["sensitivity", str(tmp_path / "absent")]) == 1


def test_supply_in_data_must_match_the_deck(tmp_path):
    write_run(tmp_path / "spec" / "codes" / "a", 1.08, 27, delays_at(500e-12, 650e-12))
    write_run(tmp_path / "spec" / "codes" / "b", 1.32, 27, delays_at(350e-12, 480e-12))
    (tmp_path / "spec" / "codes" / "b" / "run.sp").write_text("KAZDEL channel\n.temp 27\n.param vdd=1.2\n.end\n")
    with pytest.raises(MeasurementError):
        sensitivity.sweep_points(tmp_path)
