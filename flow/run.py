#!/usr/bin/env python3
# Calibration logic flow

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sadrctrim_cal"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Fixed thread count, because CI runs the flow beside single-thread ngspice jobs
THREADS = 2


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def run_flow(rtl, flow_home):
    make = ["make", "-C", str(flow_home),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}",
            f"RTL_DIR={rtl}",
            f"NUM_CORES={THREADS}"]
    for stage in STAGES:
        start, cpu = time.monotonic(), cpu_seconds()
        progress(f"{stage} ...")
        run_logged(make + [stage], WORK / f"make_{stage}.log")
        progress(f"{stage} done in {time.monotonic() - start:.0f} s, {cpu_seconds() - cpu:.0f} s CPU")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


def route_drc_count(logs):
    metrics = json.loads(need(logs / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in {logs / '5_2_route.json'}")
    return int(metrics[key])


def time_corner(corner, liberty, results, reports):
    env = dict(os.environ,
               CAL_CORNER=corner,
               CAL_LIBERTY=str(liberty),
               CAL_RESULTS=str(results),
               CAL_REPORTS=str(reports),
               CAL_SDC_FILE=str(FLOW / "constraint.sdc"))
    log = reports / f"timing_{corner}.log"
    run_logged(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log, env=env)
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(setup_slack|hold_slack|max_slew|max_capacitance|max_fanout) (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    names = ["setup_slack", "hold_slack", "max_slew", "max_capacitance", "max_fanout"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{log} lacks {', '.join(missing)}")
    for name in ["setup_slack", "hold_slack"]:
        value = float(figures[name])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{corner} {name} is {figures[name]}: no constrained path")
        figures[name] = value
    for name in ["max_slew", "max_capacitance", "max_fanout"]:
        if not figures[name].isdigit():
            raise FlowError(f"{corner} {name} is not a count: {figures[name]}")
        figures[name] = int(figures[name])
    for kind in ["setup", "hold"]:
        need(reports / f"timing_{corner}_{kind}.rpt")

    # The violator list is empty when nothing violates
    if not (reports / f"timing_{corner}_checks.rpt").is_file():
        raise FlowError(f"missing: {reports / f'timing_{corner}_checks.rpt'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on the calibration logic and time the routed design.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the SystemVerilog sources")
    args = parser.parse_args()
    rtl = args.rtl.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    start = time.monotonic()

    try:
        # Check the inputs
        if not sorted(rtl.glob("*.sv")):
            raise FlowError(f"no SystemVerilog sources in {rtl}")
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
        for tool in ["make", "sta", "openroad", "yosys"]:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        # Run the stock flow from scratch
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        run_flow(rtl, flow_home)

        results = WORK / "results" / PLATFORM / DESIGN / "base"
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        for name in ["6_final.v", "6_final.spef", "6_final.gds", "6_final.odb"]:
            need(results / name)

        # Time each corner in its own session
        timing = {}
        for corner, library in CORNERS.items():
            progress(f"timing at the {corner} corner")
            liberty = need(flow_home / "platforms" / PLATFORM / "lib" / library)
            timing[corner] = time_corner(corner, liberty, results, reports)
            progress(f"{corner}: " + ", ".join(f"{name} {value}" for name, value in timing[corner].items()))
        drc = route_drc_count(logs)
        progress(f"detailed routing DRC count {drc}")
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1

    # Report the worst slack of the two corners. Violations add up the max slew, max capacitance
    # and max fanout violations of both corners and the DRC count left by the detailed router.
    setup = min(figures["setup_slack"] for figures in timing.values())
    hold = min(figures["hold_slack"] for figures in timing.values())
    violations = drc + sum(figures[name] for figures in timing.values()
                           for name in ["max_slew", "max_capacitance", "max_fanout"])
    progress(f"finished in {time.monotonic() - start:.0f} s, {cpu_seconds():.0f} s CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
