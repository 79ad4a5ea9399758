import sys
from pathlib import Path

import numpy as np

from . import delay, fit, netlist, spice
from .post import IMPULSE_FLOOR
from .waveform import MeasurementError, column, crossings, read_table

CODES = range(16)
GRID = 24  # DC steps over the supply


# TRIGGER
# One edge to leave every plate where the gate leaves it, 2 ns high and 2 ns low as at the fastest use,
# then the measured edge.
PRIME = 0.5e-9
PERIOD = 4e-9
STOP = 6e-9
MEASURED = PRIME + PERIOD

ELEMENT_BENCH = """\
vdd vdd 0 {{vdd}}
vin in 0 0
vline line 0 0
vout out 0 0
xelement in out line 0 0 0 0 vdd 0 kazdel_delay
"""

CHANNEL_BENCH = """\
vdd vdd 0 {{vdd}}
xtrig trig_src 0 smooth_train level={{vdd}} start={prime:g} high=2n period={period:g} edge=150p count=2
rtrig trig_src trig 50
{codes}
xdut trig out b0 b1 b2 b3 vdd 0 {channel}
rload out 0 50
cload out 0 0.3p
"""

# Current probes on the element's input and output, outside it, so that the receiver's and former's
# wire loads stay with their nets.
PROBES = ("vprobe_in rx in_element 0", "vprobe_out dly_element dly 0")


def ngspice(folder, name, circuit, control):
    spice.run(folder, name, f"model bench, {name}", circuit, control)


def write_control(vectors, name):
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"wrdata {name} {' '.join(vectors)}"]


# CHANNEL VARIANTS
def rewired(channel, name, element=None, ports=None, around=()):
    """The channel as subcircuit name, with xdelay's subcircuit or first two ports replaced and lines added beside it."""
    out, found = [], 0
    for line in netlist.logical_lines(channel):
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = name
        elif words[0].lower() == "xdelay":
            if words[-1].lower() != "kazdel_delay":
                raise MeasurementError(f"xdelay is a {words[-1]}, not a kazdel_delay")
            words[-1] = element or words[-1]
            words[1:3] = ports or words[1:3]
            out += around
            found += 1
        out.append(" ".join(words))
    if found != 1:
        raise MeasurementError(f"the channel has {found} xdelay instances, not one")
    return "\n".join(out) + "\n"


def probe_channel(channel):
    """A 0 V source on each side of the delay element, as subcircuit probe_channel."""
    return rewired(channel, "probe_channel", ports=["in_element", "dly_element"], around=PROBES)


def model_channel(channel, name="model_channel"):
    """The model in place of the delay element, as subcircuit name."""
    return rewired(channel, name, element="kazdel_delay_model")


def code_sources(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0.0
        lines += [f"vb{bit} b{bit}_src 0 {level:g}", f"rb{bit} b{bit}_src b{bit} 1k"]
    return "\n".join(lines)


def channel_circuit(header, cells, channel, name, code, vdd, extra=""):
    sources = Path("benches/sources.spice").resolve()
    bench = CHANNEL_BENCH.format(prime=PRIME, period=PERIOD, codes=code_sources(code, vdd), channel=name)
    return f".include {header}\n{cells}\n{extra}\n{channel}\n.include {sources}\n{bench}"


# DC TABLES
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
    """INV1's current into the line over (in, line), INV2's into out over (line, out) with in high, and
    the same with the line high over (in, out), which holds the reset."""
    step = vdd / GRID
    circuit = f".include {header}\n{cells}\n" + ELEMENT_BENCH.format()
    control = [f"dc vline 0 {vdd:.6g} {step:.6g} vin 0 {vdd:.6g} {step:.6g}", *write_control(["i(vline)"], "inv1.txt"),
               f"alter vin dc = {vdd:.6g}",
               f"dc vout 0 {vdd:.6g} {step:.6g} vline 0 {vdd:.6g} {step:.6g}", *write_control(["i(vout)"], "inv2.txt"),
               f"alter vline dc = {vdd:.6g}",
               f"dc vout 0 {vdd:.6g} {step:.6g} vin 0 {vdd:.6g} {step:.6g}", *write_control(["i(vout)"], "reset.txt")]
    ngspice(folder, "tables", circuit, "\n".join(control))
    axis = np.linspace(0, vdd, GRID + 1)
    found = {}
    for name in ("inv1", "inv2", "reset"):
        values = read_sweep(folder / f"{name}.txt")
        if values.size != axis.size ** 2:
            raise MeasurementError(f"{name}.txt holds {values.size} points, not {axis.size ** 2}")
        found[name] = values.reshape(axis.size, axis.size)  # [outer sweep, inner sweep]
    return axis, found


# ONE CODE AS TRANSISTORS
PROBE_NETS = ["trig_src", "xdut.in_element", "xdut.line", "xdut.dly_element", "out"]
PROBE_CURRENTS = ["v.xdut.vprobe_in#branch", "v.xdut.vprobe_out#branch"]


def simulate_code(folder, header, cells, channel, code, vdd, plate):
    name = f"element_{code:02d}"
    nets = PROBE_NETS + ([plate] if plate else [])
    vectors = [f"v({net})" for net in nets] + PROBE_CURRENTS
    control = [f"save {' '.join(nets)} {' '.join(PROBE_CURRENTS)}", f"tran 1p {STOP:g} 0 2p", *write_control(vectors, f"{name}.txt")]
    ngspice(folder, name, channel_circuit(header, cells, channel, "probe_channel", code, vdd), "\n".join(control))
    return read_table(folder / f"{name}.txt")


def plate_of(code, plate):
    """b0's plate is probed at code 15 alone, where every slice is on."""
    return plate if code == 15 else None


def measure(waves, vdd, axis, table, plate):
    return {code: analyse_code(waves[code], code, vdd, axis, table, plate_of(code, plate)) for code in CODES}


def analyse_code(wave, code, vdd, axis, table, plate):
    """Delay of the measured edge, and the line, input and output capacitances along it."""
    currents = PROBE_CURRENTS
    time = column(wave, "time")
    source, vin, line, vout = (column(wave, f"v({net})") for net in PROBE_NETS[:4])
    after = time > MEASURED - PERIOD / 2

    def edge(value, level, what):
        found = crossings(time[after], value[after], level, rising=True)
        if found.size == 0:
            raise MeasurementError(f"code {code}: {what} never rises through {level:.3f} V on the measured edge")
        return found[0]

    start = edge(vin, 0.05 * vdd, "in")
    input_top = edge(vin, 0.95 * vdd, "in")
    cross = edge(vout, vdd / 2, "dly")

    # Charge that INV1 takes from the line, from its DC current along the transient's own path
    into_line = fit.bilinear(axis, axis, table["inv1"], line, vin)
    line_capacitance = fit.charge_capacitance(time, into_line, line, start, cross)

    # INV2's current less what the former takes, with the reset's share as it turns off
    reset_share = fit.bilinear(axis, axis, table["reset"], vout, vin) - fit.bilinear(axis, axis, table["reset"], vout, np.full_like(vin, vdd))
    into_out = fit.bilinear(axis, axis, table["inv2"], vout, line) + reset_share - column(wave, currents[1])
    output_capacitance = fit.charge_capacitance(time, into_out, vout, start, cross)
    input_capacitance = fit.charge_capacitance(time, column(wave, currents[0]), vin, start, input_top)

    delays, counts = delay.code_delays(time, source, column(wave, "v(out)"), [(MEASURED - PERIOD / 2, STOP)], vdd, IMPULSE_FLOOR * vdd)
    if counts[0] != 1:
        raise MeasurementError(f"code {code}: the measured edge gives {counts[0]} impulses, not one")
    result = {"delay": delays[0], "line": line_capacitance, "input": input_capacitance, "output": output_capacitance,
              "crossing": float(np.interp(cross, time, line))}
    if plate:
        result["plate_gap"] = float(np.interp(cross, time, column(wave, f"v({plate})")) - result["crossing"])
    return result


# FITS
def fit_model(axis, table, measured, vdd):
    vin, vline = np.meshgrid(axis, axis, indexing="ij")
    stage_one = fit.fit_inverter(vin, vline, table["inv1"], vdd)
    vline_outer, vout = np.meshgrid(axis, axis, indexing="ij")
    stage_two = fit.fit_inverter(vline_outer, vout, table["inv2"], vdd)
    reset_in, reset_out = np.meshgrid(axis, axis, indexing="ij")
    sunk = -(table["reset"] - table["reset"][-1])
    reset, reset_error = fit.fit_reset(reset_in, reset_out, sunk)

    codes = np.array(sorted(measured))
    lines = np.array([measured[code]["line"] for code in codes])
    if np.any(lines <= 0):
        raise MeasurementError("a code's line capacitance is not positive")
    # The plates lag less behind a slower line, so the unit grows with the code, and a square term
    # carries that bow.
    square, unit, base = np.polyfit(codes, lines, 2)
    parameters = {"c0": base, "cu": unit, "cq": square,
                  "cin": float(np.mean([measured[code]["input"] for code in codes])),
                  "cout": float(np.mean([measured[code]["output"] for code in codes]))}
    for prefix, values in (("p1", stage_one[0]), ("n1", stage_one[1]), ("p2", stage_two[0]), ("n2", stage_two[1])):
        parameters.update({f"{prefix}_{name}": value for name, value in values.items()})
    parameters.update({f"r_{name}": value for name, value in reset.items()})
    errors = {"stage_one": stage_one[2], "stage_two": stage_two[2], "reset": reset_error,
              "line": float(np.max(np.abs(base + unit * codes + square * codes ** 2 - lines)) / unit)}
    return parameters, errors


def model_text(parameters):
    cards = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return (f".model kazdel_delay_fit kazdel_delay_va\n{cards}\n"
            ".subckt kazdel_delay_model in out line b0 b1 b2 b3 vdd vss\n"
            "nmodel in out line b0 b1 b2 b3 vdd vss kazdel_delay_fit\n"
            ".ends kazdel_delay_model\n")


# ONE CODE AS THE MODEL
def simulate_model(folder, header, cells, channel, code, vdd):
    name = f"model_{code:02d}"
    vectors = ["v(trig_src)", "v(out)", "v(xdut.line)", "v(xdut.dly)"]
    control = ["save trig_src out xdut.line xdut.dly", f"tran 1p {STOP:g} 0 2p", *write_control(vectors, f"{name}.txt")]
    extra = f".include {folder / 'model.spice'}"
    ngspice(folder, name, channel_circuit(header, cells, channel, "model_channel", code, vdd, extra), "\n".join(control))
    return read_table(folder / f"{name}.txt")


def model_delay(wave, code, vdd):
    """The model's delay on the measured edge, after it has fired on the priming edge as the element does."""
    # The model must rest where the element does, or its first edge is not the element's.
    line, dly = column(wave, "v(xdut.line)")[0], column(wave, "v(xdut.dly)")[0]
    if abs(line - vdd) > 0.01 * vdd or abs(dly) > 0.01 * vdd:
        raise MeasurementError(f"model at code {code} rests with the line at {line:.3f} V and dly at {dly:.3f} V")

    windows = [(0.0, MEASURED - PERIOD / 2), (MEASURED - PERIOD / 2, STOP)]
    delays, counts = delay.code_delays(column(wave, "time"), column(wave, "v(trig_src)"), column(wave, "v(out)"),
                                       windows, vdd, IMPULSE_FLOOR * vdd)
    if list(counts) != [1, 1]:
        raise MeasurementError(f"model at code {code}: the two edges give {list(counts)} impulses, not one each")
    return delays[1]


# FIGURES
def full_scale_error(model, transistor):
    """The model's full scale against the transistors', as a share of the transistors', magnitude only."""
    if not transistor > 0:
        raise MeasurementError(f"the transistors' full scale is {transistor:g} s, so an error against it has no meaning")
    return abs(model - transistor) / transistor


def report(measured, modelled, parameters, errors):
    """Printed figures of the bench, from each code's measurement and model delay and the fit."""
    transistor = delay.full_scale([measured[code]["delay"] for code in CODES])
    model = delay.full_scale([modelled[code] for code in CODES])
    lines = []
    for code in CODES:
        lines.append(f"delay_code_{code:02d}_ps = {measured[code]['delay'] * 1e12:.2f}")
        lines.append(f"model_delay_code_{code:02d}_ps = {modelled[code] * 1e12:.2f}")
    return lines + [
        f"line_c0_ff = {parameters['c0'] * 1e15:.2f}",
        f"line_cu_ff = {parameters['cu'] * 1e15:.3f}",
        f"line_cq_ff = {parameters['cq'] * 1e15:.4f}",
        f"line_unit_ff = {(parameters['cu'] + 15 * parameters['cq']) * 1e15:.3f}",
        f"line_fit_error_lsb = {errors['line']:.3f}",
        f"input_c_ff = {parameters['cin'] * 1e15:.2f}",
        f"output_c_ff = {parameters['cout'] * 1e15:.2f}",
        f"stage_one_fit_error_pct = {errors['stage_one'] * 100:.2f}",
        f"stage_two_fit_error_pct = {errors['stage_two'] * 100:.2f}",
        f"reset_fit_error_pct = {errors['reset'] * 100:.2f}",
        f"line_crossing_v = {measured[15]['crossing']:.4f}",
        f"plate_gap_v = {measured[15]['plate_gap']:.4f}",
        f"transistor_full_scale_ps = {transistor * 1e12:.2f}",
        f"full_scale_ps = {model * 1e12:.2f}",
        f"model_dnl_lsb = {delay.dnl([modelled[code] for code in CODES]):.4f}",
        f"full_scale_error_pct = {full_scale_error(model, transistor) * 100:.2f}",
    ]


def main():
    bench = spice.command()
    folder, header, vdd, cells, channel = bench.folder, bench.header, bench.vdd, bench.cells, bench.channel

    # b0's slice is the only one on its bit, so its plate keeps a name through extraction.
    plate = "xdut.xdelay.xs0_plate" if "xs0_plate" in cells else "xdut.xdelay.xs0.plate"

    axis, table = tables(folder, header, cells, vdd)
    probed = probe_channel(channel)
    waves = {code: simulate_code(folder, header, cells, probed, code, vdd, plate_of(code, plate)) for code in CODES}
    measured = measure(waves, vdd, axis, table, plate)
    parameters, errors = fit_model(axis, table, measured, vdd)
    (folder / "model.spice").write_text(model_text(parameters))

    swapped = model_channel(channel)
    modelled = {code: model_delay(simulate_model(folder, header, cells, swapped, code, vdd), code, vdd) for code in CODES}

    print("\n".join(report(measured, modelled, parameters, errors)))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
