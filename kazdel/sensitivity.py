import re
import sys
from pathlib import Path

import numpy as np

from . import delay
from .post import IMPULSE_FLOOR
from .waveform import MeasurementError, column, read_table

CODES = (0, 15)
QUANTITIES = {"vdd": ("supply", "V", "mV", 1e-3), "temp": ("temperature", "C", "K", 1.0)}


def deck_point(folder):
    """Supply and temperature that a run's own deck was given."""
    try:
        text = (folder / "run.sp").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the deck of {folder}: {error}") from error
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not temp or not vdd:
        raise MeasurementError(f"{folder / 'run.sp'} sets no .temp or no vdd")
    try:
        return float(vdd.group(1)), float(temp.group(1))
    except ValueError as error:
        raise MeasurementError(f"{folder / 'run.sp'}: {error}") from error


def end_delays(folder):
    """Delays at codes 0 and 15 of one codes run, in seconds, and the supply seen in its data."""
    table = read_table(folder / "codes.txt")
    time = column(table, "time")
    supply = float(np.median(column(table, "v(vdd)")))
    source, output = column(table, "v(trig_src)"), column(table, "v(out)")
    windows = delay.trigger_windows(time, source, supply, 16)
    delays, counts = delay.code_delays(time, source, output, windows, supply, IMPULSE_FLOOR * supply)
    for code in CODES:
        if counts[code] != 1 or not np.isfinite(delays[code]):
            raise MeasurementError(f"{folder}: code {code} gave {counts[code]} impulses")
    return [float(delays[code]) for code in CODES], supply


def sweep_points(sweep):
    """One (vdd, temp, delays) record for each run folder of a swept codes bench, in swept order."""
    folders = sorted(path for path in (Path(sweep) / "spec" / "codes").glob("*") if path.is_dir())
    if len(folders) < 2:
        raise MeasurementError(f"{sweep} holds {len(folders)} codes runs, a slope needs at least two")
    points = []
    for folder in folders:
        vdd, temp = deck_point(folder)
        delays, supply = end_delays(folder)
        if abs(supply - vdd) > 1e-3:
            raise MeasurementError(f"{folder}: the deck sets vdd = {vdd} V and its data hold {supply:.4f} V")
        points.append((vdd, temp, delays))
    return points


def swept_quantity(points):
    varied = [name for index, name in enumerate(QUANTITIES) if len({point[index] for point in points}) > 1]
    if len(varied) != 1:
        raise MeasurementError(f"a sweep must vary exactly one of vdd and temp, this one varies {varied or 'neither'}")
    return varied[0]


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0 or not np.all(np.isfinite(y)):
        raise MeasurementError("a slope needs at least two distinct points with finite values")
    return float(np.polyfit(x, y, 1)[0])


def report(points):
    quantity = swept_quantity(points)
    index = list(QUANTITIES).index(quantity)
    label, unit, slope_unit, scale = QUANTITIES[quantity]
    points = sorted(points, key=lambda point: point[index])
    held = points[0][1 - index]
    held_unit = QUANTITIES[list(QUANTITIES)[1 - index]][1]
    print(f"{label} sweep at tt, {list(QUANTITIES)[1 - index]} {held:g} {held_unit}")
    print(f"{quantity:>8} {'code 0 (ps)':>12} {'code 15 (ps)':>13} {'full scale (ps)':>16}")
    for point in points:
        first, last = point[2]
        print(f"{point[index]:>8g} {first * 1e12:>12.2f} {last * 1e12:>13.2f} {(last - first) * 1e12:>16.2f}")
    x = [point[index] / scale for point in points]
    figures = {}
    for position, code in enumerate(CODES):
        figures[f"code_{code:02d}"] = slope(x, [point[2][position] * 1e12 for point in points])
    figures["full_scale"] = slope(x, [(point[2][1] - point[2][0]) * 1e12 for point in points])
    for name, value in figures.items():
        print(f"{name}_ps_per_{slope_unit.lower()} = {value:.4f}")
    return figures


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m kazdel.sensitivity SWEEP_FOLDER ...", file=sys.stderr)
        return 2
    try:
        for sweep in argv[1:]:
            report(sweep_points(sweep))
    except MeasurementError as error:
        print(f"sensitivity failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
