# ============================================================================
# bitline.py : bitline discharge by the cell read current
# ============================================================================

import numpy as np

STEPS = 4000
LEVEL_STEP = 0.02


class BitlineError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

class Table:
    """Piecewise-linear function of the bitline level, held flat past its ends."""

    def __init__(self, level, value, name):
        level = np.asarray(level, dtype=float)
        value = np.asarray(value, dtype=float)
        if level.ndim != 1 or level.size < 2 or level.shape != value.shape:
            raise BitlineError(f"{name}: needs at least two points of level and value")
        if not (np.all(np.isfinite(level)) and np.all(np.isfinite(value))):
            raise BitlineError(f"{name}: holds a value that is not a number")
        order = np.argsort(level)
        level, value = level[order], value[order]
        if np.any(np.diff(level) <= 0):
            raise BitlineError(f"{name}: a level appears twice")
        self.level, self.value, self.name = level, value, name

    def __call__(self, level):
        return np.interp(level, self.level, self.value)


def capacitance_from_discharge(time, level, current, start, stop):
    """C(V) = I / (-dV/dt) of a node discharged by a constant current.

    The time at each level of a 20 mV grid is interpolated from the falling
    waveform, which averages out the simulator's step pattern.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if current <= 0:
        raise BitlineError(f"discharge current is {current:g} A")
    if time.size < 10 or time.shape != level.shape:
        raise BitlineError("discharge waveform is missing or short")
    falling = level[(level <= start) & (level >= stop)]
    if falling.size < 5 or level.min() > stop or level.max() < start:
        raise BitlineError(f"bitline does not fall from {start:.3f} V to {stop:.3f} V")

    # first passage through every grid level
    grid = np.arange(start, stop - LEVEL_STEP / 2, -LEVEL_STEP)
    passage = []
    for target in grid:
        index = np.nonzero(level <= target)[0]
        if index.size == 0 or index[0] == 0:
            raise BitlineError(f"bitline never passes {target:.3f} V")
        i = index[0]
        fraction = (level[i - 1] - target) / (level[i - 1] - level[i])
        passage.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    passage = np.array(passage)
    middle = 0.5 * (grid[1:] + grid[:-1])
    capacitance = current * np.diff(passage) / LEVEL_STEP
    if np.any(capacitance <= 0):
        raise BitlineError("bitline rises while it is discharged")
    return Table(middle, capacitance, "bitline capacitance")


# ----------------------------------------------------------------------------
# Discharge
# ----------------------------------------------------------------------------

def discharge(start, current, capacitance, interval, steps=STEPS):
    """Solve C(V) dV/dt = -I(V) from V(0) = start over the interval.

    Classical fourth-order Runge-Kutta on a fixed step. Returns the time and
    level arrays.
    """
    if not interval > 0:
        raise BitlineError(f"interval is {interval:g} s")

    def slope(level):
        c = capacitance(level)
        if c <= 0:
            raise BitlineError(f"capacitance is {c:g} F at {level:.3f} V")
        return -current(level) / c

    step = interval / steps
    time = np.linspace(0.0, interval, steps + 1)
    level = np.empty(steps + 1)
    level[0] = start
    for n in range(steps):
        v = level[n]
        k1 = slope(v)
        k2 = slope(v + 0.5 * step * k1)
        k3 = slope(v + 0.5 * step * k2)
        k4 = slope(v + step * k3)
        level[n + 1] = v + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6.0
    if not np.all(np.isfinite(level)):
        raise BitlineError("discharge gave a value that is not a number")
    return time, level


def mean_capacitance(capacitance, high, low):
    """Charge-weighted capacitance over a swing, Q / dV."""
    if high <= low:
        return float(capacitance(high))
    levels = np.linspace(low, high, 201)
    values = capacitance(levels)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(levels)))
    return charge / (high - low)
