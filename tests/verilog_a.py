import re
import shutil
import subprocess

import pytest

from kazdel.waveform import MeasurementError


def compile_module(source, folder):
    """OpenVAF's .osdi of source in folder, or an error carrying its diagnostics."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH, so the Verilog-A path cannot be tested")
    target = folder / f"{source.stem}.osdi"
    # An older .osdi is removed first and any printed error fails the compile, because OpenVAF exits 0 and
    # leaves the old file in place when it cannot find a linker.
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or not target.is_file() or re.search(r"\berror\b", output, re.I):
        raise MeasurementError(f"openvaf failed on {source.name} (exit {result.returncode}): {output}")
    return target
