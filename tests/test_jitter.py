from pathlib import Path

import numpy as np
import pytest

from kazdel import jitter
from kazdel.waveform import MeasurementError, slope_at

VDD = 1.2
TRIGGER = 3e-9
TIME = np.arange(0, 6e-9, 1e-12)


def edge(rising, slew=1e9, centre=3.5e-9, level=VDD / 2):
    """A tanh edge through level at centre, with the given slope there."""
    tau = VDD / 2 / slew
    shape = np.tanh((TIME - centre) / tau)
    return level + VDD / 2 * (shape if rising else -shape)


def summary(own, upstream=48e-6):
    """Noise total and leaves of the stage's own device and one device ahead of it."""
    leaves = [("n.xdut.xahead.nmos", upstream), ("n.xdut.xown.nmos", own)]
    return np.hypot(own, upstream), leaves


def run(waves, gains, noises, levels=None):
    stages = [(f"stage_{index}", f"net{index}") for index in range(len(waves))]
    wave = {f"v(net{index})": value for index, value in enumerate(waves)}
    levels = levels or [VDD / 2] * len(waves)
    points = [(0.0, level) for level in levels]
    summaries = [(gain, *summary(own)) for gain, own in zip(gains, noises)]
    upstream = [{"xdut.xahead"}] * len(waves)
    return jitter.stage_jitter(TIME, wave, TRIGGER, points, summaries, upstream, stages=stages)


# ONE EDGE OF KNOWN SLOPE
@pytest.mark.parametrize("rising, gain", [(True, 2.0), (False, -2.0)])
def test_tanh_edge_gives_noise_over_slew(rising, gain):
    # 64 uV rms of own noise on a 1 V/ns edge is 64 fs
    (stage,) = run([edge(rising)], [gain], [64e-6])
    assert stage.noise == pytest.approx(64e-6, rel=1e-6)
    assert stage.slew == pytest.approx(1e9, rel=1e-3)
    assert stage.jitter == pytest.approx(64e-15, rel=1e-3, abs=0)
    assert stage.gain == gain and stage.level == VDD / 2


def test_edge_off_mid_supply():
    level = 0.45
    (stage,) = run([edge(False, slew=2.5e9, level=level)], [-3.0], [40e-6], levels=[level])
    assert stage.slew == pytest.approx(2.5e9, rel=1e-3)
    assert stage.jitter == pytest.approx(16e-15, rel=1e-3, abs=0)


def test_stages_add_in_rms():
    stages = run([edge(False, slew=2e9), edge(True, slew=0.5e9, centre=4e-9)], [-3.0, -2.0], [60e-6, 15e-6])
    assert [stage.jitter for stage in stages] == pytest.approx([30e-15, 30e-15], rel=1e-3, abs=0)
    assert jitter.total_jitter(stages) == pytest.approx(np.sqrt(2) * 30e-15, rel=1e-3, abs=0)


# EDGE DIRECTION
def test_direction_follows_the_gains():
    gains = [-1.5, -2.0, 3.0, -4.0]
    assert [jitter._direction(gains, index) for index in range(4)] == [False, True, True, False]


@pytest.mark.parametrize("rising, gain", [(True, -2.0), (False, 2.0)])
def test_edge_against_its_gain_fails(rising, gain):
    with pytest.raises(MeasurementError, match="never crosses"):
        run([edge(rising)], [gain], [64e-6])


def pulse(first, second, slew, level=VDD / 2):
    """Low, up through level at first, down through it at second."""
    tau = VDD / 2 / slew
    return level - VDD / 2 + VDD / 2 * (np.tanh((TIME - first) / tau) - np.tanh((TIME - second) / tau))


def test_first_crossing_the_wrong_way_fails():
    # An inverting stage that kicks up through its level before it falls
    with pytest.raises(MeasurementError, match="first crosses"):
        run([pulse(3.2e-9, 3.6e-9, 6e9)], [-2.0], [64e-6])


def test_first_edge_after_the_trigger_is_taken():
    # Down at 1 V/ns, up again, then down at 4 V/ns within the same transient
    again = pulse(4.4e-9, 5.2e-9, 4e9)
    wave = np.where(TIME < 4e-9, edge(False, centre=3.5e-9), again)
    (stage,) = run([wave], [-2.0], [64e-6])
    assert stage.jitter == pytest.approx(64e-15, rel=1e-3, abs=0)


def test_crossing_before_the_trigger_is_ignored():
    (stage,) = run([pulse(2e-9, 4e-9, 4e9)], [-2.0], [64e-6])
    assert stage.jitter == pytest.approx(16e-15, rel=1e-3, abs=0)


# STAGE GAINS
@pytest.mark.parametrize("gains", [[1.5, -3.0], [-3.0, 1.5]])
def test_smallest_gain_in_either_order(gains):
    second_rising = gains[0] * gains[1] > 0
    stages = run([edge(gains[0] > 0), edge(second_rising, centre=4e-9)], gains, [64e-6, 64e-6])
    assert jitter.min_gain(stages) == 1.5


def test_gain_below_one_fails():
    with pytest.raises(MeasurementError, match="transition region"):
        run([edge(False), edge(True, centre=4e-9)], [-3.0, -0.8], [64e-6, 64e-6])


def test_mismatched_inputs_fail():
    with pytest.raises(MeasurementError):
        jitter.stage_jitter(TIME, {"v(net0)": edge(True)}, TRIGGER, [(0, 0.6)], [], [set()], stages=[("a", "net0")])


# SLOPE
def test_slope_of_a_line():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12, 10e-12])
    value = 0.1 + 2e9 * time
    assert slope_at(time, value, 3.5e-12) == pytest.approx(2e9)
    assert slope_at(time, -value, 2e-12) == pytest.approx(-2e9)


def test_slope_takes_the_samples_around_the_time():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    value = np.array([0.0, 1.0, 1.5, 3.5])
    assert slope_at(time, value, 1.5e-12) == pytest.approx(0.5e12)


def test_slope_of_a_tanh_edge():
    assert slope_at(TIME, edge(True, slew=1e9), 3.5e-9 + 0.5e-12) == pytest.approx(1e9, rel=1e-4)
    assert slope_at(TIME, edge(False, slew=3e9), 3.5e-9 + 0.5e-12) == pytest.approx(-3e9, rel=1e-3)


def test_slope_outside_the_waveform_fails():
    with pytest.raises(MeasurementError):
        slope_at(TIME, edge(True), 7e-9)
    with pytest.raises(MeasurementError):
        slope_at(TIME, edge(True), -1e-12)


# BIAS SEARCH
def test_bracket_finds_the_first_sign_change():
    x = np.arange(6.0)
    assert jitter.bracket(x, np.array([-2, -1, 1, 2, 3, 4.0])) == (1, 2)
    assert jitter.bracket(x, np.array([2, 1, -1, -2, -3, -4.0])) == (1, 2)
    assert jitter.bracket(x, np.array([-2, -1, -0.5, 1, -1, 1.0])) == (2, 3)
    assert jitter.bracket(x, np.array([1, 2, 3, 4, 5, 6.0])) is None


def test_bracket_takes_an_exact_zero():
    assert jitter.bracket(np.arange(4.0), np.array([-1, 0, 1, 2.0])) == (0, 1)


def inverter(value, threshold=0.52, softness=0.04):
    return VDD / 2 * (1 - np.tanh((value - threshold) / softness))


def receiver_sweep(low, high, points=jitter.ZOOM_POINTS + 1):
    """The first two receiver stages over their input: mid1 = f(in), mid2 = f(mid1)."""
    x = np.linspace(low, high, points)
    first = inverter(x)
    return {jitter.SWEEP: x, f"v({jitter.STAGES[0][1]})": first, f"v({jitter.STAGES[1][1]})": inverter(first)}


def test_bias_search_finds_the_next_stage_threshold():
    # Equal stages: the first stage's output meets its own threshold, the fixed point of f
    fixed = 0.52
    for _ in range(200):
        fixed -= (fixed - inverter(fixed)) / (1 + VDD / 2 / 0.04 / np.cosh((fixed - 0.52) / 0.04) ** 2)
    table = receiver_sweep(0.0, VDD)
    for _ in range(jitter.ZOOM_LEVELS - 1):
        table = receiver_sweep(*jitter.zoom(table, 0, None))
    bias, level = jitter.threshold(table, 0, None)
    assert bias == pytest.approx(fixed, abs=1e-5)
    assert level == pytest.approx(fixed, abs=1e-5)


def test_bias_search_of_the_output_stages_uses_half_the_peak():
    x = np.linspace(0, VDD, 201)
    output = 0.8 * (1 - np.tanh((x - 0.7) / 0.05)) / 2
    table = {jitter.SWEEP: x, f"v({jitter.STAGES[-1][1]})": output, f"v({jitter.STAGES[-2][1]})": inverter(x)}
    bias, level = jitter.threshold(table, len(jitter.STAGES) - 1, 0.2)
    assert bias == pytest.approx(0.7 + 0.05 * np.arctanh(0.5), abs=1e-3)
    assert level == pytest.approx(0.2, abs=1e-3)


def test_bias_search_without_a_threshold_fails():
    table = {jitter.SWEEP: np.linspace(0, VDD, 11), f"v({jitter.STAGES[0][1]})": np.full(11, 1.0),
             f"v({jitter.STAGES[1][1]})": np.full(11, 0.2)}
    with pytest.raises(MeasurementError):
        jitter.zoom(table, 0, None)
    with pytest.raises(MeasurementError):
        jitter.threshold(table, 0, None)


# WHOLE BENCH, RUNS TO PRINTED LINES
# Two blocks of two inverters (tests/cases/jitter_chain.spice), each stage with its own level, slew, gain and
# noise, so that a figure taken from the wrong stage, a wrong upstream set or a wrong unit shows.
CHAIN = (Path(__file__).parent / "cases" / "jitter_chain.spice").read_text()
CHAIN_STAGES = [("front_1", "xdut.xfront.mid"), ("front_2", "xdut.link"), ("back_1", "xdut.xback.mid"), ("back_2", "out")]
CHAIN_BLOCKS = [(None, 0, "trig"), ("xback", 2, "bias_in")]

# name: gain, level (V), slew (V/s), edge time after the trigger (s), own devices (uV), upstream devices (uV)
CHAIN_CASE = {
    "front_1": (-3.0, 0.55, 2e9, 0.3e-9, {"xdut.xfront.xp1": 30, "xdut.xfront.xn1": 40}, {"rtrig": 60}),
    "front_2": (-4.0, 0.60, 4e9, 0.5e-9, {"xdut.xfront.xp2": 48, "xdut.xfront.xn2": 64},
                {"rtrig": 20, "xdut.xfront.xp1": 90, "xdut.xfront.xn1": 120}),
    "back_1": (-2.5, 0.62, 1.25e9, 0.8e-9, {"xdut.xback.xp1": 18, "xdut.xback.xn1": 24}, {}),
    "back_2": (-6.0, 0.20, 8.5e9, 1.1e-9, {"xdut.xback.xp2": 36, "xdut.xback.xn2": 77},
               {"xdut.xback.xp1": 100, "xdut.xback.xn1": 75}),
}
# own noise over slew: 50 uV / 2 V/ns, 80 / 4, 30 / 1.25 and 85 / 8.5
CHAIN_EXPECTED = {"front_1": (25.0, 50.0), "front_2": (20.0, 80.0), "back_1": (24.0, 30.0), "back_2": (10.0, 85.0)}


def leaf(device):
    return f"{device}_thermal" if "." not in device else f"n.{device}.nsg13_lv_nmos_id"


def chain_wave(start):
    wave = {"time": TIME, "v(trig_src)": VDD * np.clip((TIME - start) / 187.5e-12 + 0.5, 0, 1)}
    rising = True
    for name, net in CHAIN_STAGES:
        gain, level, slew, after, _, _ = CHAIN_CASE[name]
        rising = rising == (gain > 0)
        centre = start + after
        if net == "out":
            # an impulse 0.4 V high, so the output stage's level is half its peak
            tau = 0.2 / slew
            wave[f"v({net})"] = 0.2 * (np.tanh((TIME - centre) / tau) - np.tanh((TIME - centre - 300e-12) / tau))
        else:
            tau = VDD / 2 / slew
            wave[f"v({net})"] = level + VDD / 2 * np.tanh((TIME - centre) / tau) * (1 if rising else -1)
    return wave


def chain_runs():
    start = 3e-9 + 187.5e-12 / 2
    wave = chain_wave(start)
    found_start, last_level = jitter.trigger_start(wave, VDD, CHAIN_STAGES)
    upstream = []
    ends = [first for _, first, _ in CHAIN_BLOCKS[1:]] + [len(CHAIN_STAGES)]
    for (instance, first, first_input), end in zip(CHAIN_BLOCKS, ends):
        text = jitter.rewire(CHAIN, instance) + jitter.BENCH.format(trigger="dc 0")
        upstream += jitter.upstream_sets(text, first, end, first_input, CHAIN_STAGES)
    points, summaries = [], []
    for name, _ in CHAIN_STAGES:
        gain, level, _, _, own, ahead = CHAIN_CASE[name]
        leaves = [(leaf(device), value * 1e-6) for device, value in {**ahead, **own}.items()]
        points.append((0.0, level))
        summaries.append((gain, float(np.sqrt(sum(value ** 2 for _, value in leaves))), leaves))
    return wave, start, found_start, last_level, points, summaries, upstream


def test_chain_upstream_sets_hold_only_the_devices_ahead():
    _, _, _, _, _, _, upstream = chain_runs()
    assert upstream == [{"rtrig"}, {"rtrig", "xdut.xfront.xp1", "xdut.xfront.xn1"}, set(),
                        {"xdut.xback.xp1", "xdut.xback.xn1"}]


def test_chain_trigger_and_output_level():
    _, start, found_start, last_level, _, _, _ = chain_runs()
    assert found_start == pytest.approx(start, abs=0.5e-12)
    assert last_level == pytest.approx(0.2, abs=1e-4)


def test_chain_prints_every_figure_in_fs():
    wave, _, start, last_level, points, summaries, upstream = chain_runs()
    lines = jitter.figures(wave, start, points, summaries, upstream, CHAIN_STAGES)
    printed = dict(line.split(" = ") for line in lines)
    assert len(printed) == len(lines) == 5 * len(CHAIN_STAGES) + 2
    for name, _ in CHAIN_STAGES:
        gain, level, slew, _, _, _ = CHAIN_CASE[name]
        expected_jitter, expected_noise = CHAIN_EXPECTED[name]
        assert float(printed[f"jitter_{name}_fs"]) == pytest.approx(expected_jitter, rel=2e-3), name
        assert float(printed[f"noise_{name}_uv"]) == pytest.approx(expected_noise, abs=0.01), name
        assert float(printed[f"slew_{name}_v_per_ns"]) == pytest.approx(slew * 1e-9, rel=2e-3), name
        assert float(printed[f"gain_{name}"]) == gain
        assert float(printed[f"bias_{name}_v"]) == pytest.approx(level, abs=1e-4)
    assert float(printed["min_stage_gain"]) == 2.5
    assert float(printed["jitter_fs"]) == pytest.approx(np.sqrt(25 ** 2 + 20 ** 2 + 24 ** 2 + 10 ** 2), rel=2e-3)


def test_chain_without_its_trigger_fails():
    wave = chain_wave(3e-9)
    wave["v(trig_src)"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="trigger"):
        jitter.trigger_start(wave, VDD, CHAIN_STAGES)
