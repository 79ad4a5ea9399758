import numpy as np

EDGE = 187.5e-12  # trigger ramp, 0 to vdd


def trigger(time, rises, high, vdd):
    """Linear ramps from 0 to vdd starting at each rise and back after high, 50 % points EDGE / 2 later."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - rise - high) / EDGE, 0, 1)
    return level * vdd


def impulse(time, leading, peak, width, top=20e-12):
    """A trapezoid whose half-peak leading edge is at leading and whose width at half peak is width.

    The flat top keeps the sampled peak exact wherever the impulse falls on the time grid.
    """
    ramp = width - top
    rise = np.clip((time - leading) / ramp + 0.5, 0, 1)
    fall = np.clip((leading + width - time) / ramp + 0.5, 0, 1)
    return peak * np.minimum(rise, fall)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.10e")


def write_codes(path, delays, drop=None, vdd=1.2):
    """A trigger train with one impulse after each rising edge."""
    time = np.arange(0, 96e-9, 1e-12)
    rises = 3e-9 + 6e-9 * np.arange(16)
    output = np.zeros_like(time)
    for code, delay in enumerate(delays):
        if code != drop:
            output = np.maximum(output, impulse(time, rises[code] + EDGE / 2 + delay, 0.5, 140e-12))
    write_table(path, {"time": time, "v(trig_src)": trigger(time, rises, 1.5e-9, vdd), "v(out)": output,
                       "v(vdd)": np.full_like(time, vdd)})


def write_impulse(path, peaks, widths, delays=(420e-12, 560e-12), vdd=1.2):
    """The impulse bench's two edges, codes 0 and 15, with the impulses given."""
    time = np.arange(0, 14.5e-9, 1e-12)
    rises = np.array([3e-9, 9e-9])
    output = np.zeros_like(time)
    for rise, peak, width, delay in zip(rises, peaks, widths, delays):
        output = np.maximum(output, impulse(time, rise + EDGE / 2 + delay, peak, width))
    write_table(path, {"time": time, "v(trig_src)": trigger(time, rises, 1.5e-9, vdd), "v(out)": output,
                       "v(vdd)": np.full_like(time, vdd)})


def write_power(path, drawn, idle=50e-6, vdd=1.2):
    """The power bench's ten edges at 100 MHz, five at code 0 and five at code 15.

    drawn holds the supply current at each code, drawn for 1 ns after each trigger edge on top of
    the idle current, with 100 ps ramps. The file's i(vdd) has ngspice's sign, negative while the
    supply delivers power.
    """
    time = np.arange(0, 100e-9, 5e-12)
    rises = 1e-9 + 10e-9 * np.arange(10)
    current = np.full_like(time, idle)
    for edge, rise in enumerate(rises):
        start = rise + 300e-12
        ramp = np.clip((time - start) / 100e-12, 0, 1) - np.clip((time - start - 1e-9) / 100e-12, 0, 1)
        current += drawn[0 if edge < 5 else 1] * ramp
    write_table(path, {"time": time, "v(trig_src)": trigger(time, rises, 5e-9, vdd), "v(vdd)": np.full_like(time, vdd),
                       "i(vdd)": -current})


def power_mw(drawn, idle=50e-6, vdd=1.2):
    """What write_power's current averages to, in mW."""
    return vdd * (idle + drawn * 1e-9 / 10e-9) * 1e3
