import numpy as np

from .waveform import MeasurementError


def average_power(time, current, vdd, start, period, periods):
    """Supply power averaged over whole periods; current is positive into the circuit."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = start + period * periods
    if periods < 1 or period <= 0:
        raise MeasurementError("average over at least one whole period")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the waveform {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, current)
    charge = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))
    return vdd * charge / (stop - start)
