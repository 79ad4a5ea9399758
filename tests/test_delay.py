import math

import numpy as np
import pytest

from kazdel import delay
from kazdel.waveform import MeasurementError, crossings

RC = 200e-12
VDD = 1.2


def rc_edge(t0=1e-9, stop=4e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    source = np.where(time < t0, 0.0, VDD)
    response = np.where(time < t0, 0.0, VDD * (1 - np.exp(-(time - t0) / RC)))
    return time, source, response


def test_rc_edge_half_point_is_rc_ln2():
    time, source, response = rc_edge()
    delays, counts = delay.code_delays(time, source, response, [(0.5e-9, 4e-9)], VDD, 0.1)
    assert counts[0] == 1
    assert delays[0] == pytest.approx(RC * math.log(2), rel=5e-3, abs=0)


def test_rc_edge_factor_of_two_is_not_accepted():
    time, source, response = rc_edge()
    delays, _ = delay.code_delays(time, source, response, [(0.5e-9, 4e-9)], VDD, 0.1)
    assert abs(delays[0] - 2 * RC * math.log(2)) > 0.4 * RC


def test_falling_trigger_is_caught():
    time, source, response = rc_edge()
    with pytest.raises(MeasurementError):
        delay.trigger_time(time, VDD - source, 0.5e-9, 4e-9, VDD)


def test_falling_output_gives_no_impulse():
    time, source, response = rc_edge()
    delays, counts = delay.code_delays(time, source, VDD - response, [(0.5e-9, 4e-9)], VDD, 0.1)
    assert counts[0] == 0 and math.isnan(delays[0])
    assert delay.good_codes(delays, counts) == 0


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * time)
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([np.arcsin(0.5) / (2 * np.pi)], abs=2e-3)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([0.5 - np.arcsin(0.5) / (2 * np.pi)], abs=2e-3)


def test_linear_codes():
    delays = 100e-12 + 10e-12 * np.arange(16)
    assert delay.full_scale(delays) == pytest.approx(150e-12, rel=1e-6, abs=0)
    assert delay.dnl(delays) == pytest.approx(0, abs=1e-9)
    assert delay.nonpositive_steps(delays) == 0
    assert delay.good_codes(delays, np.ones(16, int)) == 16


@pytest.mark.parametrize("where", [1, 15])
def test_dnl_worst_step_in_either_place(where):
    delays = 10e-12 * np.arange(16)
    delays[where:] += 4e-12
    lsb = delays[-1] / 15
    assert delay.dnl(delays) == pytest.approx(abs((14e-12) / lsb - 1), rel=1e-9)


def test_nonmonotonic_step_counted_both_orders():
    rising = 10e-12 * np.arange(16)
    for swap in ((3, 4), (12, 13)):
        delays = rising.copy()
        delays[list(swap)] = delays[list(swap[::-1])]
        assert delay.nonpositive_steps(delays) == 1
        assert delay.good_codes(delays, np.ones(16, int)) == 15


def test_double_impulse_is_not_a_good_code():
    delays = 10e-12 * np.arange(16)
    counts = np.ones(16, int)
    counts[7] = 2
    assert delay.good_codes(delays, counts) == 15


def test_missing_delay_fails_linearity():
    delays = 10e-12 * np.arange(16)
    delays[15] = np.nan
    with pytest.raises(MeasurementError):
        delay.full_scale(delays)
    with pytest.raises(MeasurementError):
        delay.dnl(delays)


def test_windows_need_the_expected_edge_count():
    time, source, _ = rc_edge()
    assert len(delay.trigger_windows(time, source, VDD, 1)) == 1
    with pytest.raises(MeasurementError):
        delay.trigger_windows(time, source, VDD, 2)


def test_inl_of_a_bow():
    # Steps growing from 8 to 12 ps bow the middle codes below the endpoint line.
    steps = np.linspace(8e-12, 12e-12, 15)
    delays = np.concatenate([[200e-12], 200e-12 + np.cumsum(steps)])
    lsb = (delays[-1] - delays[0]) / 15
    expected = np.max(np.abs(delays - (delays[0] + lsb * np.arange(16)))) / lsb
    assert delay.inl(delays) == pytest.approx(expected)
    assert 0.5 < delay.inl(delays) < 1.5
    shrinking = np.concatenate([[200e-12], 200e-12 + np.cumsum(steps[::-1])])
    assert delay.inl(shrinking) == pytest.approx(expected)


def test_inl_of_a_line_is_zero():
    assert delay.inl(100e-12 + 10e-12 * np.arange(16)) == pytest.approx(0, abs=1e-9)


def test_inl_needs_finite_ends():
    delays = 100e-12 + 10e-12 * np.arange(16)
    delays[-1] = np.nan
    with pytest.raises(MeasurementError):
        delay.inl(delays)
