import os
import sys
from pathlib import Path

import numpy as np

from . import delay, impulse, power, timing
from .limits import band
from .waveform import MeasurementError, column, read_table

IMPULSE_FLOOR = 0.1  # share of vdd an output must reach to count as an impulse


def _signals(path):
    table = read_table(path)
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    vdd = float(np.median(supply))
    return table, time, vdd


def codes(folder):
    table, time, vdd = _signals(folder / "codes.txt")
    source, output = column(table, "v(trig_src)"), column(table, "v(out)")
    windows = delay.trigger_windows(time, source, vdd, 16)
    delays, counts = delay.code_delays(time, source, output, windows, vdd, IMPULSE_FLOOR * vdd)
    for code, (value, count) in enumerate(zip(delays, counts)):
        print(f"impulses_code_{code:02d} = {count}")
        if np.isfinite(value):
            print(f"delay_code_{code:02d}_ps = {value * 1e12:.3f}")
    print(f"good_codes = {delay.good_codes(delays, counts)}")
    if not np.all(np.isfinite(delays)):
        missing = [code for code, value in enumerate(delays) if not np.isfinite(value)]
        return f"codes {missing} gave no impulse, so the linearity figures are not measured"
    print(f"full_scale_ps = {delay.full_scale(delays) * 1e12:.3f}")
    print(f"lsb_ps = {delay.full_scale(delays) * 1e12 / 15:.3f}")
    print(f"nonpositive_steps = {delay.nonpositive_steps(delays)}")
    try:
        print(f"dnl_lsb = {delay.dnl(delays):.4f}")
        print(f"inl_lsb = {delay.inl(delays):.4f}")
    except MeasurementError as error:
        return str(error)
    return None

def impulse_shape(folder):
    table, time, vdd = _signals(folder / "impulse.txt")
    source, output = column(table, "v(trig_src)"), column(table, "v(out)")
    peaks, widths = [], []
    for code, (start, stop) in zip((0, 15), delay.trigger_windows(time, source, vdd, 2)):
        t_trigger = delay.trigger_time(time, source, start, stop, vdd)
        peak, width = impulse.shape(time, output, t_trigger, stop)
        print(f"peak_code_{code:02d}_v = {peak:.4f}")
        print(f"width_code_{code:02d}_ps = {width * 1e12:.2f}")
        peaks.append(peak)
        widths.append(width * 1e12)
    print(f"peak_v = {min(peaks):.4f}")
    print(f"width_ps = {impulse.worst_in_band(widths, *band('impulse_width')):.2f}")


def supply_power(folder):
    table, time, vdd = _signals(folder / "power.txt")
    source = column(table, "v(trig_src)")
    current = -column(table, "i(vdd)")
    rises = delay.crossings(time, source, vdd / 2, rising=True)
    if len(rises) != 10:
        raise MeasurementError(f"expected 10 rising trigger edges, found {len(rises)}")
    period = float(np.median(np.diff(rises)))
    figures = {}
    for code, first in ((0, 2), (15, 7)):
        figures[code] = power.average_power(time, current, vdd, rises[first], period, 2)
        # A supply that delivers power carries a negative i(vdd) in ngspice, so a figure that is not positive
        # is a sign or probe error and not a low power.
        if figures[code] <= 0:
            raise MeasurementError(f"the supply delivers {figures[code] * 1e3:.4g} mW at code {code}, which is not positive")
        print(f"power_code_{code:02d}_mw = {figures[code] * 1e3:.4f}")
    print(f"trigger_rate_mhz = {1e-6 / period:.2f}")
    print(f"power_mw = {max(figures.values()) * 1e3:.4f}")


TIMING_RUNS = ("duty20", "duty80", "setup")


def trigger_timing(folder):
    good, strays, lows, shifts, quiet, unmeasured = 0, [], [], [], [], []
    for run in TIMING_RUNS:
        table, time, vdd = _signals(folder / f"timing_{run}.txt")
        source, output = column(table, "v(trig_src)"), column(table, "v(out)")
        delays, counts, windows = timing.edge_delays(time, source, output, vdd, IMPULSE_FLOOR * vdd)
        for edge, (value, count) in enumerate(zip(delays, counts)):
            print(f"{run}_impulses_edge_{edge} = {count}")
            if np.isfinite(value):
                print(f"{run}_delay_edge_{edge}_ps = {value * 1e12:.3f}")
        good += int(np.count_nonzero(counts == 1))
        # A run with no impulse at all has a quiet output, whose stray and low would pass as measured.
        if not np.any(counts):
            quiet.append(run)
            continue
        strays.append(timing.stray(time, output, timing.impulse_spans(time, output, windows, counts)))
        # An impulse's own edges lie above ground, so the low is taken outside its half-peak span alone, which
        # keeps the dip just ahead of each impulse in the figure.
        lows.append(timing.lowest(time, output, timing.impulse_spans(time, output, windows, counts, margin=0)))
        print(f"{run}_stray_mv = {strays[-1] * 1e3:.2f}")
        print(f"{run}_low_mv = {lows[-1] * 1e3:.2f}")
        try:
            run_shifts, lsb = timing.history_shifts(delays)
        except MeasurementError as error:
            unmeasured.append(f"{run}: {error}")
            continue
        print(f"{run}_lsb_ps = {lsb * 1e12:.3f}")
        print(f"{run}_shift_lsb = {timing.worst(run_shifts):.4f}")
        shifts.extend(run_shifts)
    print(f"edges = {len(TIMING_RUNS) * len(timing.CODES)}")
    print(f"good_edges = {good}")
    if quiet:
        return f"no edge of {', '.join(quiet)} gave an impulse, so the stray, low and history are not measured"
    print(f"stray_mv = {max(strays) * 1e3:.2f}")
    print(f"low_mv = {min(lows) * 1e3:.2f}")
    if unmeasured:
        return "; ".join(unmeasured) + ", so the history shift is not measured"
    print(f"shift_lsb = {abs(timing.worst(shifts)):.4f}")
    return None


BENCHES = {"codes": codes, "impulse": impulse_shape, "power": supply_power, "timing": trigger_timing}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kazdel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        unmeasured = BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    if unmeasured:
        # The figures printed so far stand; the rows of the missing ones fail as not measured.
        print(f"not measured: {unmeasured}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
