#!/usr/bin/env python3
# ============================================================================
# run.py : setup, clock period and read energy searches
# ============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

CONFIG = "characterise/timing.toml"
OUT = Path("build/characterise")
LOG = OUT / "runs.jsonl"
WORKERS = 3
FIGURE = re.compile(r"^(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)$")

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
# Corner, supply and range of each search. Setup is taken at ss at the lowest
# supply of each range, where inputs are slowest, and at ff at the highest,
# where the clock closes the latches earliest.

SETUP_POINTS = (
    ("ss", "1.40", 1),
    ("ss", "1.62", 0),
    ("ff", "1.98", 0),
    ("ff", "1.60", 1),
)

# Search bounds in ns by range: first the value that must fail, then the one
# that must pass. In the low range the sequencer model brings BOOST to its
# latch 3.5 ns after CEN or WEN, so the search starts higher there.
SETUP_BOUNDS = {0: (0.0, 0.8), 1: (2.4, 4.8)}
SETUP_STEP = 0.05

# Rail limits of a passing run, in V
LIFT_MAX = 0.02
READ_LIFT_MIN = 0.15

# Corner, supply, range, clock-high bounds, step and the margin added to each limit
PERIOD_POINTS = (
    ("ss", "1.40", 1, (3.0, 12.0), 0.1, 0.5),
    ("ss", "1.62", 0, (1.0, 2.5), 0.05, 0.25),
)
LOW_BOUNDS = (0.2, 5.0)
OTHER_CORNERS = ("tt", "ff", "sf", "fs")

ENERGY_POINTS = (
    ("tt", "1.80", 0),
    ("tt", "1.40", 1),
)

# Read energy at every corner and at both ends of each range
ENERGY_SWEEP = tuple((corner, vdd, low) for corner in ("tt", "ss", "ff", "sf", "fs")
                     for vdd, low in (("1.40", 1), ("1.60", 1), ("1.62", 0), ("1.98", 0)))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

lock = threading.Lock()

# Runs of an earlier, interrupted call, by command
reused = {}


def load_records(path):
    records = {}
    for line in path.read_text().splitlines():
        record = json.loads(line)
        if record.get("kind", "run") == "run":
            records[record["command"]] = record
    return records


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        return "unknown commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"work tree on top of commit {head.stdout.strip()}" if dirty else f"commit {head.stdout.strip()}"


def nanoseconds(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "n"


def printed_figures(text, bench, corner):
    """Figures of the 'BENCH CORNER settings: a=1, b=2' line, or none when the
    line is missing or carries a message instead."""
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner} ") and ": " in line:
            items = [FIGURE.match(item) for item in line.split(": ", 1)[1].split(", ")]
            if all(items):
                return {item.group(1): float(item.group(2)) for item in items}
    return {}


def simulate(job, bench, corner, settings, source):
    """One signoff sim call, logged with its figures, wall and CPU time."""
    label = "_".join(f"{name}_{value}" for name, value in settings.items())
    folder = OUT / "runs" / f"{bench}_{corner}_{label}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]

    if " ".join(command) in reused:
        return reused[" ".join(command)]

    folder.parent.mkdir(parents=True, exist_ok=True)
    output = folder.parent / f"{folder.name}.log"
    start = time.monotonic()
    with output.open("w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text = output.read_text()

    figures = printed_figures(text, bench, corner)
    record = {
        "job": job,
        "command": " ".join(command),
        "bench": bench,
        "corner": corner,
        "settings": settings,
        "exit": process.returncode,
        "figures": figures,
        "message": "" if figures else text.strip()[-300:],
        "wall_s": round(wall, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "source": source,
    }
    with lock:
        with LOG.open("a") as log:
            log.write(json.dumps(record) + "\n")
        print(f"{job}: {record['command']}\n  exit {record['exit']}: {figures or record['message']}",
              flush=True)
    return record


# ----------------------------------------------------------------------------
# Pass conditions
# ----------------------------------------------------------------------------

def clean(record):
    return record["exit"] == 0 and record["figures"].get("errors") == 0


def setup_clean(record, low):
    """No bit error, no lift in a write or at rest, and every low-range read lifted."""
    figures = record["figures"]
    rail = (figures.get("write_lift_max_v", 1) <= LIFT_MAX
            and figures.get("rest_lift_v", 1) <= LIFT_MAX)
    if low:
        rail = rail and figures.get("lift_min_v", 0) >= READ_LIFT_MIN
    return clean(record) and rail


def period_clean(record):
    figures = record["figures"]
    return (clean(record) and figures.get("wordline_margin_ns", -1) > 0
            and figures.get("write_lift_max_v", 1) <= LIFT_MAX)


def search(job, fail, passing, step, attempt, passed):
    """Bisection between a value that fails and one that passes, both checked first."""
    bound = {"job": job, "kind": "bound"}
    if not passed(attempt(passing)):
        bound.update(passing=None, failing=passing)
        return bound
    if passed(attempt(fail)):
        bound.update(passing=fail, failing=None)
        return bound
    while passing - fail > step:
        middle = round(0.5 * (fail + passing), 3)
        if passed(attempt(middle)):
            passing = middle
        else:
            fail = middle
    bound.update(passing=passing, failing=fail)
    return bound


def log_bound(bound, **extra):
    bound.update(extra)
    with lock:
        with LOG.open("a") as log:
            log.write(json.dumps(bound) + "\n")
        if bound["kind"] == "check":
            print(f"{bound['job']}: {'pass' if bound['passing'] else 'fail'}", flush=True)
        else:
            print(f"{bound['job']}: passes at {bound['passing']}, fails at {bound['failing']}", flush=True)
    return bound


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def setup_job(source, corner, vdd, low):
    job = f"setup_{corner}_{vdd}"

    def attempt(value):
        return simulate(job, "setup", corner,
                        {"vdd": vdd, "low_range": low, "tsu": nanoseconds(value)}, source)

    bound = search(job, *SETUP_BOUNDS[low], SETUP_STEP, attempt,
                   lambda record: setup_clean(record, low))
    return [log_bound(bound, parameter="tsu", corner=corner, vdd=vdd, low_range=low)]


def period_job(source, submit, corner, vdd, low, high_bounds, step, margin):
    job = f"period_{corner}_{vdd}"
    found = []

    def high_attempt(value):
        return simulate(job, "period", corner,
                        {"vdd": vdd, "low_range": low, "tcyc": nanoseconds(value + LOW_BOUNDS[1]),
                         "thigh": nanoseconds(value)}, source)

    bound = search(job, *high_bounds, step, high_attempt, period_clean)
    found.append(log_bound(bound, parameter="thigh", corner=corner, vdd=vdd, low_range=low,
                           tlow=LOW_BOUNDS[1]))
    if bound["passing"] is None:
        return found
    high = round(bound["passing"] + margin, 3)

    def low_attempt(value):
        return simulate(job, "period", corner,
                        {"vdd": vdd, "low_range": low, "tcyc": nanoseconds(high + value),
                         "thigh": nanoseconds(high)}, source)

    bound = search(job, *LOW_BOUNDS, step, low_attempt, period_clean)
    found.append(log_bound(bound, parameter="tlow", corner=corner, vdd=vdd, low_range=low,
                           thigh=high))
    if bound["passing"] is None:
        return found

    # other corners at the stated clock
    low_time = round(bound["passing"] + margin, 3)
    for other in OTHER_CORNERS:
        submit(corner_job, source, other, vdd, low, high, low_time)
    return found


def corner_job(source, corner, vdd, low, high, low_time):
    job = f"period_check_{corner}_{vdd}"
    record = simulate(job, "period", corner,
                      {"vdd": vdd, "low_range": low, "tcyc": nanoseconds(high + low_time),
                       "thigh": nanoseconds(high)}, source)
    return [log_bound({"job": job, "kind": "check", "passing": period_clean(record),
                       "corner": corner, "vdd": vdd, "low_range": low, "thigh": high, "tlow": low_time})]


def energy_job(source, corner, vdd, low):
    return [simulate(f"energy_{corner}_{vdd}", "energy", corner, {"vdd": vdd, "low_range": low}, source)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Run the timing and energy characterisation.")
    parser.add_argument("parts", nargs="*", default=["setup", "period", "energy"],
                        choices=["setup", "period", "corners", "energy", "energy_sweep"])
    parser.add_argument("--high", type=float, nargs=2, metavar=("LOW", "NORMAL"),
                        help="clock-high time in ns of each range for the corner checks")
    parser.add_argument("--low", type=float, nargs=2, metavar=("LOW", "NORMAL"),
                        help="clock-low time in ns of each range for the corner checks")
    parser.add_argument("--vdd", help="only the points at this supply, for example 1.40")
    parser.add_argument("--workers", type=int, default=WORKERS, help="whole-macro runs at once")
    parser.add_argument("--resume", action="store_true",
                        help="take runs already in build/characterise/runs.jsonl from there")
    arguments = parser.parse_args(argv)

    def chosen(points):
        return [point for point in points if arguments.vdd in (None, point[1])]

    if "corners" in arguments.parts and not (arguments.high and arguments.low):
        parser.error("corners needs --high and --low")
    if subprocess.run([sys.executable, "characterise/branch_macro.py"]).returncode:
        return 1

    OUT.mkdir(parents=True, exist_ok=True)
    if arguments.resume and LOG.exists():
        reused.update(load_records(LOG))
    source = commit()
    jobs = []
    pool = ThreadPoolExecutor(arguments.workers)

    def submit(function, *values):
        jobs.append(pool.submit(function, *values))

    # longest chains first
    if "period" in arguments.parts:
        for point in chosen(PERIOD_POINTS):
            submit(period_job, source, submit, *point)
    if "setup" in arguments.parts:
        for point in chosen(SETUP_POINTS):
            submit(setup_job, source, *point)
    energy_points = []
    if "energy" in arguments.parts:
        energy_points += chosen(ENERGY_POINTS)
    if "energy_sweep" in arguments.parts:
        energy_points += [point for point in chosen(ENERGY_SWEEP) if point not in energy_points]
    for point in energy_points:
        submit(energy_job, source, *point)
    if "corners" in arguments.parts:
        for index, (_, vdd, low, *_) in enumerate(PERIOD_POINTS):
            if arguments.vdd in (None, vdd):
                for corner in OTHER_CORNERS:
                    submit(corner_job, source, corner, vdd, low,
                           arguments.high[index], arguments.low[index])

    # A period search submits its corner checks when it ends, so the list
    # grows while it is waited on, and the pool closes only after the last.
    done = 0
    while done < len(jobs):
        wait([jobs[done]])
        done += 1
    pool.shutdown()

    status = 0
    for job in jobs:
        for record in job.result():
            if record.get("kind") == "bound":
                status |= record["passing"] is None or record["failing"] is None
            elif record.get("kind") == "check":
                status |= not record["passing"]
            else:
                status |= record["exit"] != 0
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
