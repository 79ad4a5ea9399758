import numpy as np


def write_codes(path, delays, drop=None, vdd=1.2):
    """A trigger train with one triangular impulse after each rising edge."""
    time = np.arange(0, 96e-9, 1e-12)
    phase = time % 6e-9
    source = np.clip((phase - 3e-9) / 187.5e-12, 0, 1) * vdd
    source[phase > 4.5e-9] = 0
    output = np.zeros_like(time)
    for code, delay in enumerate(delays):
        if code == drop:
            continue
        centre = code * 6e-9 + 3e-9 + 93.75e-12 + delay + 70e-12
        output = np.maximum(output, np.clip(0.5 * (1 - np.abs(time - centre) / 140e-12), 0, None))
    rows = np.column_stack([time, source, output, np.full_like(time, vdd)])
    with open(path, "w") as handle:
        handle.write(" time v(trig_src) v(out) v(vdd)\n")
        np.savetxt(handle, rows, fmt="%.10e")
