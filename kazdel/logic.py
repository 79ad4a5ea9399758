import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "kazdel_ctrl.json"
RESET_TOP = "kazdel_ctrl_reset_tb"
RESET_FILES = ["tb/kazdel_ctrl_reset_tb.sv"]
COUNT = re.compile(r"^\s*(\w+)\s*=\s*(\S.*?)\s*$")
VERDICTS = ("BENCH PASS", "BENCH FAIL")


class LogicError(Exception):
    pass


# PARSING
def counts(text, names):
    """The named 'name = integer' lines of a run, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return found


def bench_counts(text):
    """Failures and checks of one bench run, which must end with the one verdict that agrees with them."""
    found = counts(text, ("failures", "checks"))
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    verdicts = [line for line in lines if line in VERDICTS]
    if len(verdicts) != 1 or lines[-1] != verdicts[0]:
        raise LogicError(f"the run must end with exactly one verdict, found {verdicts} and last line {lines[-1:]}")
    passed = found["failures"] == 0 and found["checks"] > 0
    if (verdicts[0] == "BENCH PASS") != passed:
        raise LogicError(f"{verdicts[0]} with {found['failures']} failures and {found['checks']} checks")
    return found


def reset_counts(text):
    """Figures of the reset test. A test that sampled or checked nothing cannot pass."""
    found = counts(text, ("samples", "unknown_outputs", "reset_checks", "failures"))
    if found["samples"] == 0 or found["reset_checks"] == 0:
        raise LogicError(f"the reset test took {found['samples']} samples and made {found['reset_checks']} checks")
    return {"unknown_outputs": found["unknown_outputs"], "failures": found["failures"],
            "checks": found["reset_checks"]}


def total(runs):
    if not runs:
        raise LogicError("no runs")
    return {name: sum(run[name] for run in runs) for name in runs[0]}


# SIMULATION
def design():
    try:
        return json.loads(DESIGN.read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"cannot read {DESIGN}: {error}") from error


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on the path")
    return path


def compile_bench(folder, top, files, name):
    image = Path(folder) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / file) for file in files]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(folder, image, plusargs, name):
    command = [tool("vvp"), "-n", str(image)] + plusargs
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {name}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def run_bench(folder):
    """Every plusargs entry of the design, with the first clock's period added last as in the block sign-off."""
    spec = design()
    bench = spec["bench"]
    image = compile_bench(folder, bench["top"], spec["files"] + bench["files"], "bench")
    period = spec["clocks"][0]["period_ns"]
    runs = []
    for index, entry in enumerate(bench["plusargs"]):
        output = simulate(folder, image, entry.split() + [f"+period_ns={period}"], f"bench_{index}")
        try:
            runs.append(bench_counts(output))
        except LogicError as error:
            raise LogicError(f"run {entry!r}: {error}") from error
    return total(runs)


def run_reset(folder):
    spec = design()
    image = compile_bench(folder, RESET_TOP, spec["files"] + RESET_FILES, "reset")
    return reset_counts(simulate(folder, image, [], "reset"))


COMMANDS = {"bench": (run_bench, ("failures", "checks")),
            "reset": (run_reset, ("unknown_outputs", "failures", "checks"))}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        print("usage: python3 -m kazdel.logic bench|reset [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    Path(folder).mkdir(parents=True, exist_ok=True)
    run, names = COMMANDS[argv[1]]
    try:
        found = run(folder)
    except LogicError as error:
        print(f"logic {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
