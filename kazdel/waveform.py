import numpy as np


class MeasurementError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not names or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has {data.shape[-1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    table = dict(zip(names, data.T))
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise monotonically")
    return table


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name!r}, only {sorted(table)}")
    return table[name]


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs at least two points and equal lengths")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g} s")
    return time[keep], value[keep]


def slope_at(time, value, when):
    """dv/dt at a time, from the two samples around it."""
    index = np.searchsorted(time, when)
    if index <= 0 or index >= len(time):
        raise MeasurementError(f"{when:g} s lies outside the waveform")
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])
