import numpy as np

from .waveform import MeasurementError, crossings, window


def shape(time, output, start, stop):
    """Peak above the window's starting level, and width at half of it, of one positive impulse."""
    t, v = window(time, output, start, stop)
    baseline = v[0]
    top = int(np.argmax(v))
    height = v[top] - baseline
    if height <= 0 or top == 0 or top == len(v) - 1:
        raise MeasurementError(f"no positive impulse between {start:g} and {stop:g} s")
    level = baseline + height / 2
    rises = crossings(t[: top + 1], v[: top + 1], level, rising=True)
    falls = crossings(t[top:], v[top:], level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError(f"the impulse between {start:g} and {stop:g} s does not return below half its peak")
    return float(v[top]), float(falls[0] - rises[-1])


def worst_in_band(values, low, high):
    """The value with the least margin to a band, on a log scale because the band is a ratio."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(values > 0) or not 0 < low < high:
        raise MeasurementError("worst_in_band needs positive values and a band low < high")
    centre = np.sqrt(low * high)
    return float(values[np.argmax(np.abs(np.log(values / centre)))])
