#!/usr/bin/env python3
# ============================================================================
# characterise_plots.py : setup, period and energy curves
# ============================================================================
"""Draws the datasheet's timing and energy curves from the records of
characterise/run.py.

usage: characterise_plots.py build/characterise/runs.jsonl
"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUT = Path(__file__).parent
BRANCHES = ("control", "row_decoder", "se_driver", "boost", "array")


def nanoseconds(text):
    if not text.endswith("n"):
        raise ValueError(f"time {text!r} is not in ns")
    return float(text[:-1])


def point_label(run):
    settings = run["settings"]
    span = "low range" if int(settings["low_range"]) else "normal range"
    return f"{run['corner']}, {settings['vdd']} V, {span}"


def setup_search(runs, name):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label in dict.fromkeys(point_label(run) for run in runs):
        chosen = sorted((nanoseconds(run["settings"]["tsu"]), run["figures"].get("errors", -1))
                        for run in runs if point_label(run) == label)
        axis.plot([value for value, _ in chosen], [errors for _, errors in chosen], "o-", label=label)
    axis.set_xlabel("input change before the rising clock edge, tsu (ns)")
    axis.set_ylabel("bit errors")
    axis.set_title("Setup search")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def period_search(runs, name):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label in dict.fromkeys(point_label(run) for run in runs):
        chosen = sorted((nanoseconds(run["settings"]["thigh"]), run["figures"])
                        for run in runs if point_label(run) == label and "wordline_margin_ns" in run["figures"])
        passed = [(high, figures["wordline_margin_ns"]) for high, figures in chosen if figures["errors"] == 0]
        failed = [(high, figures["wordline_margin_ns"]) for high, figures in chosen if figures["errors"] != 0]
        line, = axis.plot([high for high, _ in passed], [margin for _, margin in passed], "o-", label=label)
        if failed:
            axis.plot([high for high, _ in failed], [margin for _, margin in failed], "x",
                      color=line.get_color(), label=f"{label}, bit errors")
    axis.axhline(0.0, color="black", linewidth=0.8)
    axis.set_xlabel("clock-high time (ns), 5 ns of clock low")
    axis.set_ylabel("clock fall after wordline fall (ns)")
    axis.set_title("Clock-high search, read wordline margin")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def energy_split(runs, name):
    figure, axis = plt.subplots(figsize=(7.2, 3.0), dpi=100)
    labels = [point_label(run) for run in runs]
    base = [0.0] * len(runs)
    for branch in BRANCHES:
        values = [run["figures"][f"{branch}_pj"] for run in runs]
        axis.barh(labels, values, left=base, label=branch)
        base = [left + value for left, value in zip(base, values)]
    axis.set_xlabel("energy per read cycle (pJ)")
    axis.set_title("Read energy by block")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    runs = [json.loads(line) for line in Path(argv[0]).read_text().splitlines()]
    runs = [run for run in runs if "kind" not in run and run["exit"] == 0]

    setups = [run for run in runs if run["bench"] == "setup"]
    highs = [run for run in runs if run["bench"] == "period" and run["job"].startswith("period_ss")
             and abs(nanoseconds(run["settings"]["tcyc"]) - nanoseconds(run["settings"]["thigh"]) - 5.0) < 1e-6]
    energies = {run["settings"]["vdd"]: run for run in runs if run["bench"] == "energy" and run["corner"] == "tt"}
    energies = [energies[vdd] for vdd in sorted(energies)]
    if not setups or not highs or not energies:
        print("characterise_plots.py: the records lack setup, period or energy runs", file=sys.stderr)
        return 1
    setup_search(setups, "setup_search.png")
    period_search(highs, "period_search.png")
    energy_split(energies, "read_energy_split.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
