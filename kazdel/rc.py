import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/kazdel_delay.toml")
SCRATCH = Path("build/rc")
RC_CONFIG = SCRATCH / "kazdel_delay.toml"
CELL = "kazdel_delay"
SOURCE = "build/extraction/{cell}.gds"  # the element without its metal nofill, drawn by make layout
KIT = "ihp-sg13g2"
HIGH_STYLE = "ngspice(hrhc)"
FIGURES = ["full_scale_ps", "code0_delay_ps", "dnl_lsb"]
FULL_SCALE_TOLERANCE = 0.05
DNL_TOLERANCE = 0.05

# VIEWS
# name: (configuration, wiring resistance expected, extraction style, corners)
VIEWS = {
    "C": (CONFIG, False, None, ["tt", "ss_cold"]),
    "RC": (RC_CONFIG, True, None, ["tt", "ss_cold"]),
    "RC high": (RC_CONFIG, True, HIGH_STYLE, ["ss_cold"]),
}


def rc_config(text):
    """The configuration extracting resistance and capacitance itself from the element's extraction source.

    The signed configuration simulates make element's capacitance-only netlist, extracted from the element
    without its metal nofill, so the copy drops that netlist and reads the same source.
    """
    text = _once(text, r'^parasitics = "c"$', 'parasitics = "rc"')
    text = _once(text, r'^layout = "build/gds/\{cell\}\.gds"$', f'layout = "{SOURCE}"')
    return _once(text, r'^(?:#.*\n)?extracted = ".*"\n', "")


def _once(text, pattern, replacement):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one line {pattern}, found {len(found)}")
    return re.sub(pattern, replacement, text, flags=re.M)


def style_kit(kit_root, target, style):
    """A copy of the kit made of links, whose Magic start-up file also selects an extraction style."""
    source = Path(kit_root) / KIT
    magic = source / "libs.tech" / "magic"
    rcfile = magic / f"{KIT}.magicrc"
    if not rcfile.is_file():
        raise FileNotFoundError(f"no Magic start-up file {rcfile}")
    shutil.rmtree(target, ignore_errors=True)
    for folder in (source, source / "libs.tech", magic):
        copy = Path(target) / KIT / folder.relative_to(source)
        copy.mkdir(parents=True, exist_ok=True)
        for entry in folder.iterdir():
            if entry not in (source / "libs.tech", magic, rcfile):
                (copy / entry.name).symlink_to(entry.resolve())
    copy = Path(target) / KIT / rcfile.relative_to(source)
    copy.write_text(f"source {rcfile.resolve()}\nextract style {style}\n")
    return Path(target)


def figures(log):
    """delay_block's echoed figures from an ngspice log; every one must be there."""
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return {name: float(values[name]) for name in FIGURES}


def wiring_resistors(netlist, cell=CELL):
    """Number of resistor elements in the cell's subcircuit of a simulated netlist.

    A floating piece of the extraction is tied to ground through 1e15 ohm, in the capacitance-only view too,
    so resistors of a gigaohm or more are not wiring.
    """
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    values = re.findall(r"^R\S*\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M | re.I)
    return sum(1 for value in values if ohms(value) < 1e9)


def ohms(value):
    """A SPICE resistance with its scale suffix, in ohms."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmu]?)(ohms?)?", value, re.I)
    if not found:
        raise ValueError(f"resistance {value!r} not understood")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "": 1.0}[found.group(2).lower()]
    return float(found.group(1)) * scale


def extraction_style(log):
    """The extraction style that Magic reports selecting, or None for the kit's default."""
    if "SCRIPT FINISHED" not in log:
        raise ValueError("the extraction log does not end its script")
    found = re.findall(r'^Extraction style is now "([^"]+)"', log, re.M)
    return found[-1] if found else None


def check_view(out, corner, resistance, style):
    """The run's netlist and extraction must be the view asked for."""
    netlist = out / "spec" / "delay_block" / corner / "cells.spice"
    if not netlist.is_file():
        raise RuntimeError(f"no simulated netlist {netlist}")
    count = wiring_resistors(netlist.read_text())
    if resistance and count == 0:
        raise RuntimeError(f"{netlist} holds no wiring resistor, so it is no RC view")
    if not resistance and count:
        raise RuntimeError(f"{netlist} holds {count} resistors, so it is no capacitance-only view")
    log = out / "cells" / CELL / ("rc" if resistance else "") / "extract.log"
    if not log.is_file():
        raise RuntimeError(f"no extraction log {log}")
    found = extraction_style(log.read_text())
    if found != style:
        raise RuntimeError(f"{log} extracted with style {found or 'default'}, not {style or 'default'}")


def simulate(config, corner, out, resistance, style=None, kit=None, command=("signoff", "sim")):
    """delay_block at one corner in a folder of its own, emptied first so that no earlier log is read."""
    shutil.rmtree(out, ignore_errors=True)
    env = dict(os.environ, PDK_ROOT=str(Path(kit).resolve())) if kit else None
    run = subprocess.run([*command, str(config), "delay_block", "--corner", corner, "--out", str(out)],
                         capture_output=True, text=True, env=env)
    record = out.parent / f"{out.name}.log"
    record.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{config} at {corner} exited with {run.returncode}; see {record}")
    log = out / "spec" / "delay_block" / corner / "run.log"
    if not log.exists():
        raise RuntimeError(f"{config} at {corner} left no log; see {record}")
    check_view(out, corner, resistance, style)
    return figures(log.read_text())


def compare(view, c):
    """Misses of one extracted view against the capacitance-only one at the same corner."""
    misses = []
    ratio = view["full_scale_ps"] / c["full_scale_ps"]
    if abs(ratio - 1) > FULL_SCALE_TOLERANCE:
        misses.append(f"full scale {100 * (ratio - 1):+.1f} percent")
    difference = view["dnl_lsb"] - c["dnl_lsb"]
    if abs(difference) > DNL_TOLERANCE:
        misses.append(f"DNL {difference:+.3f} LSB")
    return misses


def table(results):
    """Markdown table and the misses, from {corner: {view: figures}} with a "C" view at every corner."""
    lines = ["| Corner | View | Full scale (ps) | Code 0 (ps) | DNL (LSB) | Full scale over C | DNL less C (LSB) |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for corner, views in results.items():
        c = views["C"]
        lines.append(f"| {corner} | C | {c['full_scale_ps']:.1f} | {c['code0_delay_ps']:.1f} | {c['dnl_lsb']:.3f} | | |")
        for name, view in views.items():
            if name == "C":
                continue
            ratio = view["full_scale_ps"] / c["full_scale_ps"]
            lines.append(f"| {corner} | {name} | {view['full_scale_ps']:.1f} | {view['code0_delay_ps']:.1f} "
                         f"| {view['dnl_lsb']:.3f} | {ratio:.3f} | {view['dnl_lsb'] - c['dnl_lsb']:+.3f} |")
            misses += [f"{corner} {name}: {miss}" for miss in compare(view, c)]
    return "\n".join(lines), misses


def main():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    RC_CONFIG.write_text(rc_config(CONFIG.read_text()))
    kits = {None: None, HIGH_STYLE: style_kit(os.environ.get("PDK_ROOT", "/opt/pdk"), SCRATCH / "kit", HIGH_STYLE)}

    # Two runs at a time, each in its own folder.
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, (config, resistance, style, corners) in VIEWS.items():
            for corner in corners:
                out = SCRATCH / f"{name.lower().replace(' ', '_')}_{corner}"
                jobs[corner, name] = pool.submit(simulate, config, corner, out, resistance, style, kits[style])
    results = {}
    for (corner, name), job in jobs.items():
        results.setdefault(corner, {})[name] = job.result()
    text, misses = table(results)
    print(text)
    for miss in misses:
        print(f"outside: {miss}")
    print(f"every view within {100 * FULL_SCALE_TOLERANCE:.0f} percent of full scale and {DNL_TOLERANCE} LSB of DNL"
          if not misses else f"{len(misses)} comparisons outside")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
