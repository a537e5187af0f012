#!/usr/bin/env python3
# ============================================================================
# cycles.py : figures of the cycles bench
# ============================================================================

import os
import sys

import numpy as np

import cycles_stimulus
import measure
import rawfile

MeasureError = measure.MeasureError


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def bitline_max(waves):
    """Highest level of any bitline from the first clock edge on."""
    names = measure.bit_names("bl") + measure.bit_names("blb")
    start = waves.edges[0]
    return max(float(np.max(measure.window(waves.time, start, waves.time[-1], waves[name])[1]))
               for name in names)


def precharge_gap(waves, index, address):
    """Time from PCHG_N rising through half supply to the selected wordline
    rising through it, in one access cycle. Negative when the wordline leads."""
    start, stop = waves.span(index)
    rises = measure.crossings(waves.time, waves[f"wl{address}"], waves.level, True, start, stop)
    if rises.size == 0:
        raise MeasureError(f"wordline {address} never rose in cycle {index}")
    wordline = rises[0]

    releases = measure.crossings(waves.time, waves["pchg_n"], waves.level, True, start, stop)
    if releases.size == 0:
        raise MeasureError(f"PCHG_N never rose in cycle {index}")
    before = releases[releases <= wordline]
    release = before[-1] if before.size else releases[0]
    return float(wordline - release)


def cycles(vectors, schedule=cycles_stimulus.SCHEDULE):
    names = ["pchg_n"] + measure.bit_names("q") + measure.row_names()
    names += measure.bit_names("bl") + measure.bit_names("blb")
    waves = measure.Waveforms(vectors, schedule, names)
    errors, _ = measure.read_results(waves)

    gaps = [precharge_gap(waves, index, cycle.address)
            for index, cycle in enumerate(schedule) if cycle.kind in ("read", "write")]
    if not gaps:
        raise MeasureError("the schedule has no access")

    return {
        "errors": errors,
        "bitline_max_v": bitline_max(waves),
        "pchg_to_wl_ps": min(gaps) * 1e12,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        print("usage: cycles.py [RAWFILE]", file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "cycles.raw")
    else:
        print("cycles.py: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = cycles(rawfile.read(path))
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"cycles.py: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(measure.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
