import math
import re

from .waveform import MeasurementError

SUMMARY = re.compile(r"^onoise_total(?:_(?P<name>[^=]*?))?\s*=\s*(?P<value>\S+)\s*$")


def read_summary(lines):
    """Total output noise and the leaf entries of ngspice's per-device summary, in V rms.

    The kit's OSDI devices print a device total that is not the sum of its parts,
    so only leaf entries (those no other entry extends) are kept.
    """
    total, entries = None, []
    for line in lines:
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError as error:
            raise MeasurementError(f"unreadable noise line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"noise that is not a finite rms value: {line.strip()}")
        if match["name"] is None:
            if total is not None:
                raise MeasurementError("two onoise_total lines in one summary")
            total = value
        else:
            entries.append((match["name"].strip().lower(), value))
    if total is None:
        raise MeasurementError("no onoise_total line in the noise summary")
    names = {name for name, _ in entries}
    leaves = [(name, value) for name, value in entries
              if not any(other != name and other.startswith((name + "_", name + " ")) for other in names)]
    added = math.sqrt(sum(value * value for _, value in leaves))
    if not math.isclose(added, total, rel_tol=0.01, abs_tol=1e-12):
        raise MeasurementError(f"device noise adds to {added:g} V, not the total {total:g} V")
    return total, leaves


def device_of(entry):
    """Instance path of the device that made a summary entry (xdut.xdelay.xn1, or rload at the top)."""
    parts = entry.split(".")
    if len(parts) == 1:
        return entry.split("_")[0]
    if len(parts) < 3 or not all(parts):
        raise MeasurementError(f"noise entry {entry!r} names no instance path")
    return ".".join(parts[1:-1])


def by_device(leaves):
    power = {}
    for name, value in leaves:
        device = device_of(name)
        power[device] = power.get(device, 0.0) + value * value
    return {device: math.sqrt(total) for device, total in power.items()}


def own_noise(total, devices, upstream):
    """Output noise less the contributions of the upstream devices, in V rms."""
    removed = sum(value * value for device, value in devices.items() if device in upstream)
    left = total * total - removed
    if left < -1e-6 * total * total:
        raise MeasurementError("upstream devices add to more than the total noise")
    return math.sqrt(max(left, 0.0))


def jitter(noise, slew):
    if not slew or not math.isfinite(slew):
        raise MeasurementError(f"a slew of {slew} gives no jitter")
    return abs(noise / slew)


def root_sum_square(values):
    values = list(values)
    if not values:
        raise MeasurementError("no stage to sum")
    return math.sqrt(sum(value * value for value in values))
