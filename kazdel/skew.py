import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import delay
from .model import model_channel
from .spice import ERROR
from .post import IMPULSE_FLOOR
from .steering import FREQUENCY, SPACING, Steering, slope_angle, steering
from .waveform import MeasurementError, column, read_table

CONFIG = "signoff/kazdel.toml"
CHANNEL = Path("cells/kazdel_channel.spice")
SOURCES = Path("benches/sources.spice")
DOC = Path("doc/skew.rst")
RUNS = Path("build/skew")

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TRANSISTOR_CORNERS = ("tt",)
CODES = (0b0000, 0b0101, 0b1010, 0b1111)
CODE_STEP = CODES[1] - CODES[0]  # codes from one element to the next, the same for every pair
VIEWS = {"model": "model", "transistors": "transistors (extracted element)"}

# FOUR CHANNELS ON ONE TRIGGER
# Edges at 1 ns and 11 ns (100 MHz) with 2 ns high. Only the second edge is measured, so every bank
# starts from the state its first edge left, as in use.
BENCH = """\
KAZDEL skew, four channels on one trigger, {view} at {corner}
.include {header}
.include {cells}
{model}
{channel}
.include {sources}

* SUPPLY
vdd vdd 0 {{vdd}}

* TRIGGER
xtrig trig_src 0 smooth_train level={{vdd}} start=1n high=2n period=10n edge=150p count=2
rtrig trig_src trig 50

* CODE PINS
vhigh high 0 {{vdd}}
{pins}

* CHANNELS AND ANTENNA FEEDS
{channels}

.control
save trig_src {outputs} vdd
tran 1p 13n 0 2p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata skew.txt v(trig_src) {probes} v(vdd)
.endc
.end
"""


@dataclass
class Result:
    corner: str
    view: str
    delays: np.ndarray = None
    fit: Steering = None
    error: str = None


def bench_text(corner, view, folder, root):
    header, cells, model = (folder / f"{name}.spice" for name in ("header", "cells", "model"))
    for path in (header, cells) + ((model,) if view == "model" else ()):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    channel = (root / CHANNEL).read_text()
    pins, channels = [], []
    for number, code in enumerate(CODES):
        for bit in range(4):
            level = "high" if code >> bit & 1 else "0"
            pins.append(f"rb{bit}_{number} {level} b{bit}_{number} 1k")
        bits = " ".join(f"b{bit}_{number}" for bit in range(4))
        channels += [f"xchannel{number} trig out{number} {bits} vdd 0 kazdel_channel",
                     f"rload{number} out{number} 0 50", f"cload{number} out{number} 0 0.3p"]
    outputs = [f"out{number}" for number in range(len(CODES))]
    return BENCH.format(
        view=view, corner=corner, header=header.resolve(), cells=cells.resolve(),
        model=f".include {model.resolve()}" if view == "model" else "",
        channel=model_channel(channel, "kazdel_channel") if view == "model" else channel,
        sources=(root / SOURCES).resolve(), pins="\n".join(pins), channels="\n".join(channels),
        outputs=" ".join(outputs), probes=" ".join(f"v({name})" for name in outputs))


def measure(path):
    """Delay of each channel on the second trigger edge."""
    table = read_table(path)
    time, source = column(table, "time"), column(table, "v(trig_src)")
    vdd = float(np.median(column(table, "v(vdd)")))
    windows = delay.trigger_windows(time, source, vdd, 2)
    delays = []
    for number in range(len(CODES)):
        output = column(table, f"v(out{number})")
        found, counts = delay.code_delays(time, source, output, windows, vdd, IMPULSE_FLOOR * vdd)
        if list(counts) != [1, 1]:
            raise MeasurementError(f"channel {number} gave {counts[0]} and {counts[1]} impulses on the two edges, not one each")
        delays.append(found[1])
    return np.array(delays)


def simulate(corner, view, run, root):
    folder = run / "spec" / "model" / corner
    init = run / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasurementError(f"{init / '.spiceinit'} is missing, so ngspice would load no device models")
    work = run / "skew" / view
    work.mkdir(parents=True, exist_ok=True)
    (work / "skew.txt").unlink(missing_ok=True)
    deck = work / "skew.sp"
    deck.write_text(bench_text(corner, view, folder, root))

    # ngspice reads the run's .spiceinit only through this variable, since the deck is not in that folder.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "skew.log").write_text(output)
    found = ERROR.search(output)
    if result.returncode != 0 or found:
        raise MeasurementError(f"ngspice failed ({found[0].strip() if found else 'exit ' + str(result.returncode)}), see {work / 'skew.log'}")
    return measure(work / "skew.txt")


def fit_model(corner, run):
    """Run the model bench at a corner; the reason it failed, or None."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(run)]
    log = run.parent / f"{corner}.log"
    if run.exists():
        shutil.rmtree(run)
    print(f"== {corner}: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return f"the model bench could not start ({error})"
    log.write_text(result.stdout + result.stderr)
    if result.returncode == 0:
        return None
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    telling = [line for line in lines if ", missed" in line or "error" in line.lower() or "failed" in line.lower()]
    reason = "; ".join(telling[:3]) or (lines[-1] if lines else "no output")
    return f"the model bench exited with {result.returncode} ({reason}), see {log}"


def run_corner(corner, run, root, fit):
    results = []
    fit_error = fit_model(corner, run) if fit else None
    views = ["model"] + (["transistors"] if corner in TRANSISTOR_CORNERS else [])
    for view in views:
        result = Result(corner, view)
        if view == "model" and fit_error:
            result.error = fit_error
        else:
            print(f"== {corner}: {view}", flush=True)
            try:
                result.delays = simulate(corner, view, run, root)
                result.fit = steering(result.delays, SPACING, FREQUENCY)
            except (MeasurementError, OSError) as error:
                result.error = str(error) + (f" (after {fit_error})" if fit_error else "")
        if result.error:
            print(f"== {corner}, {view}: failed, {result.error}", flush=True)
        results.append(result)
    return results


# TABLE
def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def _literal(text):
    return "``" + " ".join(str(text).replace("`", "'").split()) + "``"


def provenance(root, runs, fit):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":(exclude){DOC}"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        where = f"commit {commit}" + (", with uncommitted changes" if status else "")
    except (OSError, subprocess.CalledProcessError):
        where = "a tree whose commit could not be read"
    if fit:
        source = f"the model bench run at each corner as ``signoff sim {CONFIG} model --corner C --samples 0 --out {runs}/C``"
    else:
        source = f"the run folders found in ``{runs}``, used as they stood (no model bench was run)"
    return f"This file was written by ``python3 -m kazdel.skew`` on {where}, with {source}."


def render(results, note):
    lines = [
        ".. Generated by kazdel/skew.py (make skew). Do not edit, run the target again.",
        "",
        "Inter-channel skew",
        "==================",
        "",
        "Four KAZDEL channels share one trigger source through a 50 ohm resistor, and each drives its own "
        "50 ohm load in parallel with 0.3 pF. Channels 0 to 3 are set to codes 0000, 0101, 1010 and 1111 "
        "through 1 kohm on every code pin. In the model view every channel's delay element is its Verilog-A "
        "model, fitted at the same corner from the extracted element by the ``model`` bench. In the transistor "
        "view, run at tt only, the element is extracted from its layout (Magic, capacitance only). The "
        "receiver, former and driver are schematics in both views.",
        "",
        "The trigger fires twice, 10 ns apart with 2 ns high (150 ps tanh edges), and only the second "
        "edge is measured, so every bank starts where its first edge left it. A delay runs from the trigger "
        "source's 50 percent point to the impulse's leading edge at half its own peak, and a skew is a "
        "channel's delay less channel 0's.",
        "",
        f"Channel k is the element at x_k = k d of a linear array with d = {SPACING * 1e3:g} mm, half a "
        f"wavelength at {FREQUENCY * 1e-9:g} GHz. The steering angle is asin(c s), where s is the slope of "
        "a least-squares line of delay against x_k. Each element's residual from that line is also given "
        f"as its phase error at {FREQUENCY * 1e-9:g} GHz, in degrees "
        f"(1 ps is {360 * FREQUENCY * 1e-12:.2f} degrees). A pair angle is the angle that two adjacent "
        "elements alone would give. Pair angles differ where the code steps are unequal, which on the "
        "transistors is mostly the INL bow. The angle per LSB is asin(c s / "
        f"{CODE_STEP}), the angle of the same line for one code step from element to element.",
        "",
        note,
        "",
        "Steering",
        "--------",
        "",
    ]
    rows = []
    for result in results:
        view = VIEWS[result.view]
        if result.error:
            rows.append([result.corner, view, "", "", "", "", "", f"run failed, {_literal(result.error)}"])
        else:
            pairs = [f"{angle:.2f}" for angle in result.fit.pair_angles_deg]
            per_lsb = slope_angle(result.fit.slope / CODE_STEP)
            rows.append([result.corner, view, f"{result.fit.angle_deg:.2f}", f"{per_lsb:.3f}", *pairs, "measured"])
    lines += _table(["Corner", "View", "Angle (deg)", "Per LSB (deg)", "Pair 0-1 (deg)", "Pair 1-2 (deg)",
                     "Pair 2-3 (deg)", "Result"], rows)

    model, transistors = ({result.view: result for result in results if result.corner == "tt"}.get(view)
                          for view in ("model", "transistors"))
    if model and transistors and not model.error and not transistors.error:
        difference = (model.delays - transistors.delays) * 1e12
        lines += [f"At tt the model's delays differ from the transistors' by {difference.min():+.2f} to "
                  f"{difference.max():+.2f} ps, and its angle by {model.fit.angle_deg - transistors.fit.angle_deg:+.2f} "
                  "degrees.", ""]

    for result in results:
        title = f"{result.corner}, {VIEWS[result.view]}"
        lines += [title, "-" * len(title), ""]
        if result.error:
            lines += [f"The run failed: {_literal(result.error)}", ""]
            continue
        rows = []
        for number, (code, value) in enumerate(zip(CODES, result.delays)):
            rows.append([str(number), f"{code:04b}", f"{value * 1e12:.2f}", f"{(value - result.delays[0]) * 1e12:.2f}",
                         f"{result.fit.residuals[number] * 1e12:+.2f}", f"{result.fit.phase_deg[number]:+.2f}"])
        lines += _table(["Channel", "Code", "Delay (ps)", "Skew (ps)", "Residual (ps)", f"Phase error at {FREQUENCY * 1e-9:g} GHz (deg)"], rows)
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kazdel.skew")
    parser.add_argument("--runs", type=Path, help="take each corner's run folder from RUNS/CORNER as it stands, "
                                                  "without running the model bench")
    args = parser.parse_args(argv[1:])
    root = Path.cwd()
    fit = args.runs is None
    runs = RUNS if fit else args.runs
    if fit:
        runs.mkdir(parents=True, exist_ok=True)

    results = []
    for corner in CORNERS:
        results += run_corner(corner, runs / corner, root, fit)

    DOC.write_text(render(results, provenance(root, runs, fit)) + "\n")
    failed = [f"{result.corner} {result.view}" for result in results if result.error]
    print(f"wrote {DOC}" + (f", with failed runs: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
