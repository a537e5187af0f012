#!/usr/bin/env python3
# ============================================================================
# run.py : stock OpenROAD flow and routed timing of the sequencer
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
THREADS = 2

LIBERTY = {
    "slow": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# The typical corner is reported for power alone.
SIGNOFF_CORNERS = ("slow", "fast")

SLACKS = ["setup_slack_ns", "hold_slack_ns"]
DELAYS = ["read_rise_min_ns", "read_fall_min_ns", "write_rise_min_ns",
          "write_fall_min_ns", "read_rise_max_ns", "read_fall_max_ns",
          "write_rise_max_ns", "write_fall_max_ns", "low_rise_max_ns",
          "low_fall_max_ns", "boost_rise_max_ns", "boost_fall_max_ns",
          "boost_input_rise_max_ns", "boost_input_fall_max_ns"]
STA_FIGURES = SLACKS + DELAYS + ["power_uw"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{name} is not a number: {value}")
        figures[name] = float(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError("missing from the timing report: " + ", ".join(missing))
    return figures


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count in the route log")
    return int(counts[-1])


def route_violations(route_log):
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)",
                     "detailed-route violation")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations",
                         "antenna violation")
    return drc + antenna


def worst(by_corner, name, corners=SIGNOFF_CORNERS):
    return min(by_corner[corner][name] for corner in corners)


# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def run_flow(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"SEQUENCER_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"ORFS stopped with status {status}, see {work / 'flow.log'}")


def run_sta(work, results, corner, pdk_root):
    environ = dict(os.environ, SEQUENCER_RESULTS=str(results),
                   SEQUENCER_LIBERTY=f"{pdk_root}/{LIBERTY[corner]}")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                            env=environ, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see sta_{corner}.log")
    return parse_figures(result.stdout, STA_FIGURES)


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work, flow_home)
    base = Path("sky130hd") / "sequencer" / "base"
    route_log = work / "logs" / base / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text())

    by_corner = {corner: run_sta(work, work / "results" / base, corner, pdk_root)
                 for corner in LIBERTY}

    print(f"{'figure':<24}" + "".join(f"{corner:>10}" for corner in by_corner))
    for name in STA_FIGURES:
        print(f"{name:<24}" + "".join(f"{figures[name]:>10.4f}"
                                      for figures in by_corner.values()))
    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {worst(by_corner, name):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
