#!/usr/bin/env python3
# ============================================================================
# butterfly.py : read noise margin from the half-cell sweeps
# ============================================================================

import os
import sys

import numpy as np

import rawfile

ROOT2 = np.sqrt(2.0)
MIN_POINTS = 50
SPAN = 0.98
OVERSHOOT = 0.1


class ButterflyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Largest square
# ----------------------------------------------------------------------------

def rotate(x, y):
    return (x - y) / ROOT2, (x + y) / ROOT2


def check_sweep(input_level, left, right, rail):
    if not np.isfinite(rail) or rail <= 0:
        raise ButterflyError(f"rail level is {rail:g} V")
    for name, values in (("input", input_level), ("left", left), ("right", right)):
        if not np.all(np.isfinite(values)):
            raise ButterflyError(f"{name} holds a value that is not a number")
    if input_level.size < MIN_POINTS:
        raise ButterflyError(f"sweep has {input_level.size} points, at least {MIN_POINTS} are needed")
    if np.any(np.diff(input_level) <= 0):
        raise ButterflyError("input of the sweep does not rise at every point")
    if input_level[0] > (1 - SPAN) * rail or input_level[-1] < SPAN * rail:
        raise ButterflyError(f"sweep covers {input_level[0]:.3f} to {input_level[-1]:.3f} V "
                             f"of a {rail:.3f} V rail")
    for name, output in (("left", left), ("right", right)):
        if output.size != input_level.size:
            raise ButterflyError(f"{name} has {output.size} points, the input {input_level.size}")
        if np.min(output) < -OVERSHOOT or np.max(output) > rail + OVERSHOOT:
            raise ButterflyError(f"{name} leaves the rails: {np.min(output):.3f} to {np.max(output):.3f} V")


def lobes(input_level, left, right, rail):
    """Side of the largest square in each lobe of the butterfly, in volts.

    The plane has qb across and q up. The left half gives q against qb and the
    right half qb against q, both from one input sweep. The first value is the
    lobe of the state q high, the second that of q low. A lobe that has closed
    gives a negative side, the closest approach of the two curves.
    """
    input_level = np.asarray(input_level, dtype=float)
    left = np.asarray(left, dtype=float)
    right = np.asarray(right, dtype=float)
    check_sweep(input_level, left, right, rail)

    # Rotated curves, both with u rising
    u_left, v_left = rotate(input_level, left)
    u_right, v_right = rotate(right, input_level)
    u_right, v_right = u_right[::-1], v_right[::-1]
    for name, u in (("left", u_left), ("right", u_right)):
        if np.any(np.diff(u) <= 0):
            raise ButterflyError(f"{name} half does not fall monotonically")

    low = max(u_left[0], u_right[0])
    high = min(u_left[-1], u_right[-1])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")
    grid = np.union1d(u_left, u_right)
    grid = np.union1d(grid[(grid > low) & (grid < high)], [low, high])
    gap = np.interp(grid, u_left, v_left) - np.interp(grid, u_right, v_right)

    # Split at the metastable point, or at the diagonal once a lobe has closed
    split = 0.0
    crossings = metastable_candidates(grid, gap)
    if len(crossings) == 3:
        split = crossings[1]
    upper = gap[grid < split]
    lower = -gap[grid > split]
    if upper.size == 0 or lower.size == 0:
        raise ButterflyError("the sweep misses one side of the diagonal")
    return float(np.max(upper)) / ROOT2, float(np.max(lower)) / ROOT2


def metastable_candidates(grid, gap):
    """Places where the curves cross, by linear interpolation."""
    sign = np.sign(gap)
    places = []
    for index in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        first, second = gap[index], gap[index + 1]
        places.append(grid[index] + first * (grid[index + 1] - grid[index]) / (first - second))
    places += list(grid[sign == 0])
    return sorted(places)


def noise_margin(input_level, left, right, rail):
    return min(lobes(input_level, left, right, rail))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(path):
    vectors = rawfile.read(path, ["input", "left", "right", "vdda"])
    rail = float(np.mean(vectors["vdda"]))
    margin = noise_margin(vectors["input"], vectors["left"], vectors["right"], rail)
    return {"rnm_mv": margin * 1e3}


def main(argv):
    if len(argv) > 1:
        print("usage: butterfly.py [RAWFILE]", file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "butterfly.raw")
    else:
        print("butterfly.py: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        values = figures(path)
    except (rawfile.RawFileError, ButterflyError) as error:
        print(f"butterfly.py: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
