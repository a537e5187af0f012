#!/usr/bin/env python3
# ============================================================================
# make_plots.py : datasheet curves from bench waveforms
# ============================================================================
"""Draws the datasheet's curves from the raw files of sign-off runs.

usage: make_plots.py NORMAL_MARCH_RAW LOW_MARCH_RAW SPLIT_RAW
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import rawfile  # noqa: E402

OUT = Path(__file__).parent

# Time after the edge shown for each read plot
READ_WINDOW = {"read_normal.png": 3e-9, "read_low.png": 6e-9}


def rising_edges(time, clock, level):
    above = clock > level
    return time[1:][above[1:] & ~above[:-1]]


def read_cycle(path, title, name, cycle_index):
    names = ["time", "clk", "vsup", "vdda", "wl0", "wl1", "bl0", "blb0", "rbl", "se", "q0"]
    waves = rawfile.read(path, names)
    time = waves["time"]
    level = waves["vsup"].mean() / 2
    edges = rising_edges(time, waves["clk"], level)
    start, stop = edges[cycle_index] - 0.5e-9, edges[cycle_index] + READ_WINDOW[name]
    keep = (time >= start) & (time <= stop)
    t_ns = (time[keep] - edges[cycle_index]) * 1e9

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    traces = (("clk", "CLK"), ("wl", "WL1"), ("bl0", "BL0"), ("blb0", "BLB0"), ("rbl", "RBL"),
              ("se", "SE"), ("q0", "Q0"))
    for key, label in traces:
        values = np.maximum(waves["wl0"], waves["wl1"]) if key == "wl" else waves[key]
        axis.plot(t_ns, values[keep], label=label)
    if name == "read_low.png":
        axis.plot(t_ns, waves["vdda"][keep], label="VDDA", linestyle="--")
    axis.set_xlabel("time from the rising clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def split_curve(path, name):
    waves = rawfile.read(path, ["time", "clk", "vsup", "se", "bl0", "blb0", "bl1", "blb1"])
    time = waves["time"]
    level = waves["vsup"].mean() / 2
    se_rise = rising_edges(time, waves["se"], level)[0]
    keep = (time > se_rise - 3e-9) & (time < se_rise + 1e-9)
    t_ns = (time[keep] - se_rise) * 1e9

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for signal in ("bl0", "blb0", "bl1", "blb1", "se"):
        axis.plot(t_ns, waves[signal][keep], label=signal.upper())
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("time from SE at 50% (ns)")
    axis.set_ylabel("V")
    axis.set_title("Bitlines at sense enable, ss, 1.40 V, -40 C, low range, worst sample")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    # cycle 21 reads word 1 (0xE1E1) after word 0 (0xF0F0), so Q0 rises
    read_cycle(argv[1], "Read of word 1, tt, 1.80 V, normal range", "read_normal.png", 21)
    read_cycle(argv[2], "Boosted read of word 1, tt, 1.40 V, low range", "read_low.png", 21)
    split_curve(argv[3], "split_ss.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
