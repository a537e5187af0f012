#!/usr/bin/env python3
# ============================================================================
# report.py : characterisation runs as doc/characterisation_record.md
# ============================================================================

import json
import sys
from pathlib import Path

RUN_KEYS = ("job", "command", "bench", "corner", "settings", "exit", "figures", "wall_s", "cpu_s", "source")
BOUND_KEYS = ("job", "kind", "passing", "failing", "parameter", "corner", "vdd", "low_range")
CHECK_KEYS = ("job", "kind", "passing", "corner", "vdd", "low_range", "thigh", "tlow")
BRANCHES = ("control", "row_decoder", "se_driver", "boost", "array", "sequencer")


class ReportError(Exception):
    pass


def parse(text, source):
    """Run and bound records, one JSON object a line, as characterise/run.py writes them."""
    runs, bounds, checks = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ReportError(f"{source}:{number}: unparsed line ({error.msg})") from None
        if not isinstance(record, dict):
            raise ReportError(f"{source}:{number}: not a record")
        kind = record.get("kind", "run")
        keys = {"run": RUN_KEYS, "bound": BOUND_KEYS, "check": CHECK_KEYS}.get(kind)
        if keys is None:
            raise ReportError(f"{source}:{number}: unknown kind {kind!r}")
        missing = [key for key in keys if key not in record]
        if missing:
            raise ReportError(f"{source}:{number}: {kind} record lacks {', '.join(missing)}")
        {"run": runs, "bound": bounds, "check": checks}[kind].append(record)
    if not runs:
        raise ReportError(f"{source}: no runs")
    return runs, bounds, checks


def held_by(run, bound):
    """Whether a period run belongs to the search of this bound."""
    high = float(run["settings"]["thigh"].rstrip("n"))
    low = float(run["settings"]["tcyc"].rstrip("n")) - high
    if bound["parameter"] == "thigh":
        return abs(low - bound["tlow"]) < 1e-6
    return abs(high - bound["thigh"]) < 1e-6


def ns(value):
    return "none" if value is None else f"{value:.3f} ns"


def range_name(low):
    return "low" if int(low) else "normal"


def row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def head(names):
    return [row(names), "|" + "|".join("---" for _ in names) + "|"]


def figure_text(figures):
    return ", ".join(f"{name}={value:.4g}" for name, value in figures.items())


def runs_table(runs):
    lines = head(["Command", "Exit", "Figures", "Wall", "CPU"])
    for run in runs:
        text = figure_text(run["figures"]) if run["figures"] else run.get("message", "")
        text = text.replace("|", "/").replace("\n", " ")
        lines.append(row([f"`{run['command']}`", run["exit"], text,
                          f"{run['wall_s']:.0f} s", f"{run['cpu_s']:.0f} s"]))
    return lines


def report(path):
    runs, bounds, checks = parse(path.read_text(), path)
    sources = sorted({run["source"] for run in runs})
    lines = [
        "# Characterisation runs",
        "",
        "Written by characterise/report.py from the records that characterise/run.py leaves in",
        "build/characterise/runs.jsonl. Edit neither this file nor the records by hand. Every run",
        "is `signoff sim characterise/timing.toml BENCH`, with the drawn blocks simulated from",
        f"their extracted layouts and the rest from the schematics, on the {' and '.join(sources)}.",
    ]

    # Searches
    searched = [bound for bound in bounds if bound["parameter"] == "tsu"]
    if searched:
        lines += ["", "## Setup", "",
                  "Each search bisects the setup time tsu of every input but RANGE. A pass is a run",
                  "with zero bit errors and at most 20 mV of lift on VDDA while a write wordline is",
                  "high, in an idle cycle or in the clock-high time of a write. In the low range every",
                  "read must also lift VDDA by at least 0.15 V while its wordline is high.", ""]
        lines += head(["Corner", "Supply", "Range", "Passes at", "Fails at", "Runs"])
        for bound in searched:
            count = sum(run["job"] == bound["job"] for run in runs)
            lines.append(row([bound["corner"], f"{bound['vdd']} V", range_name(bound["low_range"]),
                              ns(bound["passing"]), ns(bound["failing"]), count]))

    periods = [bound for bound in bounds if bound["parameter"] in ("thigh", "tlow")]
    if periods:
        lines += ["", "## Clock period", "",
                  "Each search bisects the clock-high time with 5 ns of clock low, then the clock-low",
                  "time at the shortest passing clock-high time plus a margin. A pass is a run with",
                  "zero bit errors, every read wordline down before the clock falls and at most 20 mV",
                  "of lift while a write wordline is high.", ""]
        lines += head(["Corner", "Supply", "Range", "Swept", "Held", "Passes at", "Fails at", "Runs"])
        for bound in periods:
            held = f"tlow {bound['tlow']:g} ns" if bound["parameter"] == "thigh" else f"thigh {bound['thigh']:g} ns"
            count = sum(run["job"] == bound["job"] and held_by(run, bound) for run in runs)
            lines.append(row([bound["corner"], f"{bound['vdd']} V", range_name(bound["low_range"]),
                              bound["parameter"], held, ns(bound["passing"]), ns(bound["failing"]), count]))
    if checks:
        lines += ["", "The other locked corners were run once at the stated clock of each range, the",
                  "passing clock-high and clock-low times of the slow corner plus the margin.", ""]
        lines += head(["Corner", "Supply", "Range", "Clock high", "Clock low", "Result"])
        for check in checks:
            lines.append(row([check["corner"], f"{check['vdd']} V", range_name(check["low_range"]),
                              ns(check["thigh"]), ns(check["tlow"]), "pass" if check["passing"] else "fail"]))

    # Energy
    # a point run twice keeps its last run
    energies = {(run["corner"], run["settings"]["vdd"], run["settings"]["low_range"]): run
                for run in runs if run["bench"] == "energy" and run["exit"] == 0}
    energies = sorted(energies.values(), key=lambda run: (int(run["settings"]["low_range"]) == 0,
                                                          run["settings"]["vdd"], run["corner"]))
    if energies:
        lines += ["", "## Read energy", "",
                  "Mean energy of a read cycle drawn from VDD, and its part in each block's VDD pin, in pJ.",
                  "The sequencer is its routed netlist on the kit's cells, run beside the macro.", ""]
        lines += head(["Corner", "Supply", "Range", "Errors", "Total"] + list(BRANCHES) + ["Unassigned"])
        for run in energies:
            figures = run["figures"]
            try:
                cells = [f"{figures[name]:.3f}" for name in ["read_energy_pj"] + [f"{b}_pj" for b in BRANCHES]]
                cells.append(f"{figures['unassigned_pj']:.1e}")
                cells.insert(0, int(figures["errors"]))
            except KeyError as error:
                raise ReportError(f"energy run lacks figure {error}") from None
            settings = run["settings"]
            lines.append(row([run["corner"], f"{settings['vdd']} V", range_name(settings["low_range"])] + cells))

    # Time
    lines += ["", "## Run time", "", "Wall and CPU time of each kind of run, on one ngspice thread.", ""]
    lines += head(["Bench", "Range", "Runs", "Wall, mean", "CPU, mean", "CPU, longest"])
    for bench, low in dict.fromkeys((run["bench"], int(run["settings"]["low_range"])) for run in runs):
        chosen = [run for run in runs if run["bench"] == bench and int(run["settings"]["low_range"]) == low]
        lines.append(row([bench, range_name(low), len(chosen),
                          f"{sum(run['wall_s'] for run in chosen) / len(chosen):.0f} s",
                          f"{sum(run['cpu_s'] for run in chosen) / len(chosen):.0f} s",
                          f"{max(run['cpu_s'] for run in chosen):.0f} s"]))

    # Every run
    lines += ["", "## Runs", "", "Every run in the order it ended.", ""]
    lines += runs_table(runs)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: report.py OUTPUT.md build/characterise/runs.jsonl", file=sys.stderr)
        return 2
    try:
        text = report(Path(argv[1]))
    except (OSError, ReportError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
