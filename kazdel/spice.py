import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasurementError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|too (few|many) parameters|undefined parameter|singular matrix|"
                   r"is not available|no such function", re.I | re.M)


def run(folder, name, title, circuit, control, environment=None):
    """Write NAME.sp in folder, run it in batch, keep its log, and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{circuit}\n.control\n{control}\n.endc\n.end\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice failed in {name} ({reason}); see {log}")
    return result.stdout


@dataclass
class Command:
    """What signoff gives a command bench: its folder, the corner's header, vdd and the cells."""
    folder: Path
    header: str
    vdd: float
    cells: str
    channel: str


def command():
    return Command(folder=Path(os.environ["SIGNOFF_DIR"]), header=os.environ["SIGNOFF_HEADER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]), cells=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                   channel=Path("cells/kazdel_channel.spice").read_text())
