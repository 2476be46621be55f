#!/usr/bin/env python3
"""ctrl_tb: compile and run the controller's self-checking Icarus bench and print its figures.

    python3 scripts/ctrl_tb.py

Works in $SIGNOFF_DIR when signoff runs it (else build/ctrl_tb). Prints "failures = N" and
"unknown_outputs = N" as the bench counted them; exits non-zero when Icarus is missing, the
bench does not compile, does not finish, or prints a figure twice or not at all.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/ctrl.sv", "rtl/ctrl_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
DONE = "ctrl_tb done"
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def parse(log):
    """The bench's figures from its log; the log must end the bench and hold each figure once."""
    if DONE not in log.splitlines():
        raise BenchError(f"the bench did not finish (no '{DONE}' line)")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(values) != 1:
            raise BenchError(f"the bench printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    return found


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = [str(ROOT / s) for s in SOURCES]
    compiled = folder / "ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (folder / "ctrl_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}; see {folder / 'ctrl_tb.log'}")
    return parse(sim.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_tb")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = run(folder)
    except (BenchError, subprocess.TimeoutExpired) as err:
        print(f"ctrl_tb: {err}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
