#!/usr/bin/env python3
"""ctrl_tb: compile and run the controller's self-checking Icarus benches and print their figures.

    python3 scripts/ctrl_tb.py

Two benches: rtl/ctrl_tb.sv drives the controller alone, clocked through a model of the shifter's
clock gate (reset, four edges, long holds with the clock stopped, refills through the clock phase,
clears, re-enable pulses, chatter); rtl/ctrl_model_tb.sv runs it inside the macro's real-number
model. Works in $SIGNOFF_DIR when signoff runs it (else build/ctrl_tb). Prints "failures = N" and
"unknown_outputs = N", each the sum over both benches; exits non-zero when Icarus is missing, a
bench does not compile, does not finish, or prints a figure twice or not at all.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# bench -> its sources
BENCHES = {
    "ctrl_tb": ["rtl/ctrl.sv", "rtl/ctrl_tb.sv"],
    "ctrl_model_tb": ["rtl/ctrl.sv", "model/sieboost_model.sv", "model/rectifier.sv", "rtl/ctrl_model_tb.sv"],
}
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def parse(log, bench="ctrl_tb"):
    """The bench's figures from its log; the log must end the bench and hold each figure once."""
    done = f"{bench} done"
    if done not in log.splitlines():
        raise BenchError(f"the bench {bench} did not finish (no '{done}' line)")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(values) != 1:
            raise BenchError(f"the bench {bench} printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    return found


def run_bench(folder, bench, sources):
    compiled = folder / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *[str(ROOT / s) for s in sources]],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    log = folder / f"{bench}.log"
    log.write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode} on {bench}; see {log}")
    return parse(sim.stdout, bench)


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    total = dict.fromkeys(FIGURES, 0)
    for bench, sources in BENCHES.items():
        found = run_bench(folder, bench, sources)
        print(f"{bench}: " + ", ".join(f"{name} {found[name]}" for name in FIGURES), file=sys.stderr)
        for name in FIGURES:
            total[name] += found[name]
    return total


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
