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
