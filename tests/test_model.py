import shutil

import numpy as np
import pytest

from kazdel import fit, model
from kazdel.waveform import MeasurementError
from synthetic import EDGE, impulse, trigger

VDD = 1.2
UP = {"vt": 0.42, "s": 0.05, "k": 4e-3, "alpha": 1.4, "vk0": 0.1, "vk1": 0.35, "m": 2.8, "lam": 0.15}
DOWN = {"vt": 0.38, "s": 0.05, "k": 4.2e-3, "alpha": 1.25, "vk0": 0.05, "vk1": 0.5, "m": 4.0, "lam": 0.1}


def grid():
    axis = np.linspace(0, VDD, 25)
    return np.meshgrid(axis, axis, indexing="ij")


# CHARGE OVER A SWING
def test_linear_capacitor_charged_by_known_current():
    capacitance, current = 150e-15, -2e-3
    time = np.linspace(0, 100e-12, 401)
    voltage = VDD + current * time / capacitance
    found = fit.charge_capacitance(time, np.full_like(time, current), voltage, 10e-12, 60e-12)
    assert found == pytest.approx(capacitance, rel=1e-9, abs=0)


def test_linear_capacitor_with_a_varying_current():
    capacitance = 400e-15
    time = np.linspace(0, 300e-12, 3001)
    current = -3e-3 * np.sin(np.pi * time / 300e-12)
    voltage = VDD + np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))]) / capacitance
    assert fit.charge_capacitance(time, current, voltage, 20e-12, 250e-12) == pytest.approx(capacitance, rel=1e-6, abs=0)


def test_swing_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        fit.charge_capacitance(time, np.ones(11), time, 0.5e-9, 2e-9)


def test_flat_voltage_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        fit.charge_capacitance(time, np.ones(11), np.ones(11), 0.1e-9, 0.9e-9)


def test_bilinear_is_exact_on_a_plane():
    x, y = np.linspace(0, 1, 5), np.linspace(0, 2, 7)
    table = 3 * x[None, :] - 2 * y[:, None] + 1
    assert fit.bilinear(x, y, table, np.array([0.33, 0.9]), np.array([1.7, 0.2])) == pytest.approx([0.99 - 3.4 + 1, 2.7 - 0.4 + 1])


# INVERTER FITS
def test_inverter_fit_gives_back_its_own_table():
    vin, vout = grid()
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    pull_up, pull_down, error = fit.fit_inverter(vin, vout, current, VDD)
    assert error < 0.01
    assert np.max(np.abs(fit.inverter(vin, vout, VDD, pull_up, pull_down) - current)) < 0.01 * np.max(np.abs(current))


def test_inverter_table_with_swapped_columns_is_caught():
    vin, vout = grid()
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    with pytest.raises(MeasurementError, match="swapped"):
        fit.fit_inverter(vout, vin, current, VDD)


def test_inverter_table_of_the_wrong_sign_is_caught():
    vin, vout = grid()
    with pytest.raises(MeasurementError):
        fit.fit_inverter(vin, vout, -fit.inverter(vin, vout, VDD, UP, DOWN), VDD)


def test_inverter_table_with_a_nan_is_caught():
    vin, vout = grid()
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    current[3, 4] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit_inverter(vin, vout, current, VDD)


def test_reset_fit_gives_back_its_own_table():
    vin, vout = grid()
    known = {"k": 4e-4, "vt": 0.5, "s": 0.02, "vk": 0.2, "m": 2.0}
    current = fit.reset(vin, vout, **known)
    found, error = fit.fit_reset(vin, vout, current)
    assert error < 0.02


def test_reset_with_swapped_columns_is_caught():
    vin, vout = grid()
    current = fit.reset(vin, vout, 4e-4, 0.5, 0.02, 0.2, 2.0)
    with pytest.raises(MeasurementError, match="swapped"):
        fit.fit_reset(vout, vin, current)


def test_least_squares_finds_a_line():
    x = np.linspace(0, 1, 20)
    found, cost = fit.levenberg_marquardt(lambda p: p[0] * x + p[1] - (2 * x - 0.5), [0.0, 0.0])
    assert found == pytest.approx([2, -0.5], abs=1e-6)


# RUNS
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_sweep(tmp_path / "inv1.txt")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "inv1.txt"
    path.write_text(" v-sweep i(vline)\n 0.0 1e-3\n 0.05 nan-ish\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(path)


def test_sweep_without_a_current_fails(tmp_path):
    path = tmp_path / "inv1.txt"
    path.write_text(" v-sweep v(line)\n 0.0 1.2\n 0.05 1.1\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(path)


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the failing run cannot be made")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.ngspice(tmp_path, "broken", "r1 a 0 1k\nx1 a b nosuchcell", "op")


def test_channel_variants_swap_only_the_element():
    channel = (".subckt kazdel_channel trig out b0 b1 b2 b3 vdd vss\n"
               "xreceiver trig rx vdd vss kazdel_receiver\n"
               "xdelay rx dly line b0 b1 b2 b3 vdd vss kazdel_delay\n"
               "xformer dly pulse vdd vss kazdel_former\n.ends kazdel_channel\n")
    swapped = model.model_channel(channel)
    assert "xdelay rx dly line b0 b1 b2 b3 vdd vss kazdel_delay_model" in swapped
    assert "xformer dly pulse vdd vss kazdel_former" in swapped
    probed = model.probe_channel(channel)
    assert "xdelay in_element dly_element line b0 b1 b2 b3 vdd vss kazdel_delay" in probed
    assert "vprobe_in rx in_element 0" in probed and "vprobe_out dly_element dly 0" in probed
    with pytest.raises(MeasurementError):
        model.model_channel(channel.replace("xdelay", "xother"))


def test_drive_is_odd_in_its_drain_voltage():
    vd = np.linspace(0, 5, 51)
    forward = fit.drive(VDD, vd, **UP)
    assert np.allclose(fit.drive(VDD, -vd, **UP), -forward)
    assert np.all(forward[1:] > 0)


# ONE CODE ON A SYNTHETIC RC LINE
# INV1 is a conductance switched by its input, (CONDUCTANCE / vdd) * vin * (line + OFFSET), and INV2 and the reset
# are bilinear too, so the tables interpolate exactly and the line's waveform is known in closed form.
LINE_C, INPUT_C, OUTPUT_C = 500e-15, 20e-15, 35e-15
CONDUCTANCE, OFFSET = 1 / 300, 0.6
INPUT_AT, INPUT_TAU = 4.65e-9, 20e-12
OUTPUT_AT, OUTPUT_TAU = 4.71e-9, 15e-12
DELAY = 700e-12


def rc_tables():
    axis = np.linspace(0, VDD, 25)
    outer, inner = np.meshgrid(axis, axis, indexing="ij")
    inv1 = -CONDUCTANCE / VDD * outer * (inner + OFFSET)  # [in, line]
    inv2 = 2e-3 * (VDD - outer) * (VDD - inner) / VDD - 1e-4 * inner  # [line, out]
    reset = -5e-4 * (VDD - outer) * inner / VDD  # [in, out]
    return axis, {"inv1": inv1, "inv2": inv2, "reset": reset}


def rc_line(plate_gap=0.3):
    time = np.arange(0, model.STOP, 1e-12)
    u = (time - INPUT_AT) / INPUT_TAU
    vin = VDD / 2 * (1 + np.tanh(u))
    # The input's capacitance grows with its voltage, so the swing it is taken over matters
    input_current = INPUT_C * (1 + vin / VDD) * VDD / (2 * INPUT_TAU) / np.cosh(u) ** 2
    # integral of vin / vdd from the start
    share = INPUT_TAU * (u + np.logaddexp(u, -u)) / 2
    line = (VDD + OFFSET) * np.exp(-CONDUCTANCE / LINE_C * share) - OFFSET
    w = (time - OUTPUT_AT) / OUTPUT_TAU
    vout = VDD / 2 * (1 + np.tanh(w))
    into_out = OUTPUT_C * VDD / (2 * OUTPUT_TAU) / np.cosh(w) ** 2
    inv2 = 2e-3 * (VDD - line) * (VDD - vout) / VDD - 1e-4 * vout
    reset = -5e-4 * (VDD - vin) * vout / VDD
    source = trigger(time, [model.MEASURED], 1.5e-9, VDD)
    return {"time": time, "v(trig_src)": source, "v(xdut.in_element)": vin, "v(xdut.line)": line,
            "v(xdut.dly_element)": vout, "v(out)": impulse(time, model.MEASURED + EDGE / 2 + DELAY, 0.6, 140e-12),
            "v(xdut.xdelay.xs0.plate)": line + plate_gap * (VDD - line) / VDD,
            model.PROBE_CURRENTS[0]: input_current, model.PROBE_CURRENTS[1]: inv2 + reset - into_out}


def test_rc_line_gives_its_capacitances_and_delay():
    axis, tables = rc_tables()
    wave = rc_line()
    found = model.analyse_code(wave, 15, VDD, axis, tables, "xdut.xdelay.xs0.plate")
    crossing = float(np.interp(OUTPUT_AT, wave["time"], wave["v(xdut.line)"]))
    assert found["line"] == pytest.approx(LINE_C, rel=2e-3, abs=0)
    # 5 to 95 percent of the swing, so the mean of 1 + v / vdd is 1.5
    assert found["input"] == pytest.approx(1.5 * INPUT_C, rel=2e-3, abs=0)
    assert found["output"] == pytest.approx(OUTPUT_C, rel=2e-3, abs=0)
    assert found["delay"] == pytest.approx(DELAY, abs=0.1e-12)
    assert found["crossing"] == pytest.approx(crossing, abs=1e-4)
    assert 0.3 < crossing < 0.9
    assert found["plate_gap"] == pytest.approx(0.3 * (VDD - crossing) / VDD, abs=1e-4)


def test_rc_line_without_a_plate():
    axis, tables = rc_tables()
    found = model.analyse_code(rc_line(), 3, VDD, axis, tables, None)
    assert "plate_gap" not in found and found["line"] == pytest.approx(LINE_C, rel=2e-3, abs=0)


def test_rc_line_with_swapped_tables_is_not_its_capacitance():
    axis, tables = rc_tables()
    swapped = {name: table.T for name, table in tables.items()}
    found = model.analyse_code(rc_line(), 15, VDD, axis, swapped, None)
    assert abs(found["line"] / LINE_C - 1) > 0.05


def test_rc_line_whose_output_never_rises_fails():
    axis, tables = rc_tables()
    wave = rc_line()
    wave["v(xdut.dly_element)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="dly never rises"):
        model.analyse_code(wave, 15, VDD, axis, tables, None)


def test_rc_line_with_two_impulses_fails():
    axis, tables = rc_tables()
    wave = rc_line()
    wave["v(out)"] = wave["v(out)"] + impulse(wave["time"], model.STOP - 200e-12, 0.6, 140e-12)
    with pytest.raises(MeasurementError, match="2 impulses"):
        model.analyse_code(wave, 15, VDD, axis, tables, None)


# FULL-SCALE ERROR
@pytest.mark.parametrize("model_scale, expected", [(156e-12, 0.04), (144e-12, 0.04), (150e-12, 0.0), (75e-12, 0.5)])
def test_full_scale_error_is_a_magnitude(model_scale, expected):
    assert model.full_scale_error(model_scale, 150e-12) == pytest.approx(expected, abs=1e-12)


def test_full_scale_error_needs_a_positive_reference():
    with pytest.raises(MeasurementError):
        model.full_scale_error(150e-12, -150e-12)
    with pytest.raises(MeasurementError):
        model.full_scale_error(150e-12, 0.0)


def report_figures(model_scale):
    transistor = 400e-12 + 10e-12 * np.arange(16)
    modelled = 400e-12 + model_scale / 15 * np.arange(16)
    measured = {code: {"delay": value, "crossing": 0.55, "plate_gap": 0.19} for code, value in enumerate(transistor)}
    parameters = {"c0": 300e-15, "cu": 120e-15, "cq": 0.2e-15, "cin": 20e-15, "cout": 35e-15}
    errors = {"line": 0.01, "stage_one": 0.02, "stage_two": 0.03, "reset": 0.04}
    lines = model.report(measured, dict(enumerate(modelled)), parameters, errors)
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("model_scale", [156e-12, 144e-12])
def test_report_prints_the_error_either_side(model_scale):
    figures = report_figures(model_scale)
    assert float(figures["transistor_full_scale_ps"]) == pytest.approx(150, abs=0.01)
    assert float(figures["full_scale_ps"]) == pytest.approx(model_scale * 1e12, abs=0.01)
    assert float(figures["full_scale_error_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["line_unit_ff"]) == pytest.approx(123, abs=0.001)
    assert float(figures["plate_gap_v"]) == pytest.approx(0.19)
    assert float(figures["model_dnl_lsb"]) == pytest.approx(0, abs=1e-3)
