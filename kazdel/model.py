import re
import sys
from pathlib import Path

import numpy as np

from . import delay, fit, netlist, spice
from .post import IMPULSE_FLOOR
from .waveform import MeasurementError, column, crossings, read_table

CODES = range(16)
BITS = range(4)
GRID = 24  # DC steps over the supply
BIASES = 13  # bias points of each capacitance sweep
FREQUENCY = 1e6  # low enough that every plate follows the line through its gate
# Gate drives of the switch tables, as shares of vdd, so that the gate and source voltages are told apart
GATE_DRIVES = (1.0, 0.85, 0.7)
SMALLEST = 1e-18  # F, the least capacitance taken as there
STEPPED = ("cil0", "cil1", "vil", "wil", "cbs", "cbr", "vbl", "wbl", "cl1", "cl2")  # step and square terms
OFF_SHARE = 0.01  # a gate device below this share of the other's largest current is taken as off

# TRIGGER
# One rising edge from rest, 2 ns high. At 100 MHz the element is back at rest long before the next
# edge, so this is its delay at that rate: two edges only 4 ns apart differ by 0.002 ps at code 15 and tt.
EDGE_AT = 0.5e-9
STOP = EDGE_AT + 2e-9
WINDOW = (0.0, STOP)

# SUPPLY AND TEMPERATURE COMPARISONS
# The nominal fit is run beside the transistors at these points, at codes 0 and 15.
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)
ENDS = (0, 15)

CHANNEL_BENCH = """\
vdd vdd 0 {{vdd}}
xtrig trig_src 0 smooth_train level={{vdd}} start={start:g} high=2n period=10n edge=150p count=1
rtrig trig_src trig 50
{codes}
xdut trig out b0 b1 b2 b3 vdd 0 {channel}
rload out 0 50
cload out 0 0.3p
"""


def ngspice(folder, name, circuit, control):
    spice.run(folder, name, f"model bench, {name}", circuit, control)


def write_control(vectors, name):
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"wrdata {name} {' '.join(vectors)}"]


# CHANNEL VARIANTS
def rewired(channel, name, element=None):
    """The channel as subcircuit name, with xdelay's subcircuit replaced by element if one is given."""
    out, found = [], 0
    for line in netlist.logical_lines(channel):
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = name
        elif words[0].lower() == "xdelay":
            if words[-1].lower() != "kazdel_delay":
                raise MeasurementError(f"xdelay is a {words[-1]}, not a kazdel_delay")
            words[-1] = element or words[-1]
            found += 1
        out.append(" ".join(words))
    if found != 1:
        raise MeasurementError(f"the channel has {found} xdelay instances, not one")
    return "\n".join(out) + "\n"


def element_channel(channel):
    return rewired(channel, "element_channel")


def model_channel(channel, name="model_channel"):
    """The model in place of the delay element, as subcircuit name."""
    return rewired(channel, name, element="kazdel_delay_model")


def code_sources(code, vdd):
    lines = []
    for bit in BITS:
        level = vdd if code >> bit & 1 else 0.0
        lines += [f"vb{bit} b{bit}_src 0 {level:g}", f"rb{bit} b{bit}_src b{bit} 1k"]
    return "\n".join(lines)


def channel_circuit(header, cells, channel, name, code, vdd, extra=""):
    sources = Path("benches/sources.spice").resolve()
    bench = CHANNEL_BENCH.format(start=EDGE_AT, codes=code_sources(code, vdd), channel=name)
    return f".include {header}\n{cells}\n{extra}\n{channel}\n.include {sources}\n{bench}"


def plate_node(cells):
    """b0's plate: its slice is the only one on its bit, so the net keeps a name through extraction."""
    return "xs0_plate" if re.search(r"\bxs0_plate\b", cells) else "xs0.plate"


# DC TABLES
ELEMENT = """\
vdd vdd 0 {vdd:.6g}
vin in 0 0
vout out 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vplate xelement.{plate} 0 {vdd:.6g}
vbn0 xelement.bn0 0 {vdd:.6g}
xelement in out line b0 b1 b2 b3 vdd 0 kazdel_delay
"""


def read_sweep(path):
    """The current column of a nested DC sweep, whose scale restarts with each outer step."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    names = lines[0].split()
    if len(names) != 2 or not names[1].startswith("i("):
        raise MeasurementError(f"{path} does not hold a sweep and one current: {names}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} is not two finite columns")
    return data[:, 1]


def tables(folder, header, cells, vdd):
    """DC currents of the element's devices, each table [outer sweep, inner sweep] over 0 to vdd.

    inv1: INV1 into the line over (in, line). inv2: INV2 into out over (line, out) with in high. reset:
    into out over (in, out) with the line high. gate_N: b0's gate from the line into its plate over
    (line, plate), with b0 at vdd and bn0 at GATE_DRIVES[N] of vdd below it. nmos_N: the same with bn0 at vdd,
    so the gate's PMOS is off, and b0 at GATE_DRIVES[N] of vdd. keeper: from vdd into b0's plate over
    (b0, plate), with the line following the plate so that the gate carries nothing.
    """
    step = vdd / GRID
    plate = plate_node(cells)
    sweep = f"0 {vdd:.6g} {step:.6g}"
    circuit = f".include {header}\n{cells}\n" + ELEMENT.format(vdd=vdd, plate=plate) + f"vline line 0 {vdd:.6g}\n"
    control = [f"dc vline {sweep} vin {sweep}", *write_control(["i(vline)"], "inv1.txt"),
               f"alter vin dc = {vdd:.6g}",
               f"dc vout {sweep} vline {sweep}", *write_control(["i(vout)"], "inv2.txt"),
               f"alter vline dc = {vdd:.6g}",
               f"dc vout {sweep} vin {sweep}", *write_control(["i(vout)"], "reset.txt"),
               f"alter vb0 dc = {vdd:.6g}"]
    for index, share in enumerate(GATE_DRIVES):
        control += [f"alter vbn0 dc = {(1 - share) * vdd:.6g}",
                    f"dc vplate {sweep} vline {sweep}", *write_control(["i(vplate)"], f"gate_{index}.txt")]
    control.append(f"alter vbn0 dc = {vdd:.6g}")
    for index, share in enumerate(GATE_DRIVES):
        control += [f"alter vb0 dc = {share * vdd:.6g}",
                    f"dc vplate {sweep} vline {sweep}", *write_control(["i(vplate)"], f"nmos_{index}.txt")]
    ngspice(folder, "tables", circuit, "\n".join(control))

    circuit = (f".include {header}\n{cells}\n" + ELEMENT.format(vdd=vdd, plate=plate)
               + f"eline line 0 xelement.{plate} 0 1\n")
    control = [f"dc vplate {sweep} vb0 {sweep}", *write_control(["i(vplate)"], "keeper.txt")]
    ngspice(folder, "keeper", circuit, "\n".join(control))

    axis = np.linspace(0, vdd, GRID + 1)
    found = {}
    names = ["inv1", "inv2", "reset", "keeper"] + [f"{kind}_{index}" for kind in ("gate", "nmos") for index in range(len(GATE_DRIVES))]
    for name in names:
        values = read_sweep(folder / f"{name}.txt")
        if values.size != axis.size ** 2:
            raise MeasurementError(f"{name}.txt holds {values.size} points, not {axis.size ** 2}")
        found[name] = values.reshape(axis.size, axis.size)
    return axis, found


# CAPACITANCES AT FIXED BIAS
# Small-signal charge at DC bias points, one source driven at a time, every other node held.
AC_ELEMENT = """\
vdd vdd 0 {vdd:.6g}
vin in 0 dc {vdd:.6g} ac 0
vline line 0 dc {vdd:.6g} ac 0
vout out 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
xelement in out line b0 b1 b2 b3 vdd 0 kazdel_delay
"""
SOURCES = ("vin", "vline", "vout", "vb0", "vb1", "vb2", "vb3")
SWEEPS = {
    # name: driven source, its partners, bias of the others
    "line": ("vline", ("vin", "vout", "vb0", "vb1", "vb2", "vb3"), {"vin": 1.0, "vout": 0.0}),
    "input": ("vin", ("vline", "vout"), {"vline": 1.0, "vout": 0.0}),
    "output": ("vout", ("vline", "vin"), {"vin": 1.0, "vline": 0.45}),
    **{f"pin{bit}": (f"vb{bit}", ("vline",), {"vin": 1.0, "vout": 0.0, "vline": 1.0}) for bit in BITS},
}


def capacitance_sweeps(folder, header, cells, vdd):
    """Capacitance of each node and its coupling to the others, in F, over its bias from 0 to vdd.

    The line is swept at code 0 and with each bit alone on; its plates follow it through their gates.
    Each bit pin is swept at code 0.
    """
    biases = np.linspace(0, vdd, BIASES)
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "set appendwrite"]
    runs = [(name, 0) for name in SWEEPS] + [("line", 1 << bit) for bit in BITS]
    for name, code in runs:
        driven, partners, held = SWEEPS[name]
        control += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0:.6g}" for bit in BITS]
        control += [f"alter {source} dc = {share * vdd:.6g}" for source, share in held.items()]
        control += [f"alter {source} acmag = 0" for source in SOURCES]
        control.append(f"alter {driven} acmag = 1")
        for bias in biases:
            control += [f"alter {driven} dc = {bias:.6g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                        f"wrdata {name}_{code:02d}.txt i({driven}) {' '.join(f'i({p})' for p in partners)}"]
    # The points are appended, so a file left by an earlier run must go first.
    for name, code in runs:
        (folder / f"{name}_{code:02d}.txt").unlink(missing_ok=True)
    circuit = f".include {header}\n{cells}\n" + AC_ELEMENT.format(vdd=vdd)
    ngspice(folder, "capacitances", circuit, "\n".join(control))

    # b0's plate driven with the line held beside it at the same bias, so that the plate's coupling to
    # the line is told apart from its capacitance to ground. Then b0's pin driven with both held, which
    # splits its coupling between the plate and the line.
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "set appendwrite", f"alter vb0 dc = {vdd:.6g}"]
    for driven, name, partners in (("vplate", "plate_01", ("vline",)), ("vb0", "split_01", ("vline", "vplate"))):
        control += [f"alter {source} acmag = 0" for source in SOURCES + ("vplate",)]
        control.append(f"alter {driven} acmag = 1")
        for bias in biases:
            control += [f"alter vline dc = {bias:.6g}", f"alter vplate dc = {bias:.6g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                        f"wrdata {name}.txt i({driven}) {' '.join(f'i({p})' for p in partners)}"]
        (folder / f"{name}.txt").unlink(missing_ok=True)
    circuit += f"vplate xelement.{plate_node(cells)} 0 dc {vdd:.6g} ac 0\n"
    ngspice(folder, "plate_capacitance", circuit, "\n".join(control))

    found = {}
    partners = {run: SWEEPS[run[0]][1] for run in runs}
    partners["plate", 1] = ("vline",)
    partners["split", 1] = ("vline", "vplate")
    for (name, code), names in partners.items():
        rows = read_ac(folder / f"{name}_{code:02d}.txt", 1 + len(names))
        if rows.shape[0] != BIASES:
            raise MeasurementError(f"{name}_{code:02d}.txt holds {rows.shape[0]} bias points, not {BIASES}")
        omega = 2 * np.pi * FREQUENCY
        # Current into the driven node is -i(source); a coupling pushes +i(partner) into its partner.
        found[name, code] = {"own": -rows[:, 0] / omega, **{partner: rows[:, 1 + index] / omega for index, partner in enumerate(names)}}
    return biases, found


def read_ac(path, currents):
    """Imaginary parts of each AC point's currents, from a wrdata file appended once per point."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        if len(words) != 1 + 2 * currents:
            raise MeasurementError(f"{path}: a line of {len(words)} columns, not {1 + 2 * currents}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
        rows.append(values[2::2])
    if not rows:
        raise MeasurementError(f"{path} holds no AC point")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return rows


# FITS
def fit_model(axis, table, biases, capacitance, vdd):
    """Model parameters from the DC tables and the capacitance sweeps, and each fit's largest error."""
    outer, inner = np.meshgrid(axis, axis, indexing="ij")
    parameters, errors = {}, {}

    pull_up, pull_down, errors["stage_one"] = fit.fit_inverter(outer, inner, table["inv1"], vdd)
    parameters.update(prefixed("p1", pull_up), **prefixed("n1", pull_down))
    pull_up, pull_down, errors["stage_two"] = fit.fit_inverter(outer, inner, table["inv2"], vdd)
    parameters.update(prefixed("p2", pull_up), **prefixed("n2", pull_down))
    reset, errors["reset"] = fit.fit_reset(outer, inner, -(table["reset"] - table["reset"][-1]))
    parameters.update(prefixed("r", reset))

    # Gate: tables over (line, plate), current from the line into the plate
    line, plate = outer, inner
    low, high = np.minimum(line, plate), np.maximum(line, plate)
    drives = [share * vdd for share in GATE_DRIVES]
    across = np.concatenate([line - plate] * len(drives))
    nmos, errors["gate_nmos"] = fit.fit_device(np.concatenate([drive - low for drive in drives]), across,
                                               np.concatenate([table[f"nmos_{index}"] for index in range(len(drives))]),
                                               vsb=np.concatenate([low] * len(drives)))
    # The PMOS alone: the whole gate less its NMOS at full drive. A PMOS that carries next to nothing
    # (its gate held off) is taken as off, with no current, since its leakage has no shape to fit.
    through_pmos = np.concatenate([table[f"gate_{index}"] - table["nmos_0"] for index in range(len(drives))])
    if np.max(np.abs(through_pmos)) < OFF_SHARE * np.max(np.abs(table["nmos_0"])):
        pmos, errors["gate_pmos"] = dict(nmos, k=0.0), 0.0
    else:
        pmos, errors["gate_pmos"] = fit.fit_device(np.concatenate([high - (vdd - drive) for drive in drives]), across,
                                                   through_pmos, vsb=np.concatenate([vdd - high] * len(drives)))
    parameters.update(prefixed("gn", nmos), **prefixed("gp", pmos))
    both = fit.gate(line, plate, vdd, 0.0, vdd, nmos, pmos)
    errors["gate"] = float(np.max(np.abs(both - table["gate_0"])) / np.max(np.abs(table["gate_0"])))

    # Keeper: table over (b0, plate), current from vdd into the plate
    gate_voltage, plate = outer, inner
    keeper, errors["keeper"] = fit.fit_device(vdd - gate_voltage, vdd - plate, table["keeper"])
    parameters.update(prefixed("kp", keeper))

    values, found = capacitances(biases, capacitance, vdd)
    parameters.update(values)
    errors.update(found)
    return parameters, errors


def prefixed(prefix, values):
    return {f"{prefix}_{name}": value for name, value in values.items()}


def capacitances(biases, found, vdd):
    """Node and coupling capacitances from the sweeps, most as means over their sweep.

    INV1's coupling from in to the line grows as its NMOS leaves saturation, so it is a step in
    v(in, line) fitted over both the line's and the input's sweeps. The line's own capacitance is what
    is left at code 0 after every coupling, as a square in its voltage. Each bit pin couples to the line
    more while its gates are on, as a step in v(b, line) for each slice, and a bit's plates are what the
    line gains with that bit on, less that step. The coupling between plate and line carries nothing
    while the plates follow the line, so it is measured apart, on b0's plate.
    """
    line = found["line", 0]
    across = np.concatenate([vdd - biases, biases - vdd])
    coupling = np.concatenate([line["vin"], found["input", 0]["vline"]])
    errors = {}
    values, errors["in_line_coupling"] = fit.fit_step(across, coupling)
    values = {"cil0": values["level"], "cil1": values["rise"], "vil": values["middle"], "wil": values["width"]}
    in_line = fit.step(biases - vdd, values["cil0"], values["cil1"], values["vil"], values["wil"])
    values["clo"] = float(np.mean(found["output", 0]["vline"]))
    values["cin"] = float(np.mean(found["input", 0]["own"] - in_line))
    values["cout"] = float(np.mean(found["output", 0]["own"])) - values["clo"]
    # While a slice is on, its pin gains a coupling to the plate (b0's split, a mean) and to the line, a
    # step in v(b, line) as the gate's NMOS turns on.
    values["cbp"] = float(np.mean(found["split", 1]["vplate"]))
    gained = {bit: found["line", 1 << bit][f"vb{bit}"] - line[f"vb{bit}"] for bit in BITS}
    step, errors["bit_coupling"] = fit.fit_step(np.concatenate([vdd - biases] * len(BITS)),
                                                np.concatenate([gained[bit] / (1 << bit) - values["cbp"] for bit in BITS]))
    values.update(cbs=step["level"], cbr=step["rise"], vbl=step["middle"], wbl=step["width"])
    for bit in BITS:
        values[f"cbo{bit}"] = float(np.mean(line[f"vb{bit}"]))
        # The pin's own load at vdd, where a bit that is on rests: mostly its complement inverter's gates
        pin = found[f"pin{bit}", 0]
        values[f"cpin{bit}"] = float(pin["own"][-1] - pin["vline"][-1])
    # The plates couple to the line across their gates whether these are on or not (b0's plate shows
    # the same coupling with its gate off), so at code 0 that coupling is part of the line's load.
    across = float(np.mean(found["plate", 1]["vline"]))
    for bit in BITS:
        values[f"clp{bit}"] = across * (1 << bit)
    own = (line["own"] - fit.step(vdd - biases, values["cil0"], values["cil1"], values["vil"], values["wil"])
           - values["clo"] - sum(values[f"cbo{bit}"] + values[f"clp{bit}"] for bit in BITS))
    square, slope, base = np.polyfit(biases, own, 2)
    values.update(cl0=float(base), cl1=float(slope), cl2=float(square))
    # A bit turned on takes its plates' coupling off the line's load, so the gain understates the plates by it.
    for bit in BITS:
        plate = found["line", 1 << bit]["own"] - line["own"] - gained[bit] + values[f"clp{bit}"]
        values[f"cp{bit}"] = float(np.mean(plate))
    # A capacitance left as a difference of sums keeps a rounding residue, so positive means above a floor.
    # The steps' levels and rises are fitted as logs and may come out near zero, so they are left out.
    # With the gate's PMOS held off (the NMOS-only fault) a plate stops following the line above about
    # 0.8 V, the pin's gain less its plate coupling goes negative there, and the step's level runs to zero.
    for name, value in values.items():
        if not value > SMALLEST and name not in STEPPED:
            raise MeasurementError(f"the capacitance {name} is {value:g} F, not positive")
    return values, errors


def bound_failures(parameters):
    """Fitted drive parameters that ended on a bound, as 'name = value'."""
    ended = []
    for prefix in ("p1", "n1", "p2", "n2", "gn", "gp", "kp", "r"):
        values = {name[len(prefix) + 1:]: value for name, value in parameters.items() if name.startswith(prefix + "_")}
        bounds = fit.RESET_BOUNDS if prefix == "r" else fit.BOUNDS
        ended += [f"{prefix}_{name} = {values[name]:.4g}" for name in fit.on_bounds(values, bounds)]
    return ended


def model_text(parameters):
    cards = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return (f".model kazdel_delay_fit kazdel_delay_va\n{cards}\n"
            ".subckt kazdel_delay_model in out line b0 b1 b2 b3 vdd vss\n"
            "nmodel in out line b0 b1 b2 b3 vdd vss kazdel_delay_fit\n"
            ".ends kazdel_delay_model\n")


def characterise(folder, header, cells, vdd):
    axis, table = tables(folder, header, cells, vdd)
    biases, capacitance = capacitance_sweeps(folder, header, cells, vdd)
    parameters, errors = fit_model(axis, table, biases, capacitance, vdd)
    ended = bound_failures(parameters)
    if ended:
        raise MeasurementError(f"fitted parameters ended on a bound: {', '.join(ended)}")
    (folder / "model.spice").write_text(model_text(parameters))
    return parameters, errors


# RUNS
# b0's plate in the channel, on the element and inside the model
ELEMENT_PLATE = "xdut.xdelay.{}"
MODEL_PLATE = "n.xdut.xdelay.nmodel#plate0"


def simulate(folder, name, circuit, plate):
    nets = ["trig_src", "out", "xdut.line", "xdut.dly", plate]
    control = [f"save {' '.join(nets)}", f"tran 1p {STOP:g} 0 2p", *write_control([f"v({net})" for net in nets], f"{name}.txt")]
    ngspice(folder, name, circuit, "\n".join(control))
    return read_table(folder / f"{name}.txt")


def plate_gap(wave, vdd, plate):
    """b0's plate less the line where dly crosses mid-supply, and the line there."""
    time, line, dly = (column(wave, name) for name in ("time", "v(xdut.line)", "v(xdut.dly)"))
    found = crossings(time, dly, vdd / 2, rising=True)
    if found.size == 0:
        raise MeasurementError("dly never rises through mid-supply")
    crossing = float(np.interp(found[0], time, line))
    return float(np.interp(found[0], time, column(wave, f"v({plate})"))) - crossing, crossing


def edge_delay(wave, code, vdd, what):
    """The delay of the trigger edge, after checking a rest at vdd and exactly one impulse."""
    line = column(wave, "v(xdut.line)")[0]
    if abs(line - vdd) > 0.01 * vdd:
        raise MeasurementError(f"{what} at code {code} rests with the line at {line:.3f} V, not vdd")
    delays, counts = delay.code_delays(column(wave, "time"), column(wave, "v(trig_src)"), column(wave, "v(out)"),
                                       [WINDOW], vdd, IMPULSE_FLOOR * vdd)
    if counts[0] != 1:
        raise MeasurementError(f"{what} at code {code}: the edge gives {counts[0]} impulses, not one")
    return float(delays[0])


def run_codes(folder, header, cells, channel, vdd, codes, suffix=""):
    """Delays of the element and of the model at each code, as two dicts."""
    element, model = element_channel(channel), model_channel(channel)
    extra = f".include {folder / 'model.spice'}"
    measured, modelled = {}, {}
    for code in codes:
        name = f"element_{code:02d}{suffix}"
        circuit = channel_circuit(header, cells, element, "element_channel", code, vdd)
        measured[code] = edge_delay(simulate(folder, name, circuit, ELEMENT_PLATE.format(plate_node(cells))), code, vdd, "element")
        name = f"model_{code:02d}{suffix}"
        circuit = channel_circuit(header, cells, model, "model_channel", code, vdd, extra)
        modelled[code] = edge_delay(simulate(folder, name, circuit, MODEL_PLATE), code, vdd, "model")
    return measured, modelled


def plate_gaps(folder, vdd, cells):
    """b0's plate gap and the line at INV2's crossing at code 15, on the element and on the model."""
    gaps = {}
    for view, plate in (("element", ELEMENT_PLATE.format(plate_node(cells))), ("model", MODEL_PLATE)):
        gaps[view] = plate_gap(read_table(folder / f"{view}_15.txt"), vdd, plate)
    return gaps


# FIGURES
def full_scale_error(model, transistor):
    """The model's full scale against the transistors', as a share of the transistors', magnitude only."""
    if not transistor > 0:
        raise MeasurementError(f"the transistors' full scale is {transistor:g} s, so an error against it has no meaning")
    return abs(model - transistor) / transistor


def code_error(measured, modelled):
    """Largest per-code delay difference, model less transistors, in s, with its sign."""
    differences = np.array([modelled[code] - measured[code] for code in sorted(measured)])
    return float(differences[np.argmax(np.abs(differences))])


def report(measured, modelled, parameters, errors):
    """Printed figures of the corner bench, from each code's delays and the fit."""
    transistor_delays = [measured[code] for code in CODES]
    model_delays = [modelled[code] for code in CODES]
    transistor = delay.full_scale(transistor_delays)
    model = delay.full_scale(model_delays)
    lines = []
    for code in CODES:
        lines.append(f"delay_code_{code:02d}_ps = {measured[code] * 1e12:.2f}")
        lines.append(f"model_delay_code_{code:02d}_ps = {modelled[code] * 1e12:.2f}")
    lines += [f"{name}_ff = {parameters[name] * 1e15:.2f}" for name in ("cin", "cil0", "cil1", "cl0", "clo", "cout")]
    lines += [f"plate_{bit}_ff = {parameters[f'cp{bit}'] * 1e15:.2f}" for bit in BITS]
    lines += [f"{name}_fit_error_pct = {value * 100:.2f}" for name, value in errors.items()]
    transistor_dnl, model_dnl = delay.dnl(transistor_delays), delay.dnl(model_delays)
    return lines + [
        f"transistor_full_scale_ps = {transistor * 1e12:.2f}",
        f"full_scale_ps = {model * 1e12:.2f}",
        f"transistor_dnl_lsb = {transistor_dnl:.4f}",
        f"model_dnl_lsb = {model_dnl:.4f}",
        f"dnl_difference_lsb = {abs(model_dnl - transistor_dnl):.4f}",
        f"code_error_ps = {code_error(measured, modelled) * 1e12:.2f}",
        f"full_scale_error_pct = {full_scale_error(model, transistor) * 100:.2f}",
    ]


def condition_header(header, folder, name, vdd=None, temperature=None):
    """A copy of the corner's header at another supply or temperature."""
    text = Path(header).read_text()
    if vdd is not None:
        text, found = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M | re.I)
        if found != 1:
            raise MeasurementError(f"the header sets vdd {found} times, not once")
    if temperature is not None:
        text, found = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.M | re.I)
        if found != 1:
            raise MeasurementError(f"the header sets the temperature {found} times, not once")
    path = folder / f"header_{name}.spice"
    path.write_text(text)
    return path


def condition_report(results, vdd):
    """Figures of the nominal fit beside the transistors at each supply and temperature."""
    lines, full_scale = [], {}
    for name, (measured, modelled) in results.items():
        transistor = measured[15] - measured[0]
        model = modelled[15] - modelled[0]
        full_scale[name] = transistor, model
        lines += [f"transistor_full_scale_{name}_ps = {transistor * 1e12:.2f}",
                  f"full_scale_{name}_ps = {model * 1e12:.2f}",
                  f"code_error_{name}_ps = {code_error(measured, modelled) * 1e12:.2f}",
                  f"full_scale_error_{name}_pct = {full_scale_error(model, transistor) * 100:.2f}"]
    low, high = (supply_name(supply) for supply in SUPPLIES)
    span = (SUPPLIES[1] - SUPPLIES[0]) * 1e3
    for index, view in enumerate(("transistor", "model")):
        slope = (full_scale[high][index] - full_scale[low][index]) / span
        lines.append(f"{view}_supply_slope_ps_per_mv = {slope * 1e12:.4f}")
    return lines


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def temperature_name(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def main():
    bench = spice.command()
    folder, header, vdd, cells, channel = bench.folder, bench.header, bench.vdd, bench.cells, bench.channel
    parameters, errors = characterise(folder, header, cells, vdd)

    if sys.argv[1:] == ["conditions"]:
        results = {}
        for supply in SUPPLIES:
            name = supply_name(supply)
            moved = condition_header(header, folder, name, vdd=supply)
            results[name] = run_codes(folder, moved, cells, channel, supply, ENDS, f"_{name}")
        for temperature in TEMPERATURES:
            name = temperature_name(temperature)
            moved = condition_header(header, folder, name, temperature=temperature)
            results[name] = run_codes(folder, moved, cells, channel, vdd, ENDS, f"_{name}")
        print("\n".join(condition_report(results, vdd)))
        return
    if sys.argv[1:]:
        raise MeasurementError(f"unknown arguments {sys.argv[1:]}; give none, or 'conditions'")

    measured, modelled = run_codes(folder, header, cells, channel, vdd, CODES)
    gaps = plate_gaps(folder, vdd, cells)
    print("\n".join(report(measured, modelled, parameters, errors)))
    print(f"plate_gap_v = {gaps['element'][0]:.4f}\nmodel_plate_gap_v = {gaps['model'][0]:.4f}\n"
          f"line_crossing_v = {gaps['element'][1]:.4f}\nmodel_line_crossing_v = {gaps['model'][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
