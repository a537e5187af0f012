#!/usr/bin/env python3
# ============================================================================
# report.py : crossing runs as tables for doc/crossings_record.md
# ============================================================================

import re
import sys
from pathlib import Path

UNITS = ("_ns", "_ps", "_mv", "_v", "_ua", "_pj", "_ff")
COMMAND = re.compile(r"^signoff sim (\S+) (\S+) --corner (\S+) --out \S+((?: --at \S+)*)$")
RESULT = re.compile(r"^  exit (-?\d+): (.*)$")


class ReportError(Exception):
    pass


def parse(text, source):
    """Pairs of command and result lines, as crossings/run.py writes them."""
    lines = text.splitlines()
    if not lines or len(lines) % 2:
        raise ReportError(f"{source}: expected pairs of command and result lines")
    runs = []
    for command, result in zip(lines[0::2], lines[1::2]):
        called = COMMAND.match(command)
        ended = RESULT.match(result)
        if not called or not ended:
            raise ReportError(f"{source}: unparsed lines {command!r} / {result!r}")
        config, bench, corner, settings = called.groups()
        settings = [item for item in settings.split(" --at ") if item.strip()]
        runs.append({
            "command": command,
            "config": config,
            "bench": bench,
            "corner": corner,
            "settings": ", ".join(settings),
            "exit": int(ended.group(1)),
            "figures": figures(ended.group(2)) if ended.group(1) == "0" else {},
            "message": "" if ended.group(1) == "0" else ended.group(2),
        })
    return runs


def figures(summary):
    """Figures in project units from a 'bench corner settings: a=1, b=2' line."""
    if ": " not in summary:
        raise ReportError(f"no figures in {summary!r}")
    found = {}
    for item in summary.split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        if not value:
            raise ReportError(f"garbled figure {item!r}")
        if name == "errors" or name.endswith(UNITS):
            found[name] = value
    return found


def table(runs):
    names = []
    for run in runs:
        names += [name for name in run["figures"] if name not in names]
    head = ["Crossing", "Settings", "Exit"] + names
    rows = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    for run in runs:
        cells = [run["corner"], run["settings"], str(run["exit"])]
        if run["exit"]:
            cells += [run["message"]] + [""] * (len(names) - 1) if names else [run["message"]]
        else:
            cells += [run["figures"].get(name, "") for name in names]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def report(paths):
    lines = [
        "# Crossing runs",
        "",
        "Written by crossings/report.py from the output of crossings/run.py in build/crossings;",
        "edit neither this file nor the runs by hand. Each row is one command,",
        "`signoff sim CONFIG BENCH --corner CROSSING --out FOLDER --at SETTING ...`, with its",
        "exit status and the figures it printed.",
    ]
    for path in paths:
        runs = parse(path.read_text(), path)
        for bench in dict.fromkeys(run["bench"] for run in runs):
            chosen = [run for run in runs if run["bench"] == bench]
            lines += ["", f"## {bench} ({chosen[0]['config']})", ""] + table(chosen)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: report.py OUTPUT.md build/crossings/NAME.txt ...", file=sys.stderr)
        return 2
    try:
        text = report([Path(name) for name in argv[1:]])
    except (OSError, ReportError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
