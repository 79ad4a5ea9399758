import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kazdel import logic

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "logic_single_flop_sync.patch"
RUN = "seed 1, trig high 2.0 ns\naccepted = 43\nfailures = 0\nchecks = 17582\nBENCH PASS\n"
RESET = "samples = 3518\nunknown_outputs = 0\nreset_checks = 50\nfailures = 0\n"


# BENCH OUTPUT
def test_bench_counts():
    assert logic.bench_counts(RUN) == {"failures": 0, "checks": 17582}


def test_failed_run_is_counted():
    text = RUN.replace("failures = 0", "failures = 3").replace("BENCH PASS", "BENCH FAIL")
    assert logic.bench_counts(text) == {"failures": 3, "checks": 17582}


def test_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("checks = 17582\n", ""))


def test_doubled_line_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("failures = 0\n", "failures = 0\nfailures = 0\n"))


def test_non_integer_fails():
    for value in ("0.5", "-1", "x", "3 of 4"):
        with pytest.raises(logic.LogicError):
            logic.bench_counts(RUN.replace("failures = 0", f"failures = {value}"))


def test_verdict_that_disagrees_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("failures = 0", "failures = 2"))
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("BENCH PASS", "BENCH FAIL"))
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("checks = 17582", "checks = 0"))


def test_verdict_must_be_last_and_alone():
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN.replace("BENCH PASS\n", ""))
    with pytest.raises(logic.LogicError):
        logic.bench_counts(RUN + "trailing line\n")
    with pytest.raises(logic.LogicError):
        logic.bench_counts("BENCH FAIL\n" + RUN)


def test_runs_are_summed():
    assert logic.total([{"failures": 0, "checks": 10}, {"failures": 2, "checks": 5}]) == {"failures": 2, "checks": 15}
    with pytest.raises(logic.LogicError):
        logic.total([])


# RESET OUTPUT
def test_reset_counts():
    assert logic.reset_counts(RESET) == {"unknown_outputs": 0, "failures": 0, "checks": 50}
    text = RESET.replace("unknown_outputs = 0", "unknown_outputs = 7")
    assert logic.reset_counts(text)["unknown_outputs"] == 7


def test_reset_that_checked_nothing_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_counts(RESET.replace("reset_checks = 50", "reset_checks = 0"))
    with pytest.raises(logic.LogicError):
        logic.reset_counts(RESET.replace("samples = 3518", "samples = 0"))
    with pytest.raises(logic.LogicError):
        logic.reset_counts(RESET.replace("unknown_outputs = 0\n", ""))


# SIMULATION
# A missing iverilog, vvp or verilator fails these tests.
def test_benches_pass(tmp_path):
    bench = logic.run_bench(tmp_path)
    assert bench["failures"] == 0
    assert bench["checks"] > 30000
    reset = logic.run_reset(tmp_path)
    assert reset == {"unknown_outputs": 0, "failures": 0, "checks": reset["checks"]}
    assert reset["checks"] > 0


def test_planted_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb", "designs", "kazdel"):
        shutil.copytree(ROOT / folder, copy / folder)
    assert FAULT.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    assert (copy / "rtl" / "kazdel_ctrl.sv").read_text() != (ROOT / "rtl" / "kazdel_ctrl.sv").read_text()
    env = {**os.environ, "PYTHONPATH": str(copy)}
    result = subprocess.run([sys.executable, "-m", "kazdel.logic", "bench", str(tmp_path / "run")],
                            cwd=copy, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert logic.counts(result.stdout, ("failures",))["failures"] > 0


def test_rtl_lints_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on the path"
    result = subprocess.run([verilator, "--lint-only", "-Wall", "rtl/kazdel_ctrl.sv"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.run_reset(tmp_path)
