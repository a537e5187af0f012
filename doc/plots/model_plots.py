#!/usr/bin/env python3
# ============================================================================
# model_plots.py : bit-fail curve from the model runs
# ============================================================================
"""Draws log10 of the predicted bit-fail probability against supply, one
line a corner, from the model_curve.csv files of a sign-off run.

usage: model_plots.py RUN_FOLDER [PNG]
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUT = Path(__file__).parent / "bitfail_curve.png"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class CurveError(Exception):
    pass


def read_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurveError(f"{path} holds no point")
    try:
        supply = [float(row["supply_v"]) for row in rows]
        fresh = [float(row["log10_p"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from None
    return supply, fresh


def curves(folder):
    found = {}
    for corner in CORNERS:
        paths = sorted(Path(folder).glob(f"{corner}_low_range_1_vdd_1.4/model_curve.csv"))
        if len(paths) != 1:
            raise CurveError(f"{folder} has {len(paths)} model curves of corner {corner}")
        found[corner] = read_curve(paths[0])
    return found


def draw(found, png):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (supply, fresh) in found.items():
        axis.plot(supply, fresh, marker="o", label=corner)
    axis.axhline(-6, color="black", linewidth=0.8, linestyle="--", label="1e-6")
    axis.set_xlabel("VDD (V), low range with boost")
    axis.set_ylabel("log10 bit-fail probability")
    axis.set_title("Bit-fail model, fresh devices")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = curves(argv[0])
    except (CurveError, OSError) as error:
        print(f"model_plots.py: {error}", file=sys.stderr)
        return 1
    draw(found, Path(argv[1]) if len(argv) > 1 else OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
