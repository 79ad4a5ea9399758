import tomllib
from pathlib import Path

from .waveform import MeasurementError

LIMITS = Path("signoff/kazdel.limits.toml")


def band(row, path=LIMITS):
    """The min and max of one row of the locked limits."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the rows of {path}: {error}") from error
    for entry in rows:
        if entry.get("name") == row:
            if "min" not in entry or "max" not in entry:
                raise MeasurementError(f"row {row} has no band")
            return float(entry["min"]), float(entry["max"])
    raise MeasurementError(f"no row {row} in {path}")
