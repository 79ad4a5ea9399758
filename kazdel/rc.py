import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/kazdel_delay.toml")
RC_CONFIG = Path("build/rc/kazdel_delay.toml")
CORNERS = ["tt", "ss_cold"]
FIGURES = ["full_scale_ps", "code0_delay_ps", "dnl_lsb"]
TOLERANCE = 0.05


def rc_config(text):
    """The configuration with its one parasitics key set to resistance and capacitance."""
    found = re.findall(r'^parasitics = "c"$', text, re.M)
    if len(found) != 1:
        raise ValueError(f'expected one line parasitics = "c", found {len(found)}')
    return re.sub(r'^parasitics = "c"$', 'parasitics = "rc"', text, flags=re.M)


def figures(log):
    """delay_block's echoed figures from an ngspice log; every one must be there."""
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return {name: float(values[name]) for name in FIGURES}


def simulate(config, corner, out):
    run = subprocess.run(["signoff", "sim", str(config), "delay_block", "--corner", corner, "--out", str(out)],
                         capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(run.stdout + run.stderr)
    log = out / "spec" / "delay_block" / corner / "run.log"
    if not log.exists():
        raise RuntimeError(f"{config} at {corner} left no log; see {out.parent / (out.name + '.log')}")
    return figures(log.read_text())


def table(results):
    lines = ["| Corner | View | Full scale (ps) | Code 0 (ps) | DNL (LSB) | RC / C full scale |",
             "|---|---|---|---|---|---|"]
    worst = 0.0
    for corner, (rc, c) in results.items():
        ratio = rc["full_scale_ps"] / c["full_scale_ps"]
        worst = max(worst, abs(ratio - 1))
        lines.append(f"| {corner} | C | {c['full_scale_ps']:.1f} | {c['code0_delay_ps']:.1f} | {c['dnl_lsb']:.3f} | |")
        lines.append(f"| {corner} | RC | {rc['full_scale_ps']:.1f} | {rc['code0_delay_ps']:.1f} | {rc['dnl_lsb']:.3f} | {ratio:.3f} |")
    return "\n".join(lines), worst


def main():
    RC_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    RC_CONFIG.write_text(rc_config(CONFIG.read_text()))
    results = {}

    # The two views of one corner run side by side, each in its own folder.
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            rc = pool.submit(simulate, RC_CONFIG, corner, RC_CONFIG.parent / f"rc_{corner}")
            c = pool.submit(simulate, CONFIG, corner, RC_CONFIG.parent / f"c_{corner}")
            results[corner] = (rc.result(), c.result())
    text, worst = table(results)
    print(text)
    verdict = "within" if worst <= TOLERANCE else "outside"
    print(f"largest full-scale difference {100 * worst:.1f} percent, {verdict} {100 * TOLERANCE:.0f} percent")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
