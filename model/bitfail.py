# ============================================================================
# bitfail.py : bit-fail probability from the block runs
# ============================================================================

import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bitline, blocks, decks, gaussian, netlist, spice

SUPPLY_STEP = 0.10
LOWEST_SUPPLY = 1.10
LOW_RANGE_TOP = 1.61
TARGET = -6.0
INTEGRATION_EXTRA = 0.6e-9
CURRENT_STEP = 1.05

FAILURES = (blocks.BlockError, bitline.BitlineError, decks.DeckError, gaussian.FitError, netlist.NetlistError,
            spice.SpiceError)


class ModelError(Exception):
    pass


class InvertedSense(Exception):
    """The sense-node split at the supply of the row has the wrong sign, so
    every read resolves the wrong way and the probability is 1 exactly."""

    def __init__(self, supply, sense_split):
        super().__init__(f"the sense-node split at {supply:.2f} V is {sense_split * 1e3:.1f} mV")
        self.supply = supply
        self.sense_split = sense_split


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def bitline_split(start, current, capacitance, interval, extra=INTEGRATION_EXTRA):
    """Split at SE and the predicted bitline waveform.

    C(V) dV/dt = -I(V) from the precharged level, over the wordline to SE
    interval and a little past it for the sense run. BLB stays at the
    precharged level.
    """
    time, level = bitline.discharge(start, current, capacitance, interval + extra)
    split = start - float(np.interp(interval, time, level))
    return split, time, level


def current_elasticity(start, current, capacitance, interval, step=CURRENT_STEP):
    """d ln(split) / d ln(I), by scaling the whole I(V) curve."""
    base = bitline_split(start, current, capacitance, interval, 0.0)[0]
    scaled = bitline_split(start, lambda v: step * current(v), capacitance, interval, 0.0)[0]
    if base <= 0 or scaled <= 0:
        raise ModelError("the predicted split is not positive")
    return math.log(scaled / base) / math.log(step)


def sense_failure(sense_split, offset_mean, offset_sigma, split_sigma):
    """ln P that the offset beats the sense-node split, worst polarity of the mean."""
    sigma = math.hypot(offset_sigma, split_sigma)
    return gaussian.log_tail((sense_split - abs(offset_mean)) / sigma)


def check_sense_sign(supply, sense_split):
    if not sense_split > 0:
        raise InvertedSense(supply, sense_split)


def margin_failure(mean, sigma):
    """ln P that the read noise margin is below zero."""
    return gaussian.log_tail(mean / sigma)


def vmin(supplies, log10_probability, target=TARGET):
    """Lowest supply of the sweep above which every point meets the target.

    Walks down from the highest supply and interpolates log10 P linearly
    between the last point that meets the target and the first that misses
    it. Returns the supply and how it was found.
    """
    order = np.argsort(supplies)[::-1]
    supplies = np.asarray(supplies, dtype=float)[order]
    values = np.asarray(log10_probability, dtype=float)[order]
    if not np.all(np.isfinite(values)):
        raise ModelError("a point of the supply sweep has no probability")
    if values[0] > target:
        return float(supplies[0]), "missed already at the highest supply swept"
    for index in range(1, len(supplies)):
        if values[index] > target:
            upper, lower = supplies[index - 1], supplies[index]
            fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
            return float(upper + fraction * (lower - upper)), "interpolated"
    return float(supplies[-1]), "met at every supply swept, so vmin lies lower"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def supply_points(setting):
    top = round(setting.vdd, 3)
    supplies = [top]
    while supplies[-1] - SUPPLY_STEP >= LOWEST_SUPPLY - 1e-9:
        supplies.append(round(supplies[-1] - SUPPLY_STEP, 3))
    points = []
    for index, supply in enumerate(supplies):
        low = setting.low_range if index == 0 else supply < LOW_RANGE_TOP
        points.append(blocks.Point(index, supply, low))
    return points


@dataclass
class Result:
    supply: float
    rail: float
    interval: float
    read_current: float
    capacitance: float
    start: float
    split: float
    split_sigma: float
    sense_split: float
    sense_bitline: float
    offset_mean: float
    offset_sigma: float
    current_sigma: float
    margin_mean: float
    margin_sigma: float
    eol_mean: float
    eol_sigma: float
    log_sense: float
    log_margin: float
    log_fail: float
    log_eol: float


def margin_function(root):
    sys.path.insert(0, str(Path(root) / "benches"))
    import butterfly

    def margin(input_level, left, right, rail):
        try:
            return butterfly.noise_margin(input_level, left, right, rail)
        except butterfly.ButterflyError as error:
            raise blocks.BlockError(f"butterfly: {error}") from None
    return margin


def evaluate(setting):
    bitcell = netlist.read_bitcell(setting.netlist)
    points = supply_points(setting)
    runs = blocks.Blocks(setting, bitcell, points)

    # the whole macro takes longest, so it runs beside the block decks
    macro = blocks.macro_split_start(setting)
    try:
        rails = blocks.boost_rails(runs)
        currents = blocks.cell_currents(runs, rails)
        loads = blocks.bitline_loads(runs, rails)
        timing = blocks.intervals(runs, rails)

        predictions, splits = {}, {}
        for point in points:
            capacitance, start = loads[point.supply]
            split, time, level = bitline_split(start, currents[point.supply], capacitance,
                                               timing[point.supply].interval)
            predictions[point.supply] = (time, level)
            splits[point.supply] = split

        sense = blocks.sense_nodes(runs, rails, loads, predictions, timing)
        check_sense_sign(points[0].supply, sense[points[0].supply][0])
        offsets = blocks.offsets(runs, loads, timing)
        margins = blocks.noise_margins(runs, rails, margin_function(setting.root))
        spreads = blocks.cell_spread(runs, rails)
    except BaseException:
        macro.stop()
        raise
    transistor = blocks.macro_split_result(macro, setting)
    runs.cpu["split"] = macro.cpu

    results = []
    for point in points:
        supply = point.supply
        capacitance, start = loads[supply]
        interval = timing[supply].interval
        split = splits[supply]
        sense_split, sense_bitline = sense[supply]

        offset_mean, offset_sigma = gaussian.fit(offsets[supply])
        margin_mean, margin_sigma = gaussian.fit(margins[supply][0])
        eol_mean, eol_sigma = gaussian.fit(margins[supply][1])
        current_mean, current_deviation = gaussian.fit(spreads[supply])
        current_sigma = current_deviation / current_mean
        elasticity = current_elasticity(start, currents[supply], capacitance, interval)
        split_sigma = abs(sense_split * elasticity) * current_sigma

        log_sense = sense_failure(sense_split, offset_mean, offset_sigma, split_sigma)
        log_margin = margin_failure(margin_mean, margin_sigma)
        log_eol_margin = margin_failure(eol_mean, eol_sigma)
        results.append(Result(
            supply=supply, rail=rails[supply], interval=interval,
            read_current=float(currents[supply](supply)),
            capacitance=bitline.mean_capacitance(capacitance, start, start - split),
            start=start, split=split, split_sigma=split_sigma,
            sense_split=sense_split, sense_bitline=sense_bitline,
            offset_mean=offset_mean, offset_sigma=offset_sigma, current_sigma=current_sigma,
            margin_mean=margin_mean, margin_sigma=margin_sigma,
            eol_mean=eol_mean, eol_sigma=eol_sigma,
            log_sense=log_sense, log_margin=log_margin,
            log_fail=gaussian.log_either(log_sense, log_margin),
            log_eol=gaussian.log_either(log_sense, log_eol_margin)))
    return points, results, transistor, runs.cpu


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def log10(value):
    return value / gaussian.LN10


def write_curve(path, results):
    lines = ["supply_v,log10_p,p_sense,p_rnm,p_eol"]
    for result in results:
        lines.append(",".join([f"{result.supply:.3f}", f"{log10(result.log_fail):.4f}",
                               gaussian.scientific(log10(result.log_sense)),
                               gaussian.scientific(log10(result.log_margin)),
                               gaussian.scientific(log10(result.log_eol))]))
    Path(path).write_text("\n".join(lines) + "\n")


def report(setting, points, results, transistor, cpu, elapsed):
    first = results[0]
    model_split = first.split
    if np.any(transistor <= 0):
        raise ModelError(f"a column of the transistor split run splits the wrong way "
                         f"({transistor.min() * 1e3:.1f} mV)")
    transistor_mean = float(np.mean(transistor))
    error_pct = 100.0 * abs(model_split - transistor_mean) / transistor_mean
    found, how = vmin([r.supply for r in results], [log10(r.log_fail) for r in results])

    range_text = "low range with boost" if points[0].low_range else "normal range, no boost"
    lines = [
        f"# corner {setting.corner}, {setting.temp:g} C, {first.supply:.2f} V, {range_text}",
        "# Block runs: boost rail, cell I(V), bitline C(V), wordline to SE interval,",
        "# sense nodes under the predicted bitline, and 50 mismatch draws each of the",
        "# sense-amplifier offset, the butterfly half-cells and the cell read current.",
        "# The split is C dV/dt = -I(V) integrated over the interval. The spread of the",
        "# cell read current widens the sense-node split as a Gaussian, scaled by the",
        "# sensitivity of the split to the current.",
        f"# Supply sweep {results[0].supply:.2f} V down to {results[-1].supply:.2f} V in "
        f"{SUPPLY_STEP * 1e3:.0f} mV steps, range pin low below {LOW_RANGE_TOP:.2f} V,",
        "# same mismatch draws at every point. vmin is where log10 P crosses -6 between",
        f"# two points, by linear interpolation: {how}.",
        "#",
        "# supply_v  rail_v  interval_ns  split_mv  sense_mv  offset_mv     rnm_mv        log10_p  log10_p_eol",
    ]
    for r in results:
        lines.append(f"# {r.supply:8.3f} {r.rail:7.4f} {r.interval * 1e9:11.4f} {r.split * 1e3:9.1f} "
                     f"{r.sense_split * 1e3:9.1f} {r.offset_mean * 1e3:5.1f}+-{r.offset_sigma * 1e3:4.1f} "
                     f"{r.margin_mean * 1e3:6.1f}+-{r.margin_sigma * 1e3:4.1f} "
                     f"{log10(r.log_fail):11.2f} {log10(r.log_eol):11.2f}")
    lines += [
        "# CPU seconds of the ngspice runs: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()),
        f"# wall time {elapsed:.0f} s",
        "",
        "# figures below come from the bit-fail model; each probability is the tail of",
        f"# Gaussians fitted to {blocks.SAMPLES} samples, extrapolated to fail_sigma sigma",
        f"fail_probability = {gaussian.scientific(log10(first.log_fail))}",
        f"log10_fail_probability = {log10(first.log_fail):.3f}",
        f"fail_sigma = {gaussian.sigma_distance(first.log_fail):.2f}",
        f"fail_probability_eol = {gaussian.scientific(log10(first.log_eol))}",
        f"fail_sigma_eol = {gaussian.sigma_distance(first.log_eol):.2f}",
        f"log10_fail_probability_eol = {log10(first.log_eol):.3f}",
        f"sense_fail_probability = {gaussian.scientific(log10(first.log_sense))}",
        f"rnm_fail_probability = {gaussian.scientific(log10(first.log_margin))}",
        f"vmin_v = {found:.4f}",
        f"split_model_mv = {model_split * 1e3:.2f}",
        f"split_error_pct = {error_pct:.2f}",
        f"sense_split_mv = {first.sense_split * 1e3:.2f}",
        f"sense_split_sigma_mv = {first.split_sigma * 1e3:.3f}",
        f"offset_mean_mv = {first.offset_mean * 1e3:.3f}",
        f"offset_sigma_mv = {first.offset_sigma * 1e3:.3f}",
        f"rnm_mean_mv = {first.margin_mean * 1e3:.2f}",
        f"rnm_sigma_mv = {first.margin_sigma * 1e3:.3f}",
        f"rnm_eol_mean_mv = {first.eol_mean * 1e3:.2f}",
        f"rnm_eol_sigma_mv = {first.eol_sigma * 1e3:.3f}",
        f"read_current_ua = {first.read_current * 1e6:.2f}",
        f"read_current_sigma_pct = {first.current_sigma * 100:.3f}",
        f"bitline_ff = {first.capacitance * 1e15:.3f}",
        f"bitline_start_v = {first.start:.4f}",
        f"interval_ns = {first.interval * 1e9:.4f}",
        f"rail_v = {first.rail:.4f}",
        "",
        "# figures below come from the transistor run of the whole macro, mismatch off",
        f"split_transistor_mv = {transistor_mean * 1e3:.2f}",
        f"split_transistor_min_mv = {float(np.min(transistor)) * 1e3:.2f}",
    ]
    return lines


def inverted_report(setting, inverted):
    """Figures of a corner whose sense amplifiers resolve every read the wrong
    way. The mismatch runs and the whole-macro split are not made."""
    return [
        f"# corner {setting.corner}, {setting.temp:g} C, {inverted.supply:.2f} V",
        f"# {inverted}: every read resolves the wrong way, so the bit-fail",
        "# probability is 1 and the offset, noise-margin and split runs were stopped.",
        "",
        "# figures below come from the bit-fail model",
        f"fail_probability = {gaussian.scientific(0.0)}",
        "log10_fail_probability = 0.000",
        f"fail_probability_eol = {gaussian.scientific(0.0)}",
        f"sense_split_mv = {inverted.sense_split * 1e3:.2f}",
    ]


def main():
    began = clock.time()
    try:
        setting = spice.Setting()
        points, results, transistor, cpu = evaluate(setting)
        write_curve(setting.folder / "model_curve.csv", results)
        lines = report(setting, points, results, transistor, cpu, clock.time() - began)
    except InvertedSense as inverted:
        lines = inverted_report(setting, inverted)
    except (ModelError, *FAILURES) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
