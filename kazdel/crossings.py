import sys
from pathlib import Path

from .mismatch import read_values
from .waveform import MeasurementError

BENCHES = ("codes", "impulse", "timing", "jitter")
CORNERS = ("ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_bcs_low_hot", "ff_wcs_low_hot")


def collect(folder, benches=BENCHES, corners=CORNERS):
    """Row values of every bench at every crossing, from each run's values table; a missing run fails."""
    table = {}
    for bench in benches:
        for corner in corners:
            path = Path(folder) / f"{bench}-{corner}" / "spec" / "values.csv"
            records = [record for record in read_values(path) if record.get("where") == corner]
            if not records:
                raise MeasurementError(f"{path} holds no row at {corner}")
            for record in records:
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise MeasurementError(f"{path}: unreadable line {record}") from error
                table.setdefault(record["row"], {})[corner] = value
    return table


def markdown(table, corners=CORNERS):
    lines = ["| Row | " + " | ".join(corners) + " |", "|" + "---|" * (len(corners) + 1)]
    for row, values in table.items():
        lines.append(f"| {row} | " + " | ".join(f"{values[c]:.4g}" if c in values else "-" for c in corners) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kazdel.crossings FOLDER", file=sys.stderr)
        return 2
    try:
        print(markdown(collect(argv[1])))
    except MeasurementError as error:
        print(f"crossings not summarised: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
