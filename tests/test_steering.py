import math

import numpy as np
import pytest

from kazdel.steering import LIGHT, SPACING, slope_angle, steering
from kazdel.waveform import MeasurementError


def test_spacing_is_half_wave_at_4_ghz():
    assert SPACING == pytest.approx(LIGHT / 4e9 / 2, rel=1e-3)


def test_exact_line_gives_its_angle_and_no_residual():
    angle = 15.0
    step = SPACING * math.sin(math.radians(angle)) / LIGHT
    result = steering(300e-12 + step * np.arange(4))
    assert result.angle_deg == pytest.approx(angle, abs=1e-9)
    assert result.slope == pytest.approx(step / SPACING, rel=1e-12, abs=0)
    assert np.allclose(result.residuals, 0, atol=1e-18)
    assert np.allclose(result.phase_deg, 0, atol=1e-6)
    assert result.pair_angles_deg == pytest.approx([angle] * 3, abs=1e-9)


def test_bent_set_known_residuals():
    # Fit 50 ps an element from -5 ps, so the residuals are +5, -5, -5, +5 ps.
    result = steering(np.array([0, 40, 90, 150]) * 1e-12)
    assert result.slope * SPACING == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert result.angle_deg == pytest.approx(math.degrees(math.asin(LIGHT * 50e-12 / SPACING)), abs=1e-9)
    assert result.angle_deg == pytest.approx(23.561, abs=1e-3)
    assert result.residuals == pytest.approx(np.array([5, -5, -5, 5]) * 1e-12, abs=1e-18)
    assert result.phase_deg == pytest.approx([7.2, -7.2, -7.2, 7.2], abs=1e-9)
    assert result.pair_angles_deg == pytest.approx([18.650, 23.561, 28.664], abs=1e-3)


def test_bow_the_other_way_flips_the_residuals():
    result = steering(np.array([0, 60, 110, 150]) * 1e-12)
    assert result.residuals == pytest.approx(np.array([-5, 5, 5, -5]) * 1e-12, abs=1e-18)
    assert result.pair_angles_deg == pytest.approx([28.664, 23.561, 18.650], abs=1e-3)


def test_falling_delays_steer_to_the_other_side():
    rising = steering(np.array([0, 40, 90, 150]) * 1e-12)
    falling = steering(np.array([150, 90, 40, 0]) * 1e-12)
    assert falling.angle_deg == pytest.approx(-rising.angle_deg)
    assert falling.residuals == pytest.approx(rising.residuals[::-1], abs=1e-18)


def test_two_elements_are_an_exact_line():
    result = steering([100e-12, 150e-12])
    assert result.residuals == pytest.approx([0, 0], abs=1e-18)
    assert result.angle_deg == pytest.approx(result.pair_angles_deg[0])


@pytest.mark.parametrize("delays", [[], [100e-12], [[100e-12, 150e-12]]])
def test_fewer_than_two_channels_fail(delays):
    with pytest.raises(MeasurementError):
        steering(delays)


@pytest.mark.parametrize("where", [0, 3])
def test_missing_delay_fails(where):
    delays = np.array([0, 40, 90, 150]) * 1e-12
    delays[where] = np.nan
    with pytest.raises(MeasurementError):
        steering(delays)


def test_slope_past_endfire_fails():
    with pytest.raises(MeasurementError):
        steering([0, 200e-12])


def test_slope_angle_of_a_known_slope_and_a_fifth_of_it():
    slope = np.sin(np.radians(20.0)) / LIGHT
    assert slope_angle(slope) == pytest.approx(20.0)
    assert slope_angle(slope / 5) == pytest.approx(3.9223, abs=1e-4)
    assert slope_angle(-slope) == pytest.approx(-20.0)
