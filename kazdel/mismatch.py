import csv
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

ROWS = ("dnl_mismatch", "steps_positive_mismatch")


def read_values(path):
    """The records of a signoff values table (spec/values.csv)."""
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def sample_values(path, row):
    """Values of one row over the mismatch samples of a values table, in sample order."""
    samples = {}
    for record in read_values(path):
        if record.get("row") != row or " sample " not in (record.get("where") or ""):
            continue
        number = record["where"].rsplit(" ", 1)[1]
        try:
            samples[int(number)] = float(record["value"])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: row {row} has an unreadable sample '{record}'") from error
    if not samples:
        raise MeasurementError(f"{path} holds no mismatch samples of row {row}")
    return np.array([samples[number] for number in sorted(samples)])


def summary(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a summary needs at least two finite samples")
    worst = int(np.argmax(values))
    return {"samples": values.size, "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "worst": float(values[worst]), "worst_sample": worst + 1}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kazdel.mismatch VALUES_CSV", file=sys.stderr)
        return 2
    try:
        for row in ROWS:
            figures = summary(sample_values(Path(argv[1]), row))
            print(f"{row}: {figures['samples']} samples, mean {figures['mean']:.4f}, sigma {figures['sigma']:.4f}, "
                  f"worst {figures['worst']:.4f} (sample {figures['worst_sample']})")
    except MeasurementError as error:
        print(f"summary failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
