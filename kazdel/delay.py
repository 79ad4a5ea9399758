import numpy as np

from .waveform import MeasurementError, crossings, window


def trigger_time(time, source, start, stop, vdd):
    """The rising 50 % point of the trigger source in a window; a falling-only window is an error."""
    t, v = window(time, source, start, stop)
    rises = crossings(t, v, vdd / 2, rising=True)
    if len(rises) != 1:
        falls = crossings(t, v, vdd / 2, rising=False)
        raise MeasurementError(f"window {start:g} to {stop:g} s has {len(rises)} rising and {len(falls)} falling trigger edges, not one rising")
    return rises[0]


def impulses(time, output, start, stop):
    """Leading edges (at half the window's peak) and the peak of the positive impulses in a window."""
    t, v = window(time, output, start, stop)
    baseline = v[0]
    peak = v.max()
    if peak - baseline <= 0:
        return np.array([]), peak
    level = baseline + (peak - baseline) / 2
    return crossings(t, v, level, rising=True), peak


def code_delays(time, source, output, windows, vdd, minimum_peak):
    """Delay from the trigger's 50 % point to the impulse's leading edge, and the impulse count, in each window."""
    delays, counts = [], []
    for start, stop in windows:
        t_trigger = trigger_time(time, source, start, stop, vdd)
        edges, peak = impulses(time, output, t_trigger, stop)
        if peak < minimum_peak:
            edges = np.array([])
        counts.append(len(edges))
        delays.append(edges[0] - t_trigger if len(edges) else np.nan)
    return np.array(delays), np.array(counts)


def steps(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("steps need at least two finite delays")
    return np.diff(delays)


def full_scale(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays[[0, -1]])):
        raise MeasurementError("full scale needs finite first and last delays")
    return delays[-1] - delays[0]


def dnl(delays):
    """Largest DNL magnitude with the endpoint LSB, (last - first) / (codes - 1)."""
    step = steps(delays)
    lsb = full_scale(delays) / step.size
    if lsb <= 0:
        raise MeasurementError(f"the endpoint LSB is {lsb:g}, so DNL has no meaning")
    return float(np.max(np.abs(step / lsb - 1)))


def inl(delays):
    """Largest INL magnitude against the endpoint line, in endpoint LSB."""
    delays = np.asarray(delays, dtype=float)
    lsb = full_scale(delays) / (delays.size - 1)
    if lsb <= 0:
        raise MeasurementError(f"the endpoint LSB is {lsb:g}, so INL has no meaning")
    line = delays[0] + lsb * np.arange(delays.size)
    return float(np.max(np.abs((delays - line) / lsb)))


def nonpositive_steps(delays):
    return int(np.count_nonzero(steps(delays) <= 0))


def good_codes(delays, counts):
    """Codes with exactly one impulse, each later than the code below it."""
    delays = np.asarray(delays, dtype=float)
    good = 0
    for code, (delay, count) in enumerate(zip(delays, counts)):
        later = code == 0 or (np.isfinite(delays[code - 1]) and delay > delays[code - 1])
        good += int(count == 1 and np.isfinite(delay) and later)
    return good


def trigger_windows(time, source, vdd, count, guard=100e-12):
    """One window per rising trigger edge, each ending just before the next rising edge."""
    rises = crossings(time, source, vdd / 2, rising=True)
    if len(rises) != count:
        raise MeasurementError(f"expected {count} rising trigger edges, found {len(rises)}")
    starts = rises - guard
    stops = np.append(rises[1:] - guard, time[-1])
    return list(zip(starts, stops))
