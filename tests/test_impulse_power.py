import numpy as np
import pytest

from kazdel import impulse, power
from kazdel.waveform import MeasurementError


def triangle(width_at_half, peak=0.5, start=1e-9):
    time = np.linspace(0, 3e-9, 30001)
    half_base = width_at_half
    value = np.clip(peak * (1 - np.abs(time - start - half_base) / half_base), 0, None)
    return time, value


def test_triangle_width_and_peak():
    time, value = triangle(140e-12)
    peak, width = impulse.shape(time, value, 0, 3e-9)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert width == pytest.approx(140e-12, rel=1e-3, abs=0)


def test_negative_impulse_is_caught():
    time, value = triangle(140e-12)
    with pytest.raises(MeasurementError):
        impulse.shape(time, -value, 0, 3e-9)


@pytest.mark.parametrize("values", [[100, 230], [230, 100]])
def test_worst_in_band_either_order(values):
    assert impulse.worst_in_band(values, 80, 240) == 230


@pytest.mark.parametrize("values", [[85, 200], [200, 85]])
def test_worst_in_band_low_side(values):
    assert impulse.worst_in_band(values, 80, 240) == 85


def test_worst_in_band_rejects_garbage():
    with pytest.raises(MeasurementError):
        impulse.worst_in_band([], 80, 240)
    with pytest.raises(MeasurementError):
        impulse.worst_in_band([100, -5], 80, 240)


def test_average_power_of_a_known_pulse_train():
    period = 10e-9
    time = np.linspace(0, 30e-9, 300001)
    current = np.where((time % period) < 1e-9, 5e-3, 0.0)
    # 5 mA for a tenth of each period at 1.2 V is 0.6 mW
    assert power.average_power(time, current, 1.2, 10e-9, period, 2) == pytest.approx(0.6e-3, rel=1e-3)


def test_average_power_needs_the_whole_span():
    time = np.linspace(0, 15e-9, 1001)
    with pytest.raises(MeasurementError):
        power.average_power(time, np.ones_like(time), 1.2, 0, 10e-9, 2)
