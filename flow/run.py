# FAITE logic place and route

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

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = "2"


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def tail(path, lines=40):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def run_logged(command, log, env):
    with open(log, "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "figure":
            try:
                value = float(fields[-1])
            except ValueError:
                fail(f"unreadable figure line: {line}")
            if not math.isfinite(value) or abs(value) >= 1e29:
                fail(f"no path behind figure line: {line}")
            figures[" ".join(fields[1:-1])] = value
    return figures


def count_route_violations(report):
    if not report.is_file():
        fail(f"detailed route left no violation report at {report}")
    text = report.read_text(errors="replace")
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def final_route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        fail(f"no violation count in {log}")
    return int(counts[-1])


def main():
    # Check the tools
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # Choose the work folder
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    for part in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(work / part / "sky130hd" / "faite_logic", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / "faite_logic" / "base"
    reports = work / "reports" / "sky130hd" / "faite_logic" / "base"
    logs = work / "logs" / "sky130hd" / "faite_logic" / "base"
    print(f"flow: work folder {work}", flush=True)

    # Hold the flow to two cores
    env = dict(os.environ)
    env["NUM_CORES"] = CORES
    env.pop("MAKEFLAGS", None)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Run the stock flow stage by stage
    start = time.monotonic()
    for stage in STAGES:
        log = work / f"make_{stage}.log"
        print(f"flow: {stage} ...", flush=True)
        began = time.monotonic()
        status = run_logged(make + [stage], log, env)
        if status != 0:
            print(tail(log), flush=True)
            fail(f"{stage} exited with {status}; log in {log}")
        print(f"flow: {stage} done in {time.monotonic() - began:.0f} s", flush=True)
    for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # Time the routed block at both corners
    print("flow: timing the routed block at the slow and fast corners", flush=True)
    libs = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    env.update(SLOW_LIB_FILES=str(libs / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               FAST_LIB_FILES=str(libs / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
               FAITE_RESULTS=str(results), FAITE_SDC=str(FLOW / "constraint.sdc"))
    timing_log = work / "figures.log"
    status = run_logged(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
                         str(FLOW / "figures.tcl")], timing_log, env)
    if status != 0:
        print(tail(timing_log), flush=True)
        fail(f"routed timing exited with {status}; log in {timing_log}")
    timing_text = timing_log.read_text(errors="replace")
    if re.search(r"^(\[ERROR|Error)", timing_text, flags=re.MULTILINE):
        print(tail(timing_log), flush=True)
        fail(f"routed timing reported an error; log in {timing_log}")
    figures = read_figures(timing_text)
    for name in ["setup_slack_ns slow", "setup_slack_ns fast", "hold_slack_ns slow",
                 "hold_slack_ns fast", "cells", "cell_area_um2", "core_width_um", "core_height_um"]:
        if name not in figures:
            fail(f"routed timing gave no {name}")

    # Count detailed-route violations
    violations = count_route_violations(reports / "5_route_drc.rpt")
    logged = final_route_violations(logs / "5_2_route.log")
    if violations != logged:
        fail(f"the violation report holds {violations} and the route log {logged}")

    # Take the run time
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Print the figures
    for corner in ["slow", "fast"]:
        print(f"flow: {corner} corner: setup slack {figures['setup_slack_ns ' + corner]:.3f} ns, "
              f"hold slack {figures['hold_slack_ns ' + corner]:.3f} ns")
    print(f"flow: {figures['cells']:.0f} cells without fill and taps, "
          f"{figures['cell_area_um2']:.0f} um2, core {figures['core_width_um']:.1f} x "
          f"{figures['core_height_um']:.1f} um")
    print(f"flow: wall {wall:.0f} s, CPU {cpu:.0f} s")
    setup = min(figures["setup_slack_ns slow"], figures["setup_slack_ns fast"])
    hold = min(figures["hold_slack_ns slow"], figures["hold_slack_ns fast"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
