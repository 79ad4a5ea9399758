import re
import sys
from dataclasses import dataclass

import numpy as np

from . import netlist, noise, spice
from .waveform import MeasurementError, column, crossings, read_table, slope_at

# LEADING-EDGE PATH
# Output net of each stage from the bench top, in order from the trigger.
STAGES = [
    ("receiver_1", "xdut.xreceiver.mid1"),
    ("receiver_2", "xdut.xreceiver.mid2"),
    ("receiver_3", "xdut.xreceiver.mid3"),
    ("receiver_4", "xdut.rx"),
    ("line", "xdut.line"),
    ("inv2", "xdut.dly"),
    ("former_a", "xdut.xformer.a"),
    ("nor", "xdut.pulse"),
    ("driver_1", "xdut.xdriver.mid1"),
    ("driver_2", "xdut.xdriver.mid2"),
    ("driver_3", "xdut.xdriver.mid3"),
    ("driver_4", "out"),
]
INPUT = "trig"

# Each block is biased through its own input, so the gain ahead of a stage is never more than its block's.
# The receiver's input is the trigger itself; the others are cut from the block ahead and fed by vbias.
BLOCKS = [
    (None, 0),
    ("xdelay", 4),
    ("xformer", 6),
    ("xdriver", 8),
]

# The NOR sees a and its complement at DC, so b is held low to reach its threshold, as on the leading edge.
# The dly reset is driven from in, which sits near INV1's threshold at every bias, so its gate inb is held
# low as well. On the leading edge inb has fallen before INV2's PMOS turns on.
HOLDS = [("kazdel_former", "b", 0), ("kazdel_delay", "inb", 0)]

BAND = (1e6, 20e9)
SWEEP = "v-sweep"  # scale of a .dc written by wrdata
ZOOM_POINTS = 200
ZOOM_LEVELS = 4
BENCH = """\
vdd vdd 0 {{vdd}}
vtrig trig_src 0 {trigger} ac 1
vbias bias_in 0 dc 0 ac 1
rtrig trig_src trig 50
vcode code 0 {{vdd}}
rb0 code b0 1k
rb1 code b1 1k
rb2 code b2 1k
rb3 code b3 1k
xdut trig out b0 b1 b2 b3 vdd 0 bias_in kazdel_channel
rload out 0 50
cload out 0 0.3p
"""


def ngspice(folder, name, circuit, control):
    return spice.run(folder, name, f"jitter bench, {name}", circuit, control)


def rewire(channel, instance):
    """The channel with one more port, bias_in, which feeds the named block's input instead of the block ahead."""
    lines = netlist.logical_lines(channel)
    out, moved = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "kazdel_channel":
            line += " bias_in"
        elif instance and words[0].lower() == instance:
            words[1] = "bias_in"
            line, moved = " ".join(words), True
        out.append(line)
    if instance and not moved:
        raise MeasurementError(f"the channel has no instance {instance}")
    return "\n".join(out) + "\n"


def circuit_text(header, cells, channel, trigger):
    return f".include {header}\n{cells}\n{channel}\n.options sparse\n" + BENCH.format(trigger=trigger)


def transient(folder, circuit):
    nets = " ".join(f"v({net})" for _, net in STAGES)
    ngspice(folder, "transient", circuit, "\n".join([
        f"save trig_src {' '.join(net for _, net in STAGES)}",
        "tran 1p 6n 0 1p",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata transient.txt v(trig_src) {nets}"]))
    return read_table(folder / "transient.txt")


def sweep(folder, circuit, name, source, ranges):
    """One .dc of the bias source for each range, every stage net written."""
    nets = " ".join(f"v({net})" for net in [INPUT, *(net for _, net in STAGES)])
    lines = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for index, (low, high) in enumerate(ranges):
        step = (high - low) / ZOOM_POINTS
        lines += [f"dc {source} {low:.15g} {high:.15g} {step:.15g}", f"wrdata {name}_{index}.txt {nets}"]
    ngspice(folder, name, circuit, "\n".join(lines))
    return [read_table(folder / f"{name}_{index}.txt") for index in range(len(ranges))]


def bracket(x, error):
    """The grid interval in which error changes sign, the first one."""
    sign = np.sign(error)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if changes.size == 0:
        return None
    index = changes[0]
    return x[index], x[index + 1]


def stage_error(table, index, last_level):
    """Distance from the bias: an inverter's output at the next stage's input-equals-output point.

    The last stage drives the antenna feed, so its threshold is its output at half the impulse
    peak, and the stage ahead of it is biased at that same point.
    """
    if index >= len(STAGES) - 2:
        return table[f"v({STAGES[-1][1]})"] - last_level
    return table[f"v({STAGES[index][1]})"] - table[f"v({STAGES[index + 1][1]})"]


def bias_points(folder, circuit, label, source, stages, vdd, last_level):
    """Bias source level that puts each stage's output at the next stage's switching level."""
    levels = [sweep(folder, circuit, f"{label}_dc0", source, [(0.0, vdd)]) * len(stages)]
    for level in range(1, ZOOM_LEVELS):
        ranges = [zoom(table, index, last_level) for table, index in zip(levels[-1], stages)]
        levels.append(sweep(folder, circuit, f"{label}_dc{level}", source, ranges))
    return [threshold(table, index, last_level) for table, index in zip(levels[-1], stages)]


def zoom(table, index, last_level):
    """The sweep interval in which the stage reaches the next stage's switching level."""
    found = bracket(table[SWEEP], stage_error(table, index, last_level))
    if found is None:
        raise MeasurementError(f"stage {STAGES[index][0]} never reaches the next stage's switching level")
    return found


def threshold(table, index, last_level):
    """Bias and output level of a stage at the next stage's switching level, from the finest sweep."""
    x = table[SWEEP]
    error = stage_error(table, index, last_level)
    if bracket(x, error) is None:
        raise MeasurementError(f"stage {STAGES[index][0]} lost its switching level at the finest sweep")
    bias = float(np.interp(0.0, *_increasing(x, error)))
    return bias, float(np.interp(bias, x, table[f"v({STAGES[index][1]})"]))


def _increasing(x, error):
    order = np.argsort(error)
    return error[order], x[order]


def noise_summaries(folder, circuit, label, source, stages, points, first_input):
    """Stage gain at 1 kHz and ngspice's noise summary, at each stage's bias."""
    lines = []
    for index, (bias, _) in zip(stages, points):
        net = STAGES[index][1]
        ahead = STAGES[index - 1][1] if index != stages[0] else first_input
        lines += [f"alter {source} dc = {bias:.15g}", "ac lin 1 1e3 1e3",
                  f"let gain = real(v({net}) / v({ahead}))", f"echo @stage {index} gain $&gain",
                  f"noise v({net}) {source} dec 20 {BAND[0]:g} {BAND[1]:g} 1", "print all"]
    text = ngspice(folder, f"{label}_noise", circuit, "\n".join(lines))
    parts = re.split(r"(?m)^@stage (\d+) gain (\S+)\s*$", text)
    found = {int(parts[i]): (parts[i + 1], parts[i + 2].split("\n")) for i in range(1, len(parts) - 2, 3)}
    if sorted(found) != list(stages):
        raise MeasurementError(f"noise summaries for stages {sorted(found)} only, not {list(stages)}")
    results = []
    for index in stages:
        gain, lines = found[index]
        try:
            gain = float(gain)
        except ValueError as error:
            raise MeasurementError(f"unreadable gain of stage {STAGES[index][0]}: {gain}") from error
        results.append((gain, *noise.read_summary(lines)))
    return results


# STAGE ARITHMETIC
@dataclass
class Stage:
    name: str
    jitter: float  # s rms
    noise: float  # V rms, the stage's own
    slew: float  # V/s, magnitude
    gain: float
    level: float  # V, the next stage's switching level


def stage_jitter(time, wave, start, points, summaries, upstream, stages=STAGES):
    """Each stage's own output noise over its slew where its first edge after the trigger crosses its bias level.

    points holds (bias, level) and summaries (gain, total noise, noise leaves) for each stage, and upstream
    the devices ahead of it, whose noise the stage only passes on.
    """
    if not len(stages) == len(points) == len(summaries) == len(upstream):
        raise MeasurementError(f"{len(stages)} stages with {len(points)} biases, {len(summaries)} noise summaries "
                               f"and {len(upstream)} upstream sets")
    gains = [gain for gain, _, _ in summaries]
    results = []
    for index, ((name, net), (_, level), (gain, total, leaves)) in enumerate(zip(stages, points, summaries)):
        if abs(gain) < 1:
            raise MeasurementError(f"stage {name} is not in its transition region at its bias (gain {gain:.2f})")
        own = noise.own_noise(total, noise.by_device(leaves), upstream[index])
        value = column(wave, f"v({net})")
        when = first_edge(time, value, level, start, _direction(gains, index), name)
        slew = abs(slope_at(time, value, when))
        results.append(Stage(name, noise.jitter(own, slew), own, slew, gain, level))
    return results


def first_edge(time, value, level, start, rising, name):
    """The stage's first crossing of its level after the trigger, which must run the way its gains say."""
    right = crossings(time, value, level, rising=rising)
    wrong = crossings(time, value, level, rising=not rising)
    right, wrong = right[right > start], wrong[wrong > start]
    if right.size == 0:
        raise MeasurementError(f"stage {name} never crosses {level:.4f} V after the trigger")
    if wrong.size and wrong[0] < right[0]:
        way = "falling" if rising else "rising"
        raise MeasurementError(f"stage {name} first crosses {level:.4f} V {way} after the trigger, against its gains")
    return right[0]


def min_gain(results):
    if not results:
        raise MeasurementError("no stage to take a gain from")
    return min(abs(result.gain) for result in results)


def total_jitter(results):
    return noise.root_sum_square(result.jitter for result in results)


def _direction(gains, index):
    """Rising when the stage output rises with the trigger, from the signs of the stage gains so far."""
    sign = 1
    for gain in gains[: index + 1]:
        sign *= 1 if gain > 0 else -1
    return sign > 0


def trigger_start(wave, vdd, stages=STAGES):
    """The trigger's rising 50 % point in the transient, and half the output's peak after it."""
    time, source = column(wave, "time"), column(wave, "v(trig_src)")
    start = crossings(time, source, vdd / 2, rising=True)
    if len(start) != 1:
        raise MeasurementError("the transient holds no single rising trigger edge")
    output = column(wave, f"v({stages[-1][1]})")
    return start[0], float(output[time > start[0]].max()) / 2


def upstream_sets(text, first, end, first_input, stages=STAGES):
    """Devices ahead of each stage of one block, from the bench's whole netlist as biased for that block."""
    devices = netlist.flatten(netlist.parse(text))
    boundary = {"0"} | {net for path, model, nets in devices if model == "v" for net in nets}
    find = netlist.channel_groups(devices, boundary)
    sets = []
    for index in range(first, end):
        ahead = [first_input] + [stages[other][1] for other in range(first, index)]
        sets.append(netlist.devices_on(devices, find, ahead, boundary))
    return sets


def figures(wave, start, points, summaries, upstream, stages=STAGES):
    """Printed lines of the bench, from the code-15 transient and each stage's bias, noise summary and upstream set."""
    results = stage_jitter(column(wave, "time"), wave, start, points, summaries, upstream, stages)
    lines = []
    for result in results:
        lines += [f"jitter_{result.name}_fs = {result.jitter * 1e15:.2f}",
                  f"noise_{result.name}_uv = {result.noise * 1e6:.2f}",
                  f"slew_{result.name}_v_per_ns = {result.slew * 1e-9:.3f}",
                  f"gain_{result.name} = {result.gain:.2f}",
                  f"bias_{result.name}_v = {result.level:.4f}"]
    return lines + [f"min_stage_gain = {min_gain(results):.2f}", f"jitter_fs = {total_jitter(results) * 1e15:.2f}"]


def main():
    bench = spice.command()
    folder, header, vdd, cells, channel = bench.folder, bench.header, bench.vdd, bench.cells, bench.channel

    # TRANSIENT AT CODE 15
    pulse = "pulse(0 {vdd} 3n 187.5p 187.5p 1.5n 10n)"
    wave = transient(folder, circuit_text(header, cells, rewire(channel, None), pulse))
    start, last_level = trigger_start(wave, vdd)

    # BIAS AT THRESHOLD, NOISE OF EACH STAGE
    held = cells
    for cell, net, level in HOLDS:
        held = netlist.hold_net(held, cell, net, level)
    points, summaries, upstream = [], [], []
    ends = [first for _, first in BLOCKS[1:]] + [len(STAGES)]
    for (instance, first), end in zip(BLOCKS, ends):
        stages = list(range(first, end))
        source, first_input = ("vtrig", INPUT) if instance is None else ("vbias", "bias_in")
        rewired = rewire(channel, instance)
        circuit = circuit_text(header, held, rewired, "dc 0")
        label = instance or "xreceiver"
        block_points = bias_points(folder, circuit, label, source, stages, vdd, last_level)
        points += block_points
        summaries += noise_summaries(folder, circuit, label, source, stages, block_points, first_input)
        upstream += upstream_sets(held + rewired + BENCH.format(trigger="dc 0"), first, end, first_input)

    # PER-STAGE JITTER
    print("\n".join(figures(wave, start, points, summaries, upstream)))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
