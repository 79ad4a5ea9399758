import numpy as np

from . import delay
from .waveform import MeasurementError, crossings, window

# EDGE SEQUENCE
# Edges 0 and 1 follow a long low and are the references, edges 2 to 7 run at 100 MHz.
CODES = (0, 15, 15, 15, 0, 15, 0, 15)
REFERENCES = {0: 0, 15: 1}


def edge_delays(time, source, output, vdd, minimum_peak, count=len(CODES)):
    """Delay and impulse count after each rising trigger edge, with the windows used."""
    if source[0] >= vdd / 2:
        raise MeasurementError("the trigger starts high, so its rising edges are not the active ones")
    windows = delay.trigger_windows(time, source, vdd, count)
    delays, counts = delay.code_delays(time, source, output, windows, vdd, minimum_peak)
    return delays, counts, windows


def impulse_spans(time, output, windows, counts, margin=1.0):
    """Each counted impulse from margin widths before its half-peak rise to margin widths after its half-peak fall.

    A margin of one width keeps the impulse's own edges out of the stray figure, at the cost of hiding a
    bump that sits within one width of it.
    """
    spans = []
    for (start, stop), count in zip(windows, counts):
        if count == 0:
            continue
        t, v = window(time, output, start, stop)
        top = int(np.argmax(v))
        level = v[0] + (v[top] - v[0]) / 2
        rises = crossings(t[: top + 1], v[: top + 1], level, rising=True)
        falls = crossings(t[top:], v[top:], level, rising=False)
        if len(rises) == 0 or len(falls) == 0:
            raise MeasurementError(f"the impulse between {start:g} and {stop:g} s does not return below half its peak")
        width = falls[0] - rises[-1]
        spans.append((rises[-1] - margin * width, falls[0] + margin * width))
    return spans


def outside(time, output, spans):
    """Output samples outside the impulse spans."""
    keep = np.ones(len(time), dtype=bool)
    for start, stop in spans:
        keep &= ~((time > start) & (time < stop))
    if not np.any(keep):
        raise MeasurementError("no output sample lies outside the impulses")
    return output[keep]


def stray(time, output, spans):
    """Highest output outside the impulse spans."""
    return float(np.max(outside(time, output, spans)))


def lowest(time, output, spans):
    """Lowest output outside the impulse spans, negative for a dip below ground."""
    return float(np.min(outside(time, output, spans)))


def history_shifts(delays, codes=CODES, references=REFERENCES):
    """Each later edge's delay less its code's long-low reference, in endpoint LSB, (d15 - d0) / 15."""
    delays = np.asarray(delays, dtype=float)
    if len(delays) != len(codes):
        raise MeasurementError(f"{len(delays)} delays for {len(codes)} edges")
    if not np.all(np.isfinite(delays)):
        missing = [edge for edge, value in enumerate(delays) if not np.isfinite(value)]
        raise MeasurementError(f"edges {missing} gave no impulse")
    lsb = (delays[references[15]] - delays[references[0]]) / 15
    if lsb <= 0:
        raise MeasurementError(f"the reference LSB is {lsb:g} s, so a shift in LSB has no meaning")
    later = [edge for edge in range(len(codes)) if edge not in references.values()]
    shifts = np.array([(delays[edge] - delays[references[codes[edge]]]) / lsb for edge in later])
    return shifts, lsb


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst needs finite values")
    return float(values[np.argmax(np.abs(values))])
