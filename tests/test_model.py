import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kazdel import fit, model, spice
from kazdel.waveform import MeasurementError, read_table
from synthetic import EDGE, impulse, trigger
from verilog_a import compile_module

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
UP = {"vt": 0.42, "s": 0.05, "k": 4e-3, "alpha": 1.4, "vk0": 0.1, "vk1": 0.35, "m": 2.8, "lam": 0.15, "dibl": 0.04, "theta": 0.25}
DOWN = {"vt": 0.38, "s": 0.05, "k": 4.2e-3, "alpha": 1.25, "vk0": 0.05, "vk1": 0.5, "m": 4.0, "lam": 0.1, "dibl": 0.06, "theta": 0.35}
SWITCH = {"vt": 0.38, "s": 0.045, "k": 0.6e-3, "alpha": 1.35, "vk0": 0.06, "vk1": 0.45, "m": 2.2, "lam": 0.08, "dibl": 0.05,
          "theta": 0.2}
KEEPER = {"vt": 0.41, "s": 0.05, "k": 0.12e-3, "alpha": 1.3, "vk0": 0.08, "vk1": 0.5, "m": 2.0, "lam": 0.1, "dibl": 0.03, "theta": 0.4}


def single_threaded(folder):
    # model.ngspice sets no thread count, so ngspice reads one from the folder's .spiceinit
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def grid(points=25):
    axis = np.linspace(0, VDD, points)
    return np.meshgrid(axis, axis, indexing="ij")


# INVERTER FITS
def test_inverter_fit_gives_back_its_own_table():
    vin, vout = grid()
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    pull_up, pull_down, error = fit.fit_inverter(vin, vout, current, VDD)
    assert error < 0.01
    assert np.max(np.abs(fit.inverter(vin, vout, VDD, pull_up, pull_down) - current)) < 0.01 * np.max(np.abs(current))


def test_inverter_fit_follows_the_subthreshold_tails():
    vin, vout = grid()
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    pull_up, pull_down, _ = fit.fit_inverter(vin, vout, current, VDD)
    tail = np.abs(current) > 3e-3 * np.max(np.abs(current))
    relative = np.abs(fit.inverter(vin, vout, VDD, pull_up, pull_down) - current)[tail] / np.abs(current)[tail]
    assert np.max(relative) < 0.1
    assert pull_up["s"] == pytest.approx(UP["s"], rel=0.1)
    assert pull_down["s"] == pytest.approx(DOWN["s"], rel=0.1)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_inverter_table_the_equations_cannot_follow_fails():
    vin, vout = grid(13)
    current = fit.inverter(vin, vout, VDD, UP, DOWN)
    # A checkerboard of 20 % of the largest current passes the mid-supply and rail checks
    board = 0.2 * np.max(np.abs(current)) * (-1.0) ** np.add.outer(np.arange(13), np.arange(13))
    with pytest.raises(MeasurementError, match="misses its table"):
        fit.fit_inverter(vin, vout, current + board, VDD)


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
    assert found["k"] == pytest.approx(known["k"], rel=0.05)


def test_reset_with_swapped_columns_is_caught():
    vin, vout = grid()
    current = fit.reset(vin, vout, 4e-4, 0.5, 0.02, 0.2, 2.0)
    with pytest.raises(MeasurementError, match="swapped"):
        fit.fit_reset(vout, vin, current)


def test_least_squares_finds_a_line():
    x = np.linspace(0, 1, 20)
    found, cost = fit.levenberg_marquardt(lambda p: p[0] * x + p[1] - (2 * x - 0.5), [0.0, 0.0])
    assert found == pytest.approx([2, -0.5], abs=1e-6)


def test_drive_is_odd_in_its_drain_voltage():
    vd = np.linspace(0, 5, 51)
    forward = fit.drive(VDD, vd, **UP)
    assert np.allclose(fit.drive(VDD, -vd, **UP), -forward)
    assert np.all(forward[1:] > 0)


def test_drive_parameters():
    assert fit.DRIVE == ("vt", "s", "k", "alpha", "vk0", "vk1", "m", "lam", "dibl", "theta")
    assert fit.BODY == fit.DRIVE + ("body",)


def test_barrier_lowering_adds_to_the_gate_drive():
    vd = np.linspace(-VDD, VDD, 25)
    plain = dict(UP, dibl=0.0, theta=0.0)
    lowered = fit.drive(0.5, vd, **dict(plain, dibl=0.07))
    assert lowered == pytest.approx(fit.drive(0.5 + 0.07 * np.abs(vd), vd, **plain), rel=1e-12, abs=0)
    assert np.all(np.abs(lowered[vd != 0]) > np.abs(fit.drive(0.5, vd, **plain)[vd != 0]))


def test_mobility_loss_divides_the_current():
    vg = np.linspace(0, VDD, 25)
    overdrive = UP["s"] * fit.softplus((vg + UP["dibl"] * 0.8 - UP["vt"]) / UP["s"])
    expected = fit.drive(vg, 0.8, **dict(UP, theta=0.0)) / (1 + UP["theta"] * overdrive)
    assert fit.drive(vg, 0.8, **UP) == pytest.approx(expected, rel=1e-12, abs=0)


def test_drive_without_the_new_terms_is_unchanged():
    vg, vd = grid()
    old = {name: UP[name] for name in fit.DRIVE if name not in ("dibl", "theta")}
    overdrive = old["s"] * np.logaddexp(0.0, (vg - old["vt"]) / old["s"])
    expected = (old["k"] * overdrive ** old["alpha"] * fit.knee(vd, old["vk0"] + old["vk1"] * overdrive, old["m"])
                * (1 + old["lam"] * np.abs(vd)))
    assert fit.drive(vg, vd, **old) == pytest.approx(expected, rel=1e-12, abs=0)


def test_unbounded_drive_parameters_stay_positive():
    names = ("lam", "dibl", "theta")
    assert not set(names) & set(fit.BOUNDS)
    values = fit._unpack(names, np.array([-500.0, 0.0, 500.0]))
    assert all(0 < value < np.inf for value in values.values())
    known = {"lam": 0.12, "dibl": 0.04, "theta": 0.3}
    assert fit._unpack(names, fit._pack(names, known)) == pytest.approx(known, rel=1e-12)
    assert fit.on_bounds({"lam": 1e-9, "dibl": 20.0, "theta": 1e-30}) == []


# DEVICE FITS
def switch_table(body):
    """One switch over (line, plate) at the bench's three gate drives, its source on the lower of the two."""
    line, plate = grid()
    low = np.minimum(line, plate)
    vg = np.concatenate([share * VDD - low for share in model.GATE_DRIVES])
    vd = np.concatenate([line - plate] * len(model.GATE_DRIVES))
    vsb = np.concatenate([low] * len(model.GATE_DRIVES))
    return vg, vd, vsb, fit.drive(vg - body * vsb, vd, **SWITCH)


@pytest.mark.parametrize("body", [0.22, 0.0])
def test_switch_fit_gives_back_its_own_table(body):
    vg, vd, vsb, current = switch_table(body)
    found, error = fit.fit_device(vg, vd, current, vsb=vsb)
    values = dict(found)
    fitted_body = values.pop("body")
    assert error < 0.01
    assert np.max(np.abs(fit.drive(vg - fitted_body * vsb, vd, **values) - current)) < 0.01 * np.max(np.abs(current))
    assert found["k"] == pytest.approx(SWITCH["k"], rel=0.03)
    assert fitted_body == pytest.approx(body, abs=0.02)
    assert found["dibl"] == pytest.approx(SWITCH["dibl"], rel=0.05)
    assert found["theta"] == pytest.approx(SWITCH["theta"], rel=0.05)
    assert not fit.on_bounds(found)


def test_keeper_fit_gives_back_its_own_table():
    gate_voltage, plate = grid()
    current = fit.drive(VDD - gate_voltage, VDD - plate, **KEEPER)
    found, error = fit.fit_device(VDD - gate_voltage, VDD - plate, current)
    assert "body" not in found
    assert error < 0.01
    assert found["k"] == pytest.approx(KEEPER["k"], rel=0.03)
    assert found["theta"] == pytest.approx(KEEPER["theta"], rel=0.05)


def test_device_table_of_the_wrong_sign_is_caught():
    vg, vd, vsb, current = switch_table(0.22)
    with pytest.raises(MeasurementError, match="drain voltage"):
        fit.fit_device(vg, vd, -current, vsb=vsb)


def test_device_table_with_a_nan_is_caught():
    vg, vd, vsb, current = switch_table(0.22)
    current[40] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit_device(vg, vd, current, vsb=vsb)


def test_device_tables_of_unequal_length_are_caught():
    vg, vd, vsb, current = switch_table(0.22)
    with pytest.raises(MeasurementError):
        fit.fit_device(vg, vd, current, vsb=vsb[:-1])


# The fit of a swapped table overflows on its way to a poor fit.
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("prefix", ["gn", "kp"])
def test_device_table_with_swapped_columns_fails_in_the_fit(prefix):
    if prefix == "gn":
        vg, vd, vsb, current = switch_table(0.22)
        table = vd, vg, current
        arguments = {"vsb": vsb}
    else:
        gate_voltage, plate = grid()
        table = VDD - plate, VDD - gate_voltage, fit.drive(VDD - gate_voltage, VDD - plate, **KEEPER)
        arguments = {}
    with pytest.raises(MeasurementError, match="misses its table.*swapped"):
        fit.fit_device(*table, **arguments)


# TRANSMISSION GATE
GATE_N = dict(SWITCH, body=0.2)
GATE_P = {"vt": 0.36, "s": 0.052, "k": 0.32e-3, "alpha": 1.27, "vk0": 0.065, "vk1": 0.44, "m": 2.4, "lam": 0.13, "dibl": 0.045,
          "theta": 0.28, "body": 0.25}


def test_gate_is_odd_in_line_less_plate():
    line, plate = grid()
    forward = fit.gate(line, plate, VDD, 0.0, VDD, GATE_N, GATE_P)
    assert np.allclose(fit.gate(plate, line, VDD, 0.0, VDD, GATE_N, GATE_P), -forward, rtol=0, atol=1e-15)
    assert np.all(forward[line > plate] > 0)


def test_gate_carries_nothing_with_line_and_plate_equal():
    axis = np.linspace(0, VDD, 25)
    assert np.all(fit.gate(axis, axis, VDD, 0.0, VDD, GATE_N, GATE_P) == 0)


def test_gate_with_its_pmos_off_is_the_nmos_alone():
    line, plate = grid()
    low = np.minimum(line, plate)
    nmos = dict(GATE_N)
    body = nmos.pop("body")
    alone = fit.drive(VDD - low - body * low, line - plate, **nmos)
    both = fit.gate(line, plate, VDD, VDD, VDD, GATE_N, GATE_P)
    assert np.max(np.abs(both - alone)) < 1e-4 * np.max(np.abs(alone))


def test_gate_at_one_point():
    # line 0.8 V, plate 0.3 V: the NMOS source is the plate, the PMOS source is the line
    nmos, pmos = dict(GATE_N), dict(GATE_P)
    del nmos["body"], pmos["body"]
    expected = fit.drive(0.9 - 0.2 * 0.3, 0.5, **nmos) + fit.drive(0.8 - 0.25 * 0.4, 0.5, **pmos)
    assert fit.gate(0.8, 0.3, VDD, 0.0, VDD, GATE_N, GATE_P) == pytest.approx(expected, rel=1e-12, abs=0)
    assert fit.gate(0.3, 0.8, VDD, 0.0, VDD, GATE_N, GATE_P) == pytest.approx(-expected, rel=1e-12, abs=0)
    # The caller's parameter sets keep their body terms
    assert "body" in GATE_N and "body" in GATE_P


# BOUNDS
def fitted_parameters():
    parameters = {}
    for prefix, values in (("p1", UP), ("n1", DOWN), ("p2", UP), ("n2", DOWN), ("gn", GATE_N), ("gp", GATE_P), ("kp", KEEPER)):
        parameters.update(model.prefixed(prefix, values))
    parameters.update(model.prefixed("r", {"k": 4e-4, "vt": 0.5, "s": 0.02, "vk": 0.2, "m": 2.0}))
    parameters.update(expected_capacitances())
    return parameters


def test_parameter_on_its_bound_is_named():
    assert fit.on_bounds({"vt": 0.4, "s": 0.015, "m": 8.0, "k": 1e-9}) == ["s", "m"]
    low, high = fit.BOUNDS["vk0"]
    share = 1e-3 * (high - low)
    assert fit.on_bounds({"vk0": low + 0.9 * share}) == ["vk0"]
    assert fit.on_bounds({"vk0": low + 1.1 * share}) == []


def test_bench_names_each_parameter_on_a_bound():
    parameters = fitted_parameters()
    assert model.bound_failures(parameters) == []
    parameters.update(gp_body=1.0, n2_alpha=0.5, kp_vk0=0.001, p1_lam=40.0, gn_dibl=1e-30, kp_theta=1e4)
    assert sorted(model.bound_failures(parameters)) == ["gp_body = 1", "kp_vk0 = 0.001", "n2_alpha = 0.5"]


@pytest.mark.parametrize("width, named", [(0.001, True), (0.0011, True), (0.01, False), (0.2, True)])
def test_reset_width_has_its_own_bounds(width, named):
    # 0.01 V lies below a device's lower bound on s, but inside the reset's
    parameters = dict(fitted_parameters(), r_s=width)
    assert model.bound_failures(parameters) == ([f"r_s = {width:.4g}"] if named else [])


def test_device_width_below_its_bound_is_named():
    parameters = dict(fitted_parameters(), gn_s=0.015)
    assert model.bound_failures(parameters) == ["gn_s = 0.015"]


# AC POINTS
def write_ac(path, points):
    """Rows of complex currents, each appended as ngspice's wrdata writes one AC point."""
    with open(path, "a") as handle:
        for row in points:
            handle.write(" frequency " + " ".join(f"i(v{index}) i(v{index})" for index in range(len(row))) + "\n")
            handle.write(f" {model.FREQUENCY:.12e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in row) + "\n")


def test_ac_points_give_their_imaginary_parts(tmp_path):
    path = tmp_path / "line_00.txt"
    points = [[complex(1e-9, -7.5e-7), complex(0, 1.25e-7), complex(-2e-10, 3.0e-8)],
              [complex(3e-9, -8.0e-7), complex(0, 1.5e-7), complex(0, 2.5e-8)]]
    write_ac(path, points)
    rows = model.read_ac(path, 3)
    assert rows.shape == (2, 3)
    assert rows == pytest.approx(np.array([[-7.5e-7, 1.25e-7, 3.0e-8], [-8.0e-7, 1.5e-7, 2.5e-8]]), rel=1e-12, abs=0)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model.read_ac(tmp_path / "line_00.txt", 3)


def test_ac_file_without_points_fails(tmp_path):
    path = tmp_path / "line_00.txt"
    path.write_text(" frequency i(vline) i(vline)\n")
    with pytest.raises(MeasurementError, match="no AC point"):
        model.read_ac(path, 1)


def test_ac_line_of_the_wrong_column_count_fails(tmp_path):
    path = tmp_path / "line_00.txt"
    write_ac(path, [[complex(0, -7.5e-7), complex(0, 1.25e-7)]])
    with pytest.raises(MeasurementError, match="columns"):
        model.read_ac(path, 3)


def test_ac_line_that_is_not_numbers_fails(tmp_path):
    path = tmp_path / "line_00.txt"
    write_ac(path, [[complex(0, -7.5e-7)]])
    path.write_text(path.read_text().replace("-7.5", "-7.5x"))
    with pytest.raises(MeasurementError, match="not numbers"):
        model.read_ac(path, 1)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_ac_value_that_is_not_finite_fails(tmp_path, value):
    path = tmp_path / "line_00.txt"
    write_ac(path, [[complex(0, -7.5e-7), complex(0, 1.25e-7)]] * 2)
    text = path.read_text().split("\n")
    text[3] = text[3].replace("1.250000000000e-07", value)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError, match="not finite"):
        model.read_ac(path, 2)


# CAPACITANCES
# Known capacitors laid out as capacitance_sweeps returns them. Bit k has 2^k slices, each a plate on its own
# capacitance with couplings to the line and to its pin, and the pin couples to the line, more while it is on.
LINE_C = (480e-15, -20e-15, 15e-15)
IN_LINE = {"cil0": 45e-15, "cil1": 12e-15, "vil": 0.35, "wil": 0.12}
NODES = {"clo": 22e-15, "cin": 140e-15, "cout": 28e-15}
PIN_STEP = {"cbs": 1.6e-15, "cbr": 0.7e-15, "vbl": 0.55, "wbl": 0.09}
SLICE = {"cbp": 2.1e-15, "clp": 4.5e-15}
PER_BIT = {"cp": (118e-15, 241e-15, 466e-15, 951e-15), "cpin": (19e-15, 37e-15, 83e-15, 158e-15),
           "cbo": (0.9e-15, 2.3e-15, 3.7e-15, 8.4e-15)}
BIT_WIDTH = 25e-3  # off the module's 20 mV, so a width that never reaches the model shows


def on(pin):
    return 0.5 * (1 + np.tanh((pin - VDD / 2) / BIT_WIDTH))


def in_line(across):
    return fit.step(across, IN_LINE["cil0"], IN_LINE["cil1"], IN_LINE["vil"], IN_LINE["wil"])


def pin_line(across):
    return fit.step(across, PIN_STEP["cbs"], PIN_STEP["cbr"], PIN_STEP["vbl"], PIN_STEP["wbl"])


def synthetic_sweeps(per_bit=PER_BIT, nodes=NODES):
    biases = np.linspace(0, VDD, model.BIASES)
    flat = np.ones_like(biases)
    cbp, clp = SLICE["cbp"], SLICE["clp"]
    line = LINE_C[0] + LINE_C[1] * biases + LINE_C[2] * biases ** 2 + in_line(VDD - biases) + nodes["clo"]
    found = {("input", 0): {"own": nodes["cin"] + in_line(biases - VDD), "vline": in_line(biases - VDD), "vout": 0 * flat},
             ("output", 0): {"own": (nodes["cout"] + nodes["clo"]) * flat, "vline": nodes["clo"] * flat, "vin": 0 * flat}}

    # Line at code 0 and with each bit alone on. A plate that follows the line hides its coupling to it and
    # passes on its pin's.
    for code in (0, 1, 2, 4, 8):
        own, pins = line.copy(), {}
        for bit in model.BITS:
            slices = 1 << bit
            pins[f"vb{bit}"] = per_bit["cbo"][bit] * flat
            if code >> bit & 1:
                pins[f"vb{bit}"] = pins[f"vb{bit}"] + slices * (pin_line(VDD - biases) + cbp)
                own = own + per_bit["cp"][bit]
            else:
                own = own + slices * clp
            own = own + pins[f"vb{bit}"]
        found["line", code] = {"own": own, "vin": in_line(VDD - biases), "vout": nodes["clo"] * flat, **pins}

    # Pins swept through their turn-on with the line held at vdd
    for bit in model.BITS:
        slices = 1 << bit
        coupling = per_bit["cbo"][bit] + slices * on(biases) * (pin_line(biases - VDD) + cbp)
        own = per_bit["cpin"][bit] + per_bit["cbo"][bit] + slices * (cbp + on(biases) * pin_line(biases - VDD))
        found[f"pin{bit}", 0] = {"own": own, "vline": coupling}

    # b0 on, its plate driven beside the line, then its pin driven with both held
    found["plate", 1] = {"own": (per_bit["cp"][0] + clp + cbp) * flat, "vline": clp * flat}
    found["split", 1] = {"own": per_bit["cpin"][0] + per_bit["cbo"][0] + cbp + pin_line(VDD - biases),
                         "vline": per_bit["cbo"][0] + pin_line(VDD - biases), "vplate": cbp * flat}
    return biases, found


def expected_capacitances(per_bit=PER_BIT):
    values = dict(IN_LINE, **NODES, **PIN_STEP, cbp=SLICE["cbp"], cl0=LINE_C[0], cl1=LINE_C[1], cl2=LINE_C[2])
    for bit in model.BITS:
        values.update({f"{name}{bit}": per_bit[name][bit] for name in per_bit})
        values[f"clp{bit}"] = SLICE["clp"] * (1 << bit)
    return values


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_capacitances_are_given_back(order):
    per_bit = {name: values[::order] for name, values in PER_BIT.items()}
    biases, found = synthetic_sweeps(per_bit)
    values, errors = model.capacitances(biases, found, VDD)
    expected = expected_capacitances(per_bit)
    assert sorted(values) == sorted(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-9, abs=1e-24), name
    assert sorted(errors) == ["bit_coupling", "in_line_coupling"]
    assert max(errors.values()) < 1e-9


def test_negative_capacitance_fails():
    biases, found = synthetic_sweeps(nodes=dict(NODES, cin=-5e-15))
    with pytest.raises(MeasurementError, match="cin"):
        model.capacitances(biases, found, VDD)


@pytest.mark.parametrize("plate", [0.0, -2e-15], ids=["zero", "negative"])
def test_plate_of_no_capacitance_fails(plate):
    biases, found = synthetic_sweeps(per_bit=dict(PER_BIT, cp=(118e-15, plate, 466e-15, 951e-15)))
    with pytest.raises(MeasurementError, match="cp1"):
        model.capacitances(biases, found, VDD)


def test_in_line_coupling_without_a_step_fails():
    biases, found = synthetic_sweeps()
    flat = IN_LINE["cil0"] * np.ones_like(biases)
    found["input", 0]["own"] = found["input", 0]["own"] - found["input", 0]["vline"] + flat
    found["input", 0]["vline"] = flat
    for code in (0, 1, 2, 4, 8):
        found["line", code]["own"] = found["line", code]["own"] - found["line", code]["vin"] + flat
        found["line", code]["vin"] = flat
    with pytest.raises(MeasurementError, match="ended on a bound"):
        model.capacitances(biases, found, VDD)


# STEPPED CAPACITANCE
@pytest.mark.parametrize("known", [{"level": 45e-15, "rise": 12e-15, "middle": 0.35, "width": 0.12},
                                   {"level": 1.6e-15, "rise": 0.7e-15, "middle": -0.55, "width": 0.09},
                                   {"level": 3e-15, "rise": 2.9e-15, "middle": 0.9, "width": 0.3}])
def test_step_is_given_back(known):
    across = np.linspace(-VDD, VDD, 26)
    found, error = fit.fit_step(across, fit.step(across, **known))
    assert found == pytest.approx(known, rel=1e-9)
    assert error < 1e-12


def test_step_rises_by_twice_its_rise_about_its_middle():
    v = np.array([-50.0, 0.4, 50.0])
    assert fit.step(v, 10e-15, 3e-15, 0.4, 0.1) == pytest.approx([7e-15, 10e-15, 13e-15], rel=1e-12)


# A falling step needs a negative rise, which the fit cannot reach.
@pytest.mark.parametrize("known", [{"level": 45e-15, "rise": 12e-15, "middle": 0.31, "width": 1e-4},
                                   {"level": 45e-15, "rise": 12e-15, "middle": 2.5, "width": 0.3},
                                   {"level": 45e-15, "rise": -12e-15, "middle": 0.35, "width": 0.12}],
                         ids=["sharp", "outside", "falling"])
def test_step_that_ends_on_a_bound_fails(known):
    across = np.linspace(-VDD, VDD, 26)
    with pytest.raises(MeasurementError, match="ended on a bound"):
        fit.fit_step(across, fit.step(across, **known))


@pytest.mark.parametrize("change", ["short", "nan", "inf", "unequal", "zero"])
def test_step_of_a_bad_sweep_fails(change):
    across = np.linspace(-VDD, VDD, 26)
    capacitance = fit.step(across, 45e-15, 12e-15, 0.35, 0.12)
    if change == "short":
        across, capacitance = across[:7], capacitance[:7]
    elif change in ("nan", "inf"):
        capacitance[5] = float(change)
    elif change == "unequal":
        across = across[:-1]
    else:
        capacitance = np.zeros_like(capacitance)
    with pytest.raises(MeasurementError):
        fit.fit_step(across, capacitance)


# The same capacitors as a netlist run through ngspice's small-signal sweep. Each plate hangs from the line
# through a conductance of v(b) siemens per slice and from vdd through one of v(vdd, b), its keeper. An sw
# switch is not used because ngspice's AC analysis leaves it open. The nonlinear capacitances are given as
# charges, so their small-signal values are the polynomial and the steps themselves.
SWEPT_ELEMENT = """\
.subckt kazdel_delay in out line b0 b1 b2 b3 vdd vss
cline line vss q='{cl0:g}*v(line,vss) + {cl1:g}*v(line,vss)*v(line,vss)/2 + {cl2:g}*v(line,vss)*v(line,vss)*v(line,vss)/3'
cil in line q='{cil0:g}*v(in,line) + {cil1:g}*{wil:g}*ln(cosh((v(in,line)-{vil:g})/{wil:g}))'
clo line out {clo:g}
cin in vss {cin:g}
cout out vss {cout:g}
{bits}
.ends kazdel_delay
"""
SWEPT_BIT = """\
bgate{bit} line {plate} i='{slices}*v(line,{plate})*v(b{bit},vss)'
bkeep{bit} vdd {plate} i='{slices}*v(vdd,{plate})*v(vdd,b{bit})'
cp{bit} {plate} vss {cp:g}
clp{bit} line {plate} {clp:g}
cbp{bit} b{bit} {plate} {cbp:g}
cpin{bit} b{bit} vss {cpin:g}
cbo{bit} b{bit} line {cbo:g}
cbl{bit} b{bit} line q='{slices}*0.5*(1+tanh((v(b{bit},vss)-{middle:g})/{width:g}))*({cbs:g}*v(b{bit},line) + {cbr:g}*{wbl:g}*ln(cosh((v(b{bit},line)-{vbl:g})/{wbl:g})))'
"""


def swept_cells():
    values = expected_capacitances()
    bits = []
    for bit in model.BITS:
        # b0's plate carries the name plate_node() looks for
        plate = "xs0_plate" if bit == 0 else f"plate{bit}"
        bits.append(SWEPT_BIT.format(bit=bit, plate=plate, slices=1 << bit, cp=values[f"cp{bit}"], clp=values[f"clp{bit}"],
                                     cbp=(1 << bit) * values["cbp"], cpin=values[f"cpin{bit}"], cbo=values[f"cbo{bit}"],
                                     middle=VDD / 2, width=BIT_WIDTH, **PIN_STEP))
    return SWEPT_ELEMENT.format(cl0=LINE_C[0], cl1=LINE_C[1], cl2=LINE_C[2], bits="".join(bits), **IN_LINE, **NODES)


def test_capacitance_sweeps_give_back_a_netlist_of_capacitors(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the capacitance sweeps cannot be run")
    cells = swept_cells()
    assert model.plate_node(cells) == "xs0_plate"
    header = tmp_path / "header.spice"
    header.write_text(".option rshunt=1e15\n")
    # Files from an earlier run must not add their points
    write_ac(tmp_path / "line_00.txt", [[complex(0, 1.0)] * 7])
    write_ac(tmp_path / "split_01.txt", [[complex(0, 1.0)] * 3])
    biases, found = model.capacitance_sweeps(single_threaded(tmp_path), header, cells, VDD)
    _, layout = synthetic_sweeps()
    assert {run: sorted(columns) for run, columns in found.items()} == {run: sorted(columns) for run, columns in layout.items()}
    values, errors = model.capacitances(biases, found, VDD)
    for name, value in expected_capacitances().items():
        assert values[name] == pytest.approx(value, rel=1e-4, abs=1e-19), name
    assert max(errors.values()) < 1e-4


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


def test_sweep_gives_its_current_column(tmp_path):
    path = tmp_path / "inv1.txt"
    path.write_text(" v-sweep i(vline)\n 0.0 1e-3\n 0.6 -2e-4\n 0.0 3e-3\n 0.6 4e-4\n")
    assert model.read_sweep(path) == pytest.approx([1e-3, -2e-4, 3e-3, 4e-4], rel=1e-12, abs=0)


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the failing run cannot be made")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.ngspice(single_threaded(tmp_path), "broken", "r1 a 0 1k\nx1 a b nosuchcell", "op")


def test_channel_variants_swap_only_the_element():
    channel = (ROOT / "cells" / "kazdel_channel.spice").read_text()
    element = model.element_channel(channel)
    swapped = model.model_channel(channel)
    assert ".subckt element_channel trig out b0 b1 b2 b3 vdd vss" in element
    assert "xdelay rx dly line b0 b1 b2 b3 vdd vss kazdel_delay\n" in element
    assert ".subckt model_channel trig out b0 b1 b2 b3 vdd vss" in swapped
    assert "xdelay rx dly line b0 b1 b2 b3 vdd vss kazdel_delay_model\n" in swapped
    for line in ("xformer dly pulse vdd vss kazdel_former", "xwdly dly vss cparasitic c=3f"):
        assert line in element and line in swapped
    assert "kazdel_delay_model" not in element


@pytest.mark.parametrize("change", [("xdelay", "xother"), ("vss kazdel_delay", "vss kazdel_delay_old"),
                                    ("xformer dly pulse vdd vss kazdel_former",
                                     "xformer dly pulse vdd vss kazdel_former\nxdelay rx dly2 line2 b0 b1 b2 b3 vdd vss kazdel_delay")],
                         ids=["none", "other cell", "two"])
def test_channel_without_one_delay_element_fails(change):
    channel = (ROOT / "cells" / "kazdel_channel.spice").read_text()
    changed = channel.replace(*change)
    assert changed != channel
    with pytest.raises(MeasurementError):
        model.model_channel(changed)


# EDGE DELAY
def channel_wave(delay_s=640e-12, line=VDD, peak=0.6, extra=None):
    """One trigger edge with an impulse at the delay given (None for none), and another impulse at extra."""
    time = np.arange(0, model.STOP + 0.5e-12, 1e-12)
    out = np.zeros_like(time)
    for at in (delay_s, extra):
        if at is not None:
            out = np.maximum(out, impulse(time, model.EDGE_AT + EDGE / 2 + at, peak, 140e-12))
    return {"time": time, "v(trig_src)": trigger(time, [model.EDGE_AT], 2e-9, VDD), "v(out)": out,
            "v(xdut.line)": np.full_like(time, line)}


@pytest.mark.parametrize("delay_s", [640e-12, 520e-12])
def test_delay_is_that_of_the_edge(delay_s):
    assert model.edge_delay(channel_wave(delay_s), 15, VDD, "element") == pytest.approx(delay_s, abs=1e-15)


def test_line_just_inside_its_rest_is_accepted():
    assert model.edge_delay(channel_wave(line=0.995 * VDD), 15, VDD, "element") == pytest.approx(640e-12, abs=1e-15)


@pytest.mark.parametrize("extra", [300e-12, 1.2e-9])
def test_two_impulses_on_the_edge_fail(extra):
    with pytest.raises(MeasurementError, match="impulses"):
        model.edge_delay(channel_wave(extra=extra), 15, VDD, "element")


@pytest.mark.parametrize("changes", [{"delay_s": None}, {"peak": 0.1}])
def test_edge_without_an_impulse_fails(changes):
    with pytest.raises(MeasurementError, match="impulses"):
        model.edge_delay(channel_wave(**changes), 15, VDD, "element")


def test_line_that_does_not_rest_at_vdd_fails():
    with pytest.raises(MeasurementError, match="rests with the line"):
        model.edge_delay(channel_wave(line=0.97 * VDD), 15, VDD, "model")


# FIGURES
@pytest.mark.parametrize("modelled, expected", [((10e-12, 14e-12, 7e-12), 4e-12), ((10e-12, 13e-12, 5e-12), -5e-12)])
def test_code_error_keeps_its_sign(modelled, expected):
    measured = {0: 10e-12, 1: 10e-12, 2: 10e-12}
    assert model.code_error(measured, dict(enumerate(modelled))) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("model_scale, expected", [(156e-12, 0.04), (144e-12, 0.04), (150e-12, 0.0), (75e-12, 0.5)])
def test_full_scale_error_is_a_magnitude(model_scale, expected):
    assert model.full_scale_error(model_scale, 150e-12) == pytest.approx(expected, abs=1e-12)


def test_full_scale_error_needs_a_positive_reference():
    with pytest.raises(MeasurementError):
        model.full_scale_error(150e-12, -150e-12)
    with pytest.raises(MeasurementError):
        model.full_scale_error(150e-12, 0.0)


def report_figures(model_scale):
    """Transistor steps of 10 ps with code 9 3 ps late; the model's ends model_scale apart with code 4 2 ps early."""
    codes = np.arange(16)
    measured = 400e-12 + 10e-12 * codes
    measured[9] += 3e-12
    modelled = 400e-12 + model_scale / 15 * codes
    modelled[4] -= 2e-12
    lines = model.report(dict(enumerate(measured)), dict(enumerate(modelled)), fitted_parameters(), FIT_ERRORS)
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines)
    return figures


# Every error that fit_model returns
FIT_ERRORS = {"stage_one": 0.012, "stage_two": 0.0071, "reset": 0.0043, "gate_nmos": 0.0018, "gate_pmos": 0.0226, "gate": 0.0195,
              "keeper": 0.003, "in_line_coupling": 0.0004, "bit_coupling": 0.0532}


@pytest.mark.parametrize("model_scale, model_dnl, difference, code_error",
                         [(156e-12, "0.1923", "0.1077", "6.00"), (144e-12, "0.2083", "0.0917", "-6.60")])
def test_report_prints_the_error_either_side(model_scale, model_dnl, difference, code_error):
    figures = report_figures(model_scale)
    assert figures["transistor_full_scale_ps"] == "150.00"
    assert figures["full_scale_ps"] == f"{model_scale * 1e12:.2f}"
    assert figures["full_scale_error_pct"] == "4.00"
    assert figures["transistor_dnl_lsb"] == "0.3000"
    assert figures["model_dnl_lsb"] == model_dnl
    assert figures["dnl_difference_lsb"] == difference
    assert figures["code_error_ps"] == code_error


def test_report_prints_each_delay_capacitance_and_fit_error():
    figures = report_figures(156e-12)
    assert figures["delay_code_09_ps"] == "493.00"
    assert figures["model_delay_code_04_ps"] == "439.60"
    expected = {"cin_ff": "140.00", "cil0_ff": "45.00", "cil1_ff": "12.00", "cl0_ff": "480.00", "clo_ff": "22.00",
                "cout_ff": "28.00", "plate_0_ff": "118.00", "plate_1_ff": "241.00", "plate_2_ff": "466.00", "plate_3_ff": "951.00",
                "stage_one_fit_error_pct": "1.20", "gate_pmos_fit_error_pct": "2.26", "keeper_fit_error_pct": "0.30",
                "in_line_coupling_fit_error_pct": "0.04", "bit_coupling_fit_error_pct": "5.32"}
    for name, value in expected.items():
        assert figures[name] == value, name


def test_report_prints_nothing_else():
    delays = [f"{view}delay_code_{code:02d}_ps" for code in range(16) for view in ("", "model_")]
    capacitances = ["cin_ff", "cil0_ff", "cil1_ff", "cl0_ff", "clo_ff", "cout_ff", *(f"plate_{bit}_ff" for bit in model.BITS)]
    errors = [f"{name}_fit_error_pct" for name in FIT_ERRORS]
    ends = ["transistor_full_scale_ps", "full_scale_ps", "transistor_dnl_lsb", "model_dnl_lsb", "dnl_difference_lsb",
            "code_error_ps", "full_scale_error_pct"]
    assert sorted(report_figures(150e-12)) == sorted(delays + capacitances + errors + ends)


# SUPPLY AND TEMPERATURE
HEADER = "* tt\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n.param vdd_io=3.3\n"


def test_condition_header_moves_the_supply_and_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    supply = model.condition_header(header, tmp_path, "1v08", vdd=1.08)
    assert supply == tmp_path / "header_1v08.spice"
    assert supply.read_text() == HEADER.replace(".param vdd=1.2", ".param vdd=1.08")
    cold = model.condition_header(header, tmp_path, "m40c", temperature=-40)
    assert cold.read_text() == HEADER.replace(".temp 27", ".temp -40")
    assert header.read_text() == HEADER


@pytest.mark.parametrize("text, moved", [(HEADER.replace(".param vdd=1.2\n", ""), "vdd"),
                                         (HEADER + ".param vdd = 1.2\n", "vdd"),
                                         (HEADER.replace(".temp 27\n", ""), "temperature"),
                                         (HEADER + ".TEMP 85\n", "temperature")])
def test_condition_header_needs_exactly_one_setting(tmp_path, text, moved):
    header = tmp_path / "header.spice"
    header.write_text(text)
    arguments = {"vdd": 1.32} if moved == "vdd" else {"temperature": 85}
    with pytest.raises(MeasurementError, match="times, not once"):
        model.condition_header(header, tmp_path, "moved", **arguments)


def condition_results(low=(500e-12, 700e-12, 505e-12, 715e-12), high=(450e-12, 620e-12, 452e-12, 615.2e-12)):
    """Delays at codes 0 and 15, transistors then model, at each supply and temperature."""
    points = {"1v08": low, "1v32": high, "m40c": (400e-12, 550e-12, 401e-12, 554e-12),
              "85c": (480e-12, 670e-12, 470e-12, 656.2e-12)}
    return {name: ({0: start, 15: stop}, {0: model_start, 15: model_stop})
            for name, (start, stop, model_start, model_stop) in points.items()}


def test_condition_report_gives_errors_and_slopes():
    lines = model.condition_report(condition_results(), VDD)
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines) == 4 * 4 + 2
    expected = {"transistor_full_scale_1v08_ps": "200.00", "full_scale_1v08_ps": "210.00", "full_scale_error_1v08_pct": "5.00",
                "code_error_1v08_ps": "15.00", "full_scale_error_1v32_pct": "4.00", "code_error_1v32_ps": "-4.80",
                "full_scale_error_m40c_pct": "2.00", "code_error_m40c_ps": "4.00",
                "full_scale_error_85c_pct": "2.00", "code_error_85c_ps": "-13.80",
                "transistor_supply_slope_ps_per_mv": "-0.1250", "model_supply_slope_ps_per_mv": "-0.1950"}
    for name, value in expected.items():
        assert figures[name] == value, name


def test_swapped_supplies_flip_the_slopes():
    results = condition_results(low=(450e-12, 620e-12, 452e-12, 615.2e-12), high=(500e-12, 700e-12, 505e-12, 715e-12))
    figures = dict(line.split(" = ") for line in model.condition_report(results, VDD))
    assert figures["transistor_supply_slope_ps_per_mv"] == "0.1250"
    assert figures["model_supply_slope_ps_per_mv"] == "0.1950"


def test_condition_names():
    assert [model.supply_name(supply) for supply in model.SUPPLIES] == ["1v08", "1v32"]
    assert [model.temperature_name(temperature) for temperature in model.TEMPERATURES] == ["m40c", "85c"]


# VERILOG-A AGAINST THE FIT'S EQUATIONS
# Every value differs from the module's default, so a parameter that never reaches the model shows.
DEVICES = {
    "p1": {"vt": 0.43, "s": 0.052, "k": 3.1e-3, "alpha": 1.37, "vk0": 0.11, "vk1": 0.33, "m": 2.7, "lam": 0.12, "dibl": 0.032,
           "theta": 0.21},
    "n1": {"vt": 0.37, "s": 0.047, "k": 4.4e-3, "alpha": 1.22, "vk0": 0.035, "vk1": 0.52, "m": 4.3, "lam": 0.09, "dibl": 0.047,
           "theta": 0.38},
    "p2": {"vt": 0.46, "s": 0.071, "k": 9.5e-3, "alpha": 1.55, "vk0": 0.09, "vk1": 0.41, "m": 2.3, "lam": 0.17, "dibl": 0.028,
           "theta": 0.17},
    "n2": {"vt": 0.44, "s": 0.083, "k": 6.2e-5, "alpha": 1.85, "vk0": 0.045, "vk1": 0.28, "m": 2.6, "lam": 0.07, "dibl": 0.061,
           "theta": 0.44},
    "r": {"k": 3.6e-4, "vt": 0.52, "s": 0.024, "vk": 0.17, "m": 2.2},
    "gn": {"vt": 0.39, "s": 0.046, "k": 0.55e-3, "alpha": 1.31, "vk0": 0.055, "vk1": 0.47, "m": 2.1, "lam": 0.11, "dibl": 0.041,
           "theta": 0.26, "body": 0.18},
    "gp": {"vt": 0.36, "s": 0.052, "k": 0.32e-3, "alpha": 1.27, "vk0": 0.065, "vk1": 0.44, "m": 2.4, "lam": 0.13, "dibl": 0.036,
           "theta": 0.19, "body": 0.24},
    "kp": {"vt": 0.42, "s": 0.049, "k": 0.085e-3, "alpha": 1.33, "vk0": 0.048, "vk1": 0.52, "m": 2.05, "lam": 0.09, "dibl": 0.027,
           "theta": 0.33},
}
SLICES = (1, 2, 4, 8)
MIDDLE = VDD / 2
# A bit pin at mid-supply leaves its plate between the line and vdd, where the gate hands the keeper's current
# to the line. Each bit alone then shows its own slice count, and the gate, keeper, body and complement terms
# all move the plate or the line current. The pins a little off mid-supply make the complement depend on bit_width.
# name: in, line, out, b0 to b3
POINTS = {
    "inverters": (0.55, 0.7, 0.4, (0.0, 0.0, 0.0, 0.0)),
    "bit0": (VDD, 0.3, 0.4, (MIDDLE, 0.0, 0.0, 0.0)),
    "bit1": (VDD, 0.3, 0.4, (0.0, MIDDLE, 0.0, 0.0)),
    "bit2": (VDD, 0.3, 0.4, (0.0, 0.0, MIDDLE, 0.0)),
    "bit3": (VDD, 0.3, 0.4, (0.0, 0.0, 0.0, MIDDLE)),
    "pmos": (0.0, 0.9, 0.8, (MIDDLE - 0.01, MIDDLE + 0.005, MIDDLE, MIDDLE + 0.01)),
    "on": (0.3, 0.5, 0.2, (VDD, VDD, VDD, VDD)),
}
PLATE_NODES = [f"n.xdut.nmodel#plate{bit}" for bit in model.BITS]
VECTORS = ["i(vline)", "i(vout)", "i(vin)", "i(vdd)", *(f"i(vb{bit})" for bit in model.BITS), *PLATE_NODES]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def module_parameters():
    """Each parameter of the Verilog-A module with its default."""
    text = (ROOT / "models" / "kazdel_delay.va").read_text()
    defaults = {}
    for statement in re.findall(r"^\s*parameter\s+real\s+([^;]+);", text, re.M):
        for assignment in statement.split(","):
            name, value = (word.strip() for word in assignment.split("="))
            number = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", value, re.I)
            assert number, f"cannot read the default of {name}: {value}"
            defaults[name] = float(number[1]) * UNITS.get(number[2], 1.0)
    return defaults


def agreement_parameters():
    parameters = {}
    for prefix, values in DEVICES.items():
        parameters.update(model.prefixed(prefix, values))
    parameters.update(expected_capacitances(), bit_width=BIT_WIDTH)
    return parameters


def test_agreement_sets_every_parameter_of_the_module():
    defaults = module_parameters()
    parameters = agreement_parameters()
    assert sorted(parameters) == sorted(defaults)
    assert [name for name in defaults if np.isclose(parameters[name], defaults[name], rtol=1e-9, atol=0)] == []


def complement(pin):
    return VDD * (1 - on(pin))


def keeper_current(pin, plate):
    return fit.drive(VDD - pin, VDD - plate, **DEVICES["kp"])


def plate_voltage(line, pin):
    """Where the plate's gate current from the line and its keeper current from vdd cancel, by bisection."""
    def into_plate(plate):
        return fit.gate(line, plate, pin, complement(pin), VDD, DEVICES["gn"], DEVICES["gp"]) + keeper_current(pin, plate)

    low, high = line, VDD
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if into_plate(middle) > 0 else (low, middle)
    return (low + high) / 2


def expected_point(vin, line, out, pins):
    plates = [plate_voltage(line, pin) for pin in pins]
    bank = sum(count * fit.gate(line, plate, pin, complement(pin), VDD, DEVICES["gn"], DEVICES["gp"])
               for count, plate, pin in zip(SLICES, plates, pins))
    keepers = sum(count * keeper_current(pin, plate) for count, plate, pin in zip(SLICES, plates, pins))
    pull_ups = fit.drive(VDD - vin, VDD - line, **DEVICES["p1"]) + fit.drive(VDD - line, VDD - out, **DEVICES["p2"])
    return {"i(vline)": fit.inverter(vin, line, VDD, DEVICES["p1"], DEVICES["n1"]) - bank,
            "i(vout)": fit.inverter(line, out, VDD, DEVICES["p2"], DEVICES["n2"]) - fit.reset(vin, out, **DEVICES["r"]),
            "i(vdd)": -(pull_ups + keepers), "plates": plates}


def compile_model(folder):
    return compile_module(ROOT / "models" / "kazdel_delay.va", folder)


def compiled(tmp_path_factory, name):
    """A fresh folder with the model compiled into it, and ngspice on the PATH to run it."""
    folder = tmp_path_factory.mktemp(name)
    osdi = compile_model(folder)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the Verilog-A model cannot be run")
    return folder, osdi


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    folder, osdi = compiled(tmp_path_factory, "agreement")
    parameters = agreement_parameters()
    sources = [f"vdd vdd 0 {VDD:g}", "vin in 0 0", "vline line 0 0", "vout out 0 0", *(f"vb{bit} b{bit} 0 0" for bit in model.BITS),
               "xdut in out line b0 b1 b2 b3 vdd 0 kazdel_delay_model"]
    # Tight tolerances, so that the plates settle far inside the comparison below
    circuit = model.model_text(parameters) + "\n".join(sources) + "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9"
    control = [f"pre_osdi {osdi.name}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for name, (vin, line, out, pins) in POINTS.items():
        control += [f"alter vin dc = {vin:.6g}", f"alter vline dc = {line:.6g}", f"alter vout dc = {out:.6g}"]
        control += [f"alter vb{bit} dc = {pin:.6g}" for bit, pin in zip(model.BITS, pins)]
        control += ["op", f"wrdata {name}.txt {' '.join(VECTORS)}"]
    spice.run(folder, "agreement", "kazdel_delay_va at fixed bias", circuit, "\n".join(control))
    return {name: read_table(folder / f"{name}.txt") for name in POINTS}


@pytest.mark.parametrize("name", list(POINTS))
def test_model_currents_follow_the_fit_equations(operating_points, name):
    found = {vector: float(values[0]) for vector, values in operating_points[name].items()}
    expected = expected_point(*POINTS[name])
    for bit, plate in zip(model.BITS, expected["plates"]):
        assert found[PLATE_NODES[bit]] == pytest.approx(plate, abs=1e-7), f"plate {bit}"
    for vector in ("i(vline)", "i(vout)", "i(vdd)"):
        assert found[vector] == pytest.approx(expected[vector], rel=1e-7, abs=1e-12), vector
    # No DC current into in or the code pins
    for vector in ("i(vin)", *(f"i(vb{bit})" for bit in model.BITS)):
        assert found[vector] == 0, vector


# VERILOG-A AGAINST THE CAPACITANCE EQUATIONS
# DC sees no capacitor, so each source is driven in turn at 1 MHz and every source's current is read. These
# capacitances replace the agreement set's, so that no two capacitors are equal, also once multiplied by their
# slice counts, and a capacitor on the wrong bit or node shows.
AC_CAPACITANCES = {"cbo3": 7.9e-15, "clp0": 4.7e-15, "clp1": 8.9e-15, "clp2": 18.3e-15, "clp3": 35.6e-15}
AC_CODES = (0, 0b0101, 0b1010, 15)
AC_LINES = (0.3, 0.6, 1.0)
AC_NODES = {"vin": "in", "vline": "line", "vout": "out", **{f"vb{bit}": f"b{bit}" for bit in model.BITS}}
AC_READ = (*AC_NODES, "vdd")
AC_TOLERANCE = 1e-6  # relative
AC_FLOOR = 1e-24  # F, far below the keepers' leak couplings (0.1 zF) and far above rounding
OMEGA = 2 * np.pi * model.FREQUENCY


def ac_parameters():
    return dict(agreement_parameters(), **AC_CAPACITANCES)


def slice_capacitors(parameters):
    """Every capacitance of the module (not the line's slopes), those of one slice times each bit's slice count."""
    found = {name: value for name, value in parameters.items() if name[0] == "c" and name not in ("cl1", "cl2", "cbp", "cbs", "cbr")}
    for name in ("cbp", "cbs", "cbr"):
        found.update({f"{name}{bit}": slices * parameters[name] for bit, slices in zip(model.BITS, SLICES)})
    return found


def test_ac_capacitors_are_all_different():
    parameters = ac_parameters()
    assert len(slice_capacitors(parameters)) == 34
    values = np.sort(list(slice_capacitors(parameters).values()))
    assert np.min(np.diff(np.log(values))) > 0.02
    defaults = module_parameters()
    assert [name for name in AC_CAPACITANCES if np.isclose(parameters[name], defaults[name], rtol=1e-9, atol=0)] == []


def plate_hold(line, pin, bit, parameters):
    """Conductance that holds a plate at DC, from the line and vdd together, and the plate's capacitance."""
    slices = SLICES[bit]

    def into_plate(plate):
        return slices * (fit.gate(line, plate, pin, complement(pin), VDD, DEVICES["gn"], DEVICES["gp"]) + keeper_current(pin, plate))

    plate, step = plate_voltage(line, pin), 1e-6
    conductance = (into_plate(plate - step) - into_plate(plate + step)) / (2 * step)
    return conductance, parameters[f"cp{bit}"] + parameters[f"clp{bit}"] + slices * parameters["cbp"]


@pytest.mark.parametrize("pin", [0.0, VDD], ids=["off", "on"])
def test_plates_follow_their_holders_at_the_ac_frequency(pin):
    # Far below the plate's corner frequency, a bit that is on puts its plate's capacitors on the line and one
    # that is off puts them on vdd, so a capacitor moved to another plate changes a reading by most of its value.
    parameters = ac_parameters()
    for line in AC_LINES:
        for bit in model.BITS:
            conductance, capacitance = plate_hold(line, pin, bit, parameters)
            assert OMEGA * capacitance < 0.01 * conductance, (line, bit)


def held_capacitors(parameters, code, line):
    """Small-signal capacitors between nodes that the sources hold, as (node, node, F)."""
    p = parameters
    found = [("line", "0", p["cl0"] + p["cl1"] * line + p["cl2"] * line ** 2),
             ("in", "line", fit.step(VDD - line, p["cil0"], p["cil1"], p["vil"], p["wil"])),
             ("in", "0", p["cin"]), ("line", "out", p["clo"]), ("out", "0", p["cout"])]
    for bit, slices in zip(model.BITS, SLICES):
        pin = VDD if code >> bit & 1 else 0.0
        coupling = p[f"cbo{bit}"] + slices * on(pin) * fit.step(pin - line, p["cbs"], p["cbr"], p["vbl"], p["wbl"])
        found += [(f"b{bit}", "0", p[f"cpin{bit}"]), (f"b{bit}", "line", coupling)]
    return found


def slope(function, point, index, step=1e-6):
    low, high = list(point), list(point)
    low[index] -= step
    high[index] += step
    return (function(*high) - function(*low)) / (2 * step)


def plate_currents(parameters, bit, pin, line, voltages):
    """Small-signal currents from one bit's plate into the line, its pin and vdd, the plate settled between them.

    The gate and keeper enter as conductances from the fit's equations at the plate's DC voltage. A plate simply
    taken as following the line (bit on) or as held at vdd (bit off) misses by up to 2e-3, mostly through the
    off gate's leak.
    """
    slices = SLICES[bit]
    omega = 1j * OMEGA
    cp, clp, cbp = parameters[f"cp{bit}"], parameters[f"clp{bit}"], slices * parameters["cbp"]

    def gate(line, plate, pin):
        return slices * fit.gate(line, plate, pin, complement(pin), VDD, DEVICES["gn"], DEVICES["gp"])

    def keeper(plate, pin):
        return slices * keeper_current(pin, plate)

    plate = plate_voltage(line, pin)
    by_line, by_plate, by_pin = (slope(gate, (line, plate, pin), index) for index in range(3))
    keeper_by_plate, keeper_by_pin = (slope(keeper, (plate, pin), index) for index in range(2))
    vline, vpin = voltages["line"], voltages[f"b{bit}"]
    drive = by_line * vline + (by_pin + keeper_by_pin) * vpin + omega * (clp * vline + cbp * vpin)
    vplate = drive / (omega * (cp + clp + cbp) - by_plate - keeper_by_plate)
    return {"line": -(by_line * vline + by_plate * vplate + by_pin * vpin) + omega * clp * (vplate - vline),
            f"b{bit}": omega * cbp * (vplate - vpin), "vdd": -(keeper_by_plate * vplate + keeper_by_pin * vpin)}


def expected_ac(parameters, code, line, driven):
    """Capacitance that each source sees with driven at 1 V: the driven one's own load and the others' couplings."""
    node = {**AC_NODES, "vdd": "vdd"}
    voltages = {name: 1.0 if name == node[driven] else 0.0 for name in [*node.values(), "0"]}
    # Current that the element delivers into each node
    into = dict.fromkeys(voltages, 0j)
    for first, second, capacitance in held_capacitors(parameters, code, line):
        current = 1j * OMEGA * capacitance * (voltages[first] - voltages[second])
        into[second] += current
        into[first] -= current
    for bit in model.BITS:
        pin = VDD if code >> bit & 1 else 0.0
        for name, current in plate_currents(parameters, bit, pin, line, voltages).items():
            into[name] += current
    return {source: (-1 if source == driven else 1) * into[node[source]].imag / OMEGA for source in AC_READ}


@pytest.fixture(scope="module")
def small_signal(tmp_path_factory):
    folder, osdi = compiled(tmp_path_factory, "small_signal")
    sources = [f"vdd vdd 0 dc {VDD:g} ac 0", *(f"{source} {node} 0 dc 0 ac 0" for source, node in AC_NODES.items()),
               "xdut in out line b0 b1 b2 b3 vdd 0 kazdel_delay_model"]
    circuit = model.model_text(ac_parameters()) + "\n".join(sources) + "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9"
    control = [f"pre_osdi {osdi.name}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               "set appendwrite", f"alter vin dc = {VDD:g}"]
    currents = " ".join(f"i({source})" for source in AC_READ)
    for code in AC_CODES:
        control += [f"alter vb{bit} dc = {VDD if code >> bit & 1 else 0:g}" for bit in model.BITS]
        for driven in AC_NODES:
            control += [f"alter {source} acmag = {1 if source == driven else 0}" for source in AC_NODES]
            for line in AC_LINES:
                control += [f"alter vline dc = {line:g}", f"ac lin 1 {model.FREQUENCY:g} {model.FREQUENCY:g}",
                            f"wrdata ac_{code:02d}_{driven}.txt {currents}"]
    spice.run(folder, "small_signal", "kazdel_delay_va small-signal", circuit, "\n".join(control))
    found = {}
    for code in AC_CODES:
        for driven in AC_NODES:
            rows = model.read_ac(folder / f"ac_{code:02d}_{driven}.txt", len(AC_READ))
            assert rows.shape[0] == len(AC_LINES), f"code {code}, {driven}"
            # A source's own load draws current out of it, so its sign is turned.
            signs = np.array([-1 if source == driven else 1 for source in AC_READ])
            found[code, driven] = rows * signs / OMEGA
    return found


def ac_mismatches(found, code):
    """Readings off the equations, as (driven, line, read, found, expected)."""
    parameters = ac_parameters()
    missed = []
    for driven in AC_NODES:
        for row, line in zip(found[code, driven], AC_LINES):
            expected = expected_ac(parameters, code, line, driven)
            for value, source in zip(row, AC_READ):
                if abs(value - expected[source]) > AC_TOLERANCE * abs(expected[source]) + AC_FLOOR:
                    missed.append((driven, line, source, value, expected[source]))
    return missed


@pytest.mark.parametrize("code", AC_CODES, ids=[f"code{code:02d}" for code in AC_CODES])
def test_model_capacitances_follow_the_fit_equations(small_signal, code):
    missed = ac_mismatches(small_signal, code)
    assert missed == [], "\n".join(f"{driven} at line {line:g} V: {read} {value:.6e} F, expected {expected:.6e} F"
                                   for driven, line, read, value, expected in missed)


# PLATE GAP
def plate_wave(gap=0.18, crossing_at=400e-12, rising=True):
    """A line falling 1 V/ns from vdd, its plate the gap above it, and dly crossing mid-supply at crossing_at."""
    time = np.arange(0, 1e-9, 1e-12)
    line = np.clip(VDD - 1e9 * np.maximum(time - 100e-12, 0), 0, VDD)
    dly = VDD / 2 + 5e9 * (time - crossing_at) * (1 if rising else -1)
    return {"time": time, "v(xdut.line)": line, "v(xdut.dly)": np.clip(dly, 0, VDD), "v(plate)": line + gap}


@pytest.mark.parametrize("gap, crossing_at", [(0.18, 400e-12), (0.05, 600e-12)])
def test_plate_gap_at_dly_crossing(gap, crossing_at):
    found, line = model.plate_gap(plate_wave(gap, crossing_at), VDD, "plate")
    assert found == pytest.approx(gap, abs=1e-6)
    assert line == pytest.approx(VDD - 1e9 * (crossing_at - 100e-12), abs=2e-3)


def test_plate_gap_without_a_rising_dly_fails():
    with pytest.raises(MeasurementError, match="dly"):
        model.plate_gap(plate_wave(rising=False), VDD, "plate")
