import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kazdel.mismatch import read_values  # noqa: E402
from kazdel.waveform import MeasurementError  # noqa: E402

SOURCE = "doc/datasheet_tables.py"
OUTPUT = Path("doc/datasheet_results.rst")
RUNS = {"kazdel": Path("build/signoff/kazdel"), "kazdel_delay": Path("build/signoff/kazdel_delay")}
CONFIGS = {"kazdel": Path("signoff/kazdel.toml"), "kazdel_delay": Path("signoff/kazdel_delay.toml")}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
MISSING = "not run"
# signoff heads the element with this line when it simulates the netlist that a configuration gives as
# extracted, here Magic's extraction that make element writes with signoff extract.
EXTRACTED_MARK = "kazdel_delay, extracted by the project"
# Tracked files that can move a figure of either run, beside the inputs that the runs record. The register's
# RTL and benches are in, because the channel configuration runs its logic benches.
# The pending list only names what is open, so it moves no figure.
FIGURE_SOURCES = ("Makefile", "kazdel", "benches", "cells", "layout", "models", "signoff", "tests/faults", "rtl", "tb", "flow", "designs",
                  ":(exclude)signoff/pending")


class RunError(Exception):
    pass


# READING THE CONFIGURATIONS

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from error


def configuration(name, part=None):
    """Corners and rows of a configuration, the included (locked) rows first.

    part "locked" keeps only the included rows, "own" only the configuration's own.
    """
    own = load_toml(CONFIGS[name])
    parts = [load_toml(path) for path in ([own["include"]] if isinstance(own.get("include"), str) else own.get("include", []))]
    parts.append(own)
    corners = [corner for part_text in parts for corner in part_text.get("corner", [])]
    kept = {"locked": parts[:-1], "own": parts[-1:], None: parts}[part]
    rows = [row for part_text in kept for row in part_text.get("spec", [])]
    if not corners or (part is None and not rows):
        raise RunError(f"{CONFIGS[name]} and its includes hold no corners or no rows")
    return corners, rows


# READING THE RUN

def run_values(name):
    path = RUNS[name] / "spec" / "values.csv"
    try:
        records = read_values(path)
    except MeasurementError as error:
        raise RunError(str(error)) from error
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{path}: unreadable line {record}") from error
        if not math.isfinite(value):
            raise RunError(f"{path}: row {record['row']} at {record['where']} is {value}")
        values.setdefault(record["row"], []).append((record["where"], value, record.get("netlist", "")))
    return values


def report(name):
    path = RUNS[name] / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from error


def check_commit(commit, reports):
    """Every committed input that a run recorded must equal that file at the commit."""
    try:
        full = subprocess.run(["git", "rev-parse", "--verify", f"{commit}^{{commit}}"], capture_output=True, text=True, check=True).stdout.strip()
    except subprocess.CalledProcessError as error:
        raise RunError(f"no commit {commit}: {error.stderr.strip()}") from error
    for name, record in reports.items():
        checked = 0
        for path, digest in record.get("inputs", {}).items():
            if path.startswith("build/"):
                continue
            shown = subprocess.run(["git", "show", f"{full}:{path}"], capture_output=True)
            if shown.returncode != 0:
                raise RunError(f"run {name} read {path}, which commit {commit} does not hold")
            if hashlib.sha256(shown.stdout).hexdigest() != digest:
                raise RunError(f"run {name} read a {path} that differs from commit {commit}")
            checked += 1
        if not checked:
            raise RunError(f"run {name} records no committed input to check against commit {commit}")
    check_sources(full, commit)
    return full[:7]


def git_lines(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git {' '.join(arguments)} failed: {getattr(error, 'stderr', '') or error}") from error
    return [line for line in result.stdout.splitlines() if line]


def run_start(name):
    """The oldest file of a run's folder, which signoff empties before it starts."""
    times = [path.stat().st_mtime for path in RUNS[name].rglob("*") if path.is_file()]
    if not times:
        raise RunError(f"{RUNS[name]} holds no file, so its start is not known")
    return min(times)


def check_sources(full, commit):
    """The measurement package, benches, cells, layout, model and configurations must be the commit's, and
    none of them may have changed since the earlier of the two runs began.

    The runs record only the benches, cells and patches that signoff read, so a file that moved a figure in any
    other way is caught by its time stamp. A checkout that rewrites any of them after the runs fails here too.
    """
    sources = list(FIGURE_SOURCES)
    changed = git_lines("diff", "--name-only", full, "--", *sources)
    changed += git_lines("ls-files", "--others", "--exclude-standard", "--", *sources)
    if changed:
        raise RunError(f"not as in commit {commit}: {', '.join(changed)}")
    tracked = git_lines("ls-files", "--", *sources)
    if not tracked:
        raise RunError(f"commit {commit} tracks no file under {', '.join(FIGURE_SOURCES[:-1])}")
    began = {name: run_start(name) for name in RUNS}
    first = min(began, key=began.get)
    newer = [path for path in tracked if Path(path).stat().st_mtime > began[first]]
    if newer:
        raise RunError(f"changed after run {first} began, so that run may have read another version: {', '.join(newer)}")


def bench_figures(name, bench, corner):
    """Every 'name = number' line that a bench printed at one corner, or None if it did not run there."""
    folder = RUNS[name] / "spec" / bench / corner
    figures, found = {}, False
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures if found else None


def view(name, bench, corners):
    """What a row's bench simulated, read from the netlists of its runs."""
    if bench in ("model", "model_conditions"):
        return "model against the extracted element"
    texts = []
    for corner in corners:
        path = RUNS[name] / "spec" / bench / corner / "cells.spice"
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    if not texts:
        return MISSING
    extracted = [EXTRACTED_MARK in text for text in texts]
    if all(extracted):
        return "extracted" if name == "kazdel_delay" else "extracted element, schematic neighbours"
    if not any(extracted):
        return "schematic"
    raise RunError(f"bench {bench} of run {name} mixes extracted and schematic netlists over its corners")


# FORMATTING

def number(value):
    if float(value).is_integer():
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])} {unit}"
    else:
        text = f"at least {number(row['min'])} {unit}"
    return text.strip() + (", stretch" if row.get("stretch") else "")


def margin(row, value):
    """Distance to the nearer limit, negative when missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def margin_text(row, value):
    left = margin(row, value)
    unit = row.get("unit", "")
    if left < 0:
        return f"missed by {number(-left)} {unit}".strip()
    nearer = [row[key] for key in ("min", "max") if key in row and abs(row[key] - value) == left]
    text = f"{number(left)} {unit}".strip()
    if nearer and nearer[0] != 0:
        text += f" ({100 * left / abs(nearer[0]):.0f} percent)"
    return text


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return out + [""]


def block(label, lines):
    return [f".. begin {label}", ""] + lines + [f".. end {label}", ""]


# TABLES

def specification_lines(names, part=None):
    """One line per row: title, limit, a cell per corner, worst value, its corner, margin and view."""
    corner_names = None
    lines = []
    for name in names:
        corners, rows = configuration(name, part)
        these = [corner["name"] for corner in corners]
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        if corner_names is None:
            corner_names = these
        elif these != corner_names:
            raise RunError(f"{CONFIGS[name]} has corners {these}, not {corner_names}")
        values = run_values(name)
        about = {}
        for row in configuration(name)[1]:
            if "about" in row:
                about.setdefault(row["figure"], row["about"])
        for row in rows:
            # Mismatch samples run at the typical corner unless a row names its own.
            held = row.get("corners", typical if row.get("samples") else corner_names)
            found = values.get(row["name"], [])
            cells = []
            for corner in corner_names:
                if row.get("samples"):
                    samples = [value for where, value, _ in found if where.startswith(f"{corner} sample ")]
                    if corner not in held:
                        cells.append("-")
                    elif samples:
                        cells.append(f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)")
                    else:
                        cells.append(MISSING)
                    continue
                at = [value for where, value, _ in found if where == corner]
                cells.append(number(at[0]) if at else (MISSING if corner in held else "-"))
            if found:
                where, worst, _ = min(found, key=lambda record: margin(row, record[1]))
                worst_cells = [number(worst), where, margin_text(row, worst)]
            else:
                worst_cells = [MISSING, MISSING, MISSING]
            text = row.get("about", about.get(row["figure"], ""))
            lines.append([(row["name"], text), limit_text(row)] + cells + worst_cells
                         + [view(name, row["figure"].split(".")[0], held)])
    header = ["Row", "Limit"] + corner_names + ["Worst", "At", "Margin", "View"]
    return header, lines, corner_names


def specification_table(names):
    header, lines, corner_names = specification_lines(names)
    for line in lines:
        name, text = line[0]
        line[0] = f"``{name}``, {text}" if text else f"``{name}``"
    return list_table(header, lines), corner_names


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def readme_table(name, part, keep=lambda row: True):
    """README's form of the rows: the row's text with its name, and its view left to the paragraph above it."""
    header, lines, _ = specification_lines([name], part)
    kept = []
    for line in lines:
        row, text = line[0]
        if not keep(row):
            continue
        title = f"{text[:1].upper()}{text[1:]} (`{row}`)" if text else f"`{row}`"
        kept.append([title] + line[1:-1])
    if not kept:
        raise RunError(f"{CONFIGS[name]} has no {part} rows to show")
    return markdown_table(header[:-1], kept)


def timing_row(row):
    return row.startswith("timing_")


def replace_blocks(text, blocks, source):
    """Text with each marked block's body replaced; a marker that is missing or repeated fails."""
    for label, lines in blocks.items():
        begin, end = f"<!-- begin {label} -->", f"<!-- end {label} -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise RunError(f"{source} needs exactly one {begin} before one {end}")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(lines) + "\n" + end + tail
    return text


def figure_table(name, bench, corners, figures, header_first):
    """One line per figure, one column per corner; a figure a corner did not print is not run."""
    per_corner = {corner: bench_figures(name, bench, corner) for corner in corners}
    lines = []
    for label, key, scale in figures:
        cells = []
        for corner in corners:
            printed = per_corner[corner]
            cells.append(number(printed[key] * scale) if printed and key in printed else MISSING)
        lines.append([label] + cells)
    return list_table([header_first] + corners, lines)


def jitter_table(corners):
    per_corner = {corner: bench_figures("kazdel", "jitter", corner) or {} for corner in corners}
    stages = []
    for printed in per_corner.values():
        for key in printed:
            match = re.fullmatch(r"jitter_(.+)_fs", key)
            if match and match.group(1) not in stages:
                stages.append(match.group(1))
    if not stages:
        return ["The jitter bench did not run.", ""]
    figures = [(stage, f"jitter_{stage}_fs", 1) for stage in stages]
    figures.append(("channel (rms sum)", "jitter_fs", 1))
    return figure_table("kazdel", "jitter", corners, figures, "Stage (fs)")


def model_table(corners):
    figures = [("Model full scale (ps)", "full_scale_ps", 1),
               ("Extracted element's full scale (ps)", "transistor_full_scale_ps", 1),
               ("Model against transistors (percent)", "full_scale_error_pct", 1),
               ("Largest delay difference of a code (ps)", "code_error_ps", 1),
               ("Model DNL (LSB)", "model_dnl_lsb", 1),
               ("Extracted element's DNL (LSB)", "transistor_dnl_lsb", 1),
               ("b0's plate gap at INV2's crossing, code 15, model (V)", "model_plate_gap_v", 1),
               ("b0's plate gap at INV2's crossing, code 15, element (V)", "plate_gap_v", 1)]
    return figure_table("kazdel", "model", corners, figures, "Figure")


def conditions_table():
    figures = []
    for name, label in (("1v08", "1.08 V, 27 C"), ("1v32", "1.32 V, 27 C"), ("m40c", "1.2 V, -40 C"), ("85c", "1.2 V, 85 C")):
        figures += [(f"Model full scale at {label} (ps)", f"full_scale_{name}_ps", 1),
                    (f"Extracted element's full scale at {label} (ps)", f"transistor_full_scale_{name}_ps", 1),
                    (f"Model against transistors at {label} (percent)", f"full_scale_error_{name}_pct", 1)]
    figures += [("Model full-scale supply slope (ps/mV)", "model_supply_slope_ps_per_mv", 1),
                ("Extracted element's full-scale supply slope (ps/mV)", "transistor_supply_slope_ps_per_mv", 1)]
    return figure_table("kazdel", "model_conditions", ["tt"], figures, "Model built at tt, 1.2 V, 27 C")


def element_table(corners):
    figures = [("Code-0 delay, trigger to dly (ps)", "code0_delay_ps", 1),
               ("Full scale (ps)", "full_scale_ps", 1),
               ("First step (ps)", "first_step_ps", 1),
               ("DNL (LSB)", "dnl_lsb", 1),
               ("Plate gap at dly crossing, code 15 (V)", "plate_gap_v", 1),
               ("Plate lag behind the line through 0.6 vdd, code 15 (ps)", "plate_lag_ps", 1)]
    return figure_table("kazdel", "delay_block", corners, figures, "Figure")


def codes_table(corners):
    figures = [("Code-0 delay (ps)", "delay_code_00_ps", 1),
               ("Code-15 delay (ps)", "delay_code_15_ps", 1),
               ("LSB, endpoint (ps)", "lsb_ps", 1),
               ("DNL (LSB)", "dnl_lsb", 1),
               ("INL, endpoint line (LSB)", "inl_lsb", 1)]
    return figure_table("kazdel", "codes", corners, figures, "Figure")


def impulse_table(corners):
    figures = [("Peak at code 0 (V)", "peak_code_00_v", 1),
               ("Peak at code 15 (V)", "peak_code_15_v", 1),
               ("Width at code 0 (ps)", "width_code_00_ps", 1),
               ("Width at code 15 (ps)", "width_code_15_ps", 1)]
    return figure_table("kazdel", "impulse", corners, figures, "Figure")


def power_table():
    figures = [("Code 0 (mW)", "power_code_00_mw", 1), ("Code 15 (mW)", "power_code_15_mw", 1)]
    return figure_table("kazdel", "power", ["tt"], figures, "Average supply power, 100 MHz")


def net_wiring(path):
    """Extracted capacitance on each net of the element's netlist, in fF, every capacitor counted at both ends."""
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
    totals = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", fields[3])
        if not match or match.group(2).lower() not in scale:
            raise RunError(f"{path}: unreadable capacitor '{line}'")
        value = float(match.group(1)) * scale[match.group(2).lower()]
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise RunError(f"{path} holds no capacitor")
    return totals


def layout_table(record):
    figures = record.get("figures", {})
    lines = []
    for label, key in (("Area (um^2)", "kazdel_delay.area_um2"), ("Wiring capacitance, all nets (fF)", "kazdel_delay.wiring_fF")):
        lines.append([label, number(figures[key]) if key in figures else MISSING])
    totals = net_wiring(RUNS["kazdel_delay"] / "netlists" / "kazdel_delay.spice")
    for label, net in (("line", "line"), ("in", "in"), ("inb", "inb"), ("out, dly in the channel", "out"), ("b0's plate", "xs0_plate")):
        lines.append([f"Wiring capacitance on {label} (fF)", number(totals[net]) if net in totals else MISSING])
    return list_table(["Figure", "Value"], lines)


# OUTPUT

def main(argv):
    parser = argparse.ArgumentParser(description="Writes the datasheet's result tables, and the README's, from the last whole signoff runs.")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on; checked against their recorded inputs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--readme", type=Path, help="also rewrite the marked tables of this README")
    arguments = parser.parse_args(argv[1:])
    try:
        reports = {name: report(name) for name in RUNS}
        commit = check_commit(arguments.commit, reports)
        specification, corners = specification_table(list(RUNS))
        verdicts = " and ".join(f"``signoff run {CONFIGS[name]}`` (verdict {reports[name].get('verdict', 'missing')})" for name in RUNS)
        text = [
            f".. Generated by {SOURCE} from {RUNS['kazdel']}/ and {RUNS['kazdel_delay']}/, the whole runs",
            f"   of {CONFIGS['kazdel']} and {CONFIGS['kazdel_delay']} on commit {commit}, with",
            f"   python3 {SOURCE} --commit {arguments.commit}. Regenerate it, never edit it.",
            "",
        ]
        text += block("run", [f"The tables below come from the whole {verdicts} on commit {commit}, and are generated by ``{SOURCE}``.", ""])
        text += block("specification", specification)
        text += block("codes", codes_table(corners))
        text += block("impulse", impulse_table(corners))
        text += block("element", element_table(corners))
        text += block("jitter", jitter_table(corners))
        text += block("power", power_table())
        text += block("layout", layout_table(reports["kazdel_delay"]))
        text += block("model", model_table(corners))
        text += block("model conditions", conditions_table())
        if arguments.readme:
            note = f"<!-- generated by {SOURCE} (make tables) from the whole runs on commit {commit}; regenerate, never edit -->"
            readme_verdicts = " and ".join(f"`signoff run {CONFIGS[name]}` (verdict {reports[name].get('verdict', 'missing')})" for name in RUNS)
            readme = replace_blocks(arguments.readme.read_text(), {
                "run": [note, f"The tables in this section come from the whole {readme_verdicts} on commit {commit}."],
                "results": [note] + readme_table("kazdel", "locked"),
                "project": [note] + readme_table("kazdel", "own", lambda row: not timing_row(row)),
                "timing": [note] + readme_table("kazdel", "own", timing_row),
            }, arguments.readme)
    except RunError as error:
        print(f"datasheet tables not written: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text("\n".join(text).rstrip() + "\n")
    print(f"wrote {arguments.output} from commit {commit}")
    if arguments.readme:
        arguments.readme.write_text(readme)
        print(f"wrote the tables of {arguments.readme} from commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
