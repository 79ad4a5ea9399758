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


def test_report_prints_each_fit_figure_from_its_own_source():
    figures = report_figures(156e-12)
    expected = {"line_c0_ff": 300, "line_cu_ff": 120, "line_cq_ff": 0.2, "line_unit_ff": 123, "line_fit_error_lsb": 0.01,
                "input_c_ff": 20, "output_c_ff": 35, "stage_one_fit_error_pct": 2, "stage_two_fit_error_pct": 3,
                "reset_fit_error_pct": 4, "line_crossing_v": 0.55, "plate_gap_v": 0.19}
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("model_scale", [156e-12, 144e-12])
def test_report_prints_the_error_either_side(model_scale):
    figures = report_figures(model_scale)
    assert float(figures["transistor_full_scale_ps"]) == pytest.approx(150, abs=0.01)
    assert float(figures["full_scale_ps"]) == pytest.approx(model_scale * 1e12, abs=0.01)
    assert float(figures["full_scale_error_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["line_unit_ff"]) == pytest.approx(123, abs=0.001)
    assert float(figures["plate_gap_v"]) == pytest.approx(0.19)
    assert float(figures["model_dnl_lsb"]) == pytest.approx(0, abs=1e-3)


# WHOLE BENCH ON A SYNTHETIC ELEMENT
# INV1, INV2 and the reset are tables of the model's own equations, and each code's line is integrated through
# INV1's interpolated table into a capacitance that grows by 40 percent of itself over the supply. The line is
# read from vdd to CROSSING, the same swing at every code, so the fitted line capacitance is the code's own times
# SWING_SHARE. dly rises where the line reaches CROSSING. Each code's priming edge is that of code 15 - n, with
# its own delay, so a figure taken from the priming edge shows.
DOWN_TWO = dict(DOWN, k=2.5e-3)
RESET_DRIVE = {"k": 4e-4, "vt": 0.5, "s": 0.02, "vk": 0.2, "m": 2.0}
C0, CU, CQ = 300e-15, 120e-15, 1.5e-15
BOW, CROSSING, PLATE_GAP = 0.4, 0.6, 0.3
SWING_SHARE = 1 + BOW * ((VDD + CROSSING) / 2 / VDD - 0.5)
NUMBERS = np.arange(16)
ELEMENT_DELAYS = 400e-12 + 12e-12 * NUMBERS + 0.2e-12 * NUMBERS * (15 - NUMBERS)
ELEMENT_DELAYS[9] += 3e-12
MODEL_DELAYS = 402e-12 + 11e-12 * NUMBERS
MODEL_DELAYS[4] -= 2e-12
PRIMING_SHIFT = 25e-12
CODES_ALL = list(model.CODES)


def element_tables():
    axis = np.linspace(0, VDD, 25)
    outer, inner = np.meshgrid(axis, axis, indexing="ij")
    return axis, {"inv1": fit.inverter(outer, inner, VDD, UP, DOWN),
                  "inv2": fit.inverter(outer, inner, VDD, UP, DOWN_TWO),
                  "reset": fit.inverter(np.full_like(outer, VDD), inner, VDD, UP, DOWN_TWO) - fit.reset(outer, inner, **RESET_DRIVE)}


def integrated_lines(time, vin, axis, inv1):
    """Every code's line under INV1's interpolated current, by fourth-order Runge-Kutta on the time grid."""
    capacitance = C0 + CU * NUMBERS + CQ * NUMBERS ** 2
    step = time[1] - time[0]
    middle = np.interp(time[:-1] + step / 2, time, vin)

    def slope(line, level):
        return fit.bilinear(axis, axis, inv1, line, np.full_like(line, level)) / (capacitance * (1 + BOW * (line / VDD - 0.5)))

    lines = np.empty((time.size, 16))
    lines[0] = VDD
    for index in range(time.size - 1):
        line = lines[index]
        k1 = slope(line, vin[index])
        k2 = slope(line + step / 2 * k1, middle[index])
        k3 = slope(line + step / 2 * k2, middle[index])
        k4 = slope(line + step * k3, vin[index + 1])
        lines[index + 1] = line + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return lines


def element_waves(axis, table):
    """Each code's probe waveforms over two trigger edges."""
    # One edge computed on a grid that runs past the stop, so that the priming edge can be cut from it
    time = np.arange(0, model.MEASURED + model.PERIOD / 2 + 0.5e-12, 1e-12)
    u = (time - INPUT_AT) / INPUT_TAU
    vin = VDD / 2 * (1 + np.tanh(u))
    input_current = INPUT_C * (1 + vin / VDD) * VDD / (2 * INPUT_TAU) / np.cosh(u) ** 2
    lines = integrated_lines(time, vin, axis, table["inv1"])
    edges = {}
    for code in CODES_ALL:
        line = lines[:, code]
        at = float(np.interp(-CROSSING, -line, time))
        w = (time - at) / OUTPUT_TAU
        vout = VDD / 2 * (1 + np.tanh(w))
        into_out = OUTPUT_C * VDD / (2 * OUTPUT_TAU) / np.cosh(w) ** 2
        reset_share = fit.bilinear(axis, axis, table["reset"], vout, vin) - fit.bilinear(axis, axis, table["reset"], vout, np.full_like(vin, VDD))
        edges[code] = {"v(xdut.in_element)": vin, "v(xdut.line)": line, "v(xdut.dly_element)": vout,
                       "v(xdut.xdelay.xs0.plate)": line + PLATE_GAP * (VDD - line) / VDD,
                       model.PROBE_CURRENTS[0]: input_current,
                       model.PROBE_CURRENTS[1]: fit.bilinear(axis, axis, table["inv2"], vout, line) + reset_share - into_out}

    # The priming edge is the measured one of code 15 - n, one period earlier
    cut = int(round((model.MEASURED - model.PERIOD / 2) / 1e-12))
    shift = int(round(model.PERIOD / 1e-12))
    count = int(round(model.STOP / 1e-12)) + 1
    stop = time[:count]
    source = trigger(stop, [model.PRIME, model.MEASURED], 2e-9, VDD)
    waves = {}
    for code in CODES_ALL:
        other = 15 - code
        wave = {"time": stop, "v(trig_src)": source}
        for name in edges[code]:
            wave[name] = np.concatenate([edges[other][name][shift:shift + cut], edges[code][name][cut:count]])
        wave["v(out)"] = (impulse(stop, model.PRIME + EDGE / 2 + ELEMENT_DELAYS[other], 0.6, 140e-12)
                          + impulse(stop, model.MEASURED + EDGE / 2 + ELEMENT_DELAYS[code], 0.6, 140e-12))
        waves[code] = wave
    return waves


def model_waves():
    time = np.arange(0, model.STOP + 0.5e-12, 1e-12)
    source = trigger(time, [model.PRIME, model.MEASURED], 2e-9, VDD)
    waves = {}
    for code in CODES_ALL:
        out = (impulse(time, model.PRIME + EDGE / 2 + MODEL_DELAYS[code] + PRIMING_SHIFT, 0.6, 140e-12)
               + impulse(time, model.MEASURED + EDGE / 2 + MODEL_DELAYS[code], 0.6, 140e-12))
        waves[code] = {"time": time, "v(trig_src)": source, "v(out)": out,
                       "v(xdut.line)": np.full_like(time, VDD), "v(xdut.dly)": np.zeros_like(time)}
    return waves


@pytest.fixture(scope="module")
def bench_lines():
    axis, table = element_tables()
    measured = model.measure(element_waves(axis, table), VDD, axis, table, "xdut.xdelay.xs0.plate")
    parameters, errors = model.fit_model(axis, table, measured, VDD)
    modelled = {code: model.model_delay(wave, code, VDD) for code, wave in model_waves().items()}
    return model.report(measured, modelled, parameters, errors)


def test_bench_prints_every_figure(bench_lines):
    printed = dict(line.split(" = ") for line in bench_lines)
    assert len(printed) == len(bench_lines) == 2 * 16 + 16
    for code in CODES_ALL:
        assert float(printed[f"delay_code_{code:02d}_ps"]) == pytest.approx(ELEMENT_DELAYS[code] * 1e12, abs=0.01)
        assert float(printed[f"model_delay_code_{code:02d}_ps"]) == pytest.approx(MODEL_DELAYS[code] * 1e12, abs=0.01)
    assert float(printed["line_c0_ff"]) == pytest.approx(SWING_SHARE * C0 * 1e15, rel=2e-4)
    assert float(printed["line_cu_ff"]) == pytest.approx(SWING_SHARE * CU * 1e15, rel=2e-4)
    assert float(printed["line_cq_ff"]) == pytest.approx(SWING_SHARE * CQ * 1e15, rel=2e-3)
    assert float(printed["line_unit_ff"]) == pytest.approx(SWING_SHARE * (CU + 15 * CQ) * 1e15, rel=2e-4)
    assert float(printed["line_fit_error_lsb"]) == 0
    assert float(printed["input_c_ff"]) == pytest.approx(1.5 * INPUT_C * 1e15, rel=2e-4)
    assert float(printed["output_c_ff"]) == pytest.approx(OUTPUT_C * 1e15, rel=2e-4)
    # The tables are the fitted equations themselves
    for name in ("stage_one", "stage_two", "reset"):
        assert float(printed[f"{name}_fit_error_pct"]) == 0
    assert float(printed["line_crossing_v"]) == pytest.approx(CROSSING, abs=2e-4)
    assert float(printed["plate_gap_v"]) == pytest.approx(PLATE_GAP * (VDD - CROSSING) / VDD, abs=2e-4)
    assert float(printed["transistor_full_scale_ps"]) == pytest.approx(180, abs=0.01)
    assert float(printed["full_scale_ps"]) == pytest.approx(165, abs=0.01)
    # the model's steps are 11 ps with code 4 2 ps early, 9 and 13 ps against 11
    assert float(printed["model_dnl_lsb"]) == pytest.approx(2 / 11, abs=2e-4)
    assert float(printed["full_scale_error_pct"]) == pytest.approx(15 / 180 * 100, abs=0.01)
