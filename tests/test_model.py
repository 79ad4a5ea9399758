import shutil

import numpy as np
import pytest

from kazdel import fit, model
from kazdel.waveform import MeasurementError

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
    assert found == pytest.approx(capacitance, rel=1e-9)


def test_linear_capacitor_with_a_varying_current():
    capacitance = 400e-15
    time = np.linspace(0, 300e-12, 3001)
    current = -3e-3 * np.sin(np.pi * time / 300e-12)
    voltage = VDD + np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))]) / capacitance
    assert fit.charge_capacitance(time, current, voltage, 20e-12, 250e-12) == pytest.approx(capacitance, rel=1e-6)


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_fails(tmp_path):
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
