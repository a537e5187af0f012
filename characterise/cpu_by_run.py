#!/usr/bin/env python3
# ============================================================================
# cpu_by_run.py : CPU time of a command, by process and run folder
# ============================================================================
"""Runs a command and samples /proc for every process below it, keeping each
process's last user plus system time with its working folder. The rows are the
run folders, so a sign-off run splits by bench, corner and sample. A process
that lives less than one poll interval is missed, and the rest of the command's
own CPU (from wait4) is printed as one unresolved row.

usage: cpu_by_run.py [--interval S] --out TSV -- COMMAND [ARG ...]
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class AccountingError(Exception):
    pass


# ----------------------------------------------------------------------------
# /proc
# ----------------------------------------------------------------------------

def parse_stat(text):
    """pid, name, parent pid and CPU seconds of one /proc/PID/stat line."""
    open_paren, close_paren = text.find("("), text.rfind(")")
    if open_paren < 0 or close_paren < open_paren:
        raise AccountingError(f"unparsed stat line: {text[:80]!r}")
    fields = text[close_paren + 2:].split()
    if len(fields) < 13:
        raise AccountingError(f"stat line has {len(fields)} fields after the name: {text[:80]!r}")
    try:
        pid = int(text[:open_paren])
        parent = int(fields[1])
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
    except ValueError:
        raise AccountingError(f"unparsed stat line: {text[:80]!r}") from None
    return pid, text[open_paren + 1:close_paren], parent, cpu


def processes(proc=Path("/proc")):
    table = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            pid, name, parent, cpu = parse_stat((entry / "stat").read_text())
            folder = os.readlink(entry / "cwd")
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        table[pid] = (name, parent, cpu, folder)
    return table


def descendants(table, root):
    children = {}
    for pid, (_, parent, _, _) in table.items():
        children.setdefault(parent, []).append(pid)
    found, stack = set(), [root]
    while stack:
        for child in children.get(stack.pop(), []):
            if child not in found:
                found.add(child)
                stack.append(child)
    return found


# ----------------------------------------------------------------------------
# Accounting
# ----------------------------------------------------------------------------

def account(command, interval):
    """Per-process records and the command's own wall and CPU time."""
    started = time.monotonic()
    process = subprocess.Popen(command)
    seen = {}
    while True:
        table = processes()
        for pid in descendants(table, process.pid):
            name, _, cpu, folder = table[pid]
            seen[pid] = (name, folder, cpu)
        if process.poll() is not None:
            break
        time.sleep(interval)
    wall = time.monotonic() - started
    children = os.times()
    total = children.children_user + children.children_system
    return seen, wall, total, process.returncode


def rows_by_folder(seen, root):
    """CPU seconds and process count by (process name, folder under root)."""
    rows = {}
    for name, folder, cpu in seen.values():
        try:
            place = str(Path(folder).resolve().relative_to(Path(root).resolve()))
        except ValueError:
            place = folder
        key = (name, place)
        count, seconds = rows.get(key, (0, 0.0))
        rows[key] = (count + 1, seconds + cpu)
    return rows


def write_table(path, rows, wall, total):
    lines = ["process\tfolder\tcount\tcpu_s"]
    for (name, place), (count, seconds) in sorted(rows.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name}\t{place}\t{count}\t{seconds:.2f}")
    resolved = sum(seconds for _, seconds in rows.values())
    lines.append(f"unresolved\t-\t-\t{max(total - resolved, 0.0):.2f}")
    lines.append(f"total\t-\t-\t{total:.2f}")
    lines.append(f"wall\t-\t-\t{wall:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="CPU time of a command by run folder.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--interval", type=float, default=0.5)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    try:
        seen, wall, total, status = account(command, arguments.interval)
    except (OSError, AccountingError) as error:
        print(f"cpu_by_run.py: {error}", file=sys.stderr)
        return 1
    write_table(arguments.out, rows_by_folder(seen, os.getcwd()), wall, total)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
