#!/usr/bin/env python3
# ctrl through the stock OpenROAD flow

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
# under signoff the run is the bench's own; from make, build/flow, whose final netlist is simulated
WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
STAGES = ("logs", "objects", "reports", "results")
FLOW_SECONDS = 1200
STA_SECONDS = 120
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def log(message):
    print(f"ctrl_flow: {message}", flush=True)


def run(command, seconds, output, env):
    try:
        with open(output, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {seconds} s, see {output}")
    if result.returncode != 0:
        tail = "".join(open(output, errors="replace").readlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {output}:\n{tail}")


def count_drc(report, metrics):
    """Count the detailed router's markers in its report, checked against its metrics."""
    if not report.is_file():
        raise FlowError(f"no routing DRC report {report}")
    markers = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    logged = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(logged, int):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors")
    if logged != markers:
        raise FlowError(f"{report.name} lists {markers} violations, the route metrics {logged}")
    return markers


def count_antenna(report, metrics):
    """Count the nets that break the antenna rule after detailed routing."""
    if not report.is_file():
        raise FlowError(f"no antenna report {report}")
    nets = metrics.get("detailedroute__antenna__violating__nets")
    if not isinstance(nets, int):
        raise FlowError("the route metrics hold no detailedroute__antenna__violating__nets")
    if nets == 0 and report.read_text().strip():
        raise FlowError(f"{report.name} lists violations while the route metrics count none")
    return nets


def parse_slack(text):
    """Return the smaller of the setup and hold slack that the timing session printed."""
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^ctrl_flow {kind}_ns (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing session printed {len(found)} {kind} slack lines")
        try:
            values[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {kind} slack {found[0]!r}")
        if not abs(values[kind]) < NO_PATH_NS:
            raise FlowError(f"no constrained {kind} path (slack {found[0]})")
    return min(values.values())


def main():
    # find the flow and the kit
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at FLOW_HOME={flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    openroad = Path(os.environ.get("OPENROAD_EXE", flow_home.parent / "tools/install/OpenROAD/bin/openroad"))
    # Give the tools a HOME of their own, since KLayout and OpenROAD write settings there and a
    # CI HOME may be empty. Yosys's abc can hang under a long TMPDIR, so use /tmp.
    env = dict(os.environ, TMPDIR="/tmp", HOME=str(WORK / "home"))
    make = ["make", "-C", str(flow_home), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", "NUM_CORES=1"]

    # clear the last run, so no stale report is read
    for stage in STAGES:
        shutil.rmtree(WORK / stage, ignore_errors=True)
    for old in WORK.glob("sta_*"):
        old.unlink()
    (WORK / "home").mkdir(parents=True, exist_ok=True)

    # run the flow from RTL to GDS
    start = time.time()
    log(f"running ORFS on ctrl, log in {WORK / 'flow.log'}")
    run(make, FLOW_SECONDS, WORK / "flow.log", env)
    log(f"flow done in {time.time() - start:.0f} s")

    # add up routing DRC and antenna violations
    reports = WORK / "reports/sky130hd/ctrl/base"
    results = WORK / "results/sky130hd/ctrl/base"
    metrics_file = WORK / "logs/sky130hd/ctrl/base/5_2_route.json"
    if not metrics_file.is_file():
        raise FlowError(f"no route metrics {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    drc = count_drc(reports / "5_route_drc.rpt", metrics)
    antenna = count_antenna(reports / "drt_antennas.log", metrics)
    log(f"routing DRC {drc}, antenna nets {antenna}")

    # ask the flow for its Liberty corners
    query = make + ["-s", "--eval", "ctrl-lib-%: ; @echo $($*_LIB_FILES)", "ctrl-lib-SLOW", "ctrl-lib-FAST"]
    answer = subprocess.run(query, capture_output=True, text=True, env=env, timeout=60)
    libs = answer.stdout.split() if answer.returncode == 0 else []
    if len(libs) != 2 or not all(Path(lib).is_file() for lib in libs):
        raise FlowError(f"the flow's SLOW_LIB_FILES and FAST_LIB_FILES are not one file each: {libs}")

    # time the routed design with one corner loaded at a time
    slack = {}
    for corner, lib in zip(("slow", "fast"), libs):
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"no {results / name}")
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(
            f"read_liberty {lib}\n"
            f"read_db {results / '6_final.odb'}\n"
            f"read_sdc {SDC}\n"
            "set_propagated_clock [all_clocks]\n"
            f"read_spef {results / '6_final.spef'}\n"
            "report_checks -path_delay min_max -format full_clock_expanded -digits 3\n"
            "puts \"ctrl_flow setup_ns [worst_slack -max]\"\n"
            "puts \"ctrl_flow hold_ns [worst_slack -min]\"\n")
        output = WORK / f"sta_{corner}.log"
        run([str(openroad), "-no_init", "-threads", "1", "-exit", str(script)], STA_SECONDS, output, env)
        slack[corner] = parse_slack(output.read_text())
        log(f"{corner} corner {Path(lib).name}, paths in {output}")

    # report the figures
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU time {used.ru_utime + used.ru_stime:.0f} s, wall {time.time() - start:.0f} s")
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"ctrl_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
