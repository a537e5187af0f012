#!/usr/bin/env python3
# ============================================================================
# measure.py : bench figures from ngspice waveforms
# ============================================================================

import os
import sys

import numpy as np

import pattern
import rawfile

SAMPLE_BEFORE_EDGE = 50e-12
REST_SETTLE = 10e-9


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def mean(time, values):
    duration = time[-1] - time[0]
    if duration <= 0:
        return float(np.mean(values))
    return integral(time, values) / duration


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def crossings(time, values, level, rising, start=-np.inf, stop=np.inf):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    times = time[index] + (level - first) * (time[index + 1] - time[index]) / (second - first)
    return times[(times >= start) & (times <= stop)]


def window(time, start, stop, *signals):
    """Samples inside [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return (points,) + tuple(np.interp(points, time, signal) for signal in signals)


def extreme_while_high(time, gate, values, level, start, stop, pick):
    """Worst of values while gate is above level in [start, stop], or None."""
    points, gate, values = window(time, start, stop, gate, values)
    high = values[gate > level]
    if high.size == 0:
        return None
    edges = np.concatenate([crossings(points, gate, level, rising) for rising in (True, False)])
    candidates = np.concatenate((high, np.interp(edges, points, values)))
    return float(pick(candidates))


# ----------------------------------------------------------------------------
# Bench context
# ----------------------------------------------------------------------------

class Waveforms:
    def __init__(self, vectors, cycles, names):
        self.vectors = rawfile.select(vectors, ["time", "clk"] + names)
        self.time = self.vectors["time"]
        if self.time.size < 2:
            raise MeasureError("waveform has fewer than two points")

        key = rawfile.find(vectors, "vsup") or rawfile.find(vectors, "vdd")
        if key is None:
            raise MeasureError("no vector 'vsup' or 'vdd' to take the supply from")
        self.supply = mean(self.time, vectors[key])
        if self.supply <= 0:
            raise MeasureError(f"supply level is {self.supply:g} V")
        self.level = 0.5 * self.supply

        self.cycles = cycles
        self.edges = crossings(self.time, self["clk"], self.level, rising=True)
        if len(self.edges) != len(cycles):
            raise MeasureError(f"{len(self.edges)} rising clock edges found, "
                               f"the schedule has {len(cycles)}")

    def __getitem__(self, name):
        return self.vectors[name]

    def span(self, index):
        if index + 1 >= len(self.edges):
            raise MeasureError(f"cycle {index} has no following clock edge")
        return self.edges[index], self.edges[index + 1]

    def of_kind(self, kind):
        return [(index, cycle) for index, cycle in enumerate(self.cycles) if cycle.kind == kind]


def bit_names(prefix):
    return [f"{prefix}{bit}" for bit in range(pattern.BITS)]


def row_names():
    return [f"wl{row}" for row in range(pattern.WORDS)]


def used_rows(cycles):
    return sorted({cycle.address for cycle in cycles if cycle.kind in ("read", "write")})


def first_access(cycles):
    """Index of the first read or write of a schedule."""
    for index, cycle in enumerate(cycles):
        if cycle.kind in ("read", "write"):
            return index
    raise MeasureError("the schedule has no access")


def cycle_end(waves, index):
    """Next rising edge, or the end of the run after the last cycle."""
    if index + 1 < len(waves.edges):
        return waves.edges[index + 1]
    return waves.time[-1]


def clock_fall(waves, index):
    start, stop = waves.edges[index], cycle_end(waves, index)
    fall = crossings(waves.time, waves["clk"], waves.level, False, start, stop)
    if fall.size == 0:
        raise MeasureError(f"the clock never falls in cycle {index}")
    return float(fall[0])


# ----------------------------------------------------------------------------
# Read checks
# ----------------------------------------------------------------------------

def read_results(waves):
    """Bit errors over every read, and the access time of each read that has one."""
    errors = 0
    accesses = []
    previous = None
    for index, cycle in waves.of_kind("read"):
        start, stop = waves.span(index)
        latest = None
        missing = False
        for bit in range(pattern.BITS):
            q = waves[f"q{bit}"]
            expected = cycle.expect >> bit & 1
            level = value_at(waves.time, q, stop - SAMPLE_BEFORE_EDGE) > waves.level
            wrong = level != bool(expected)

            if previous is not None and (previous >> bit & 1) != expected:
                found = crossings(waves.time, q, waves.level, bool(expected), start, stop)
                if found.size:
                    delay = found[0] - start
                    latest = delay if latest is None else max(latest, delay)
                else:
                    missing = True
                    wrong = True
            errors += wrong

        if latest is not None and not missing:
            accesses.append(latest)
        previous = cycle.expect
    return int(errors), accesses


def lift_while_selected(waves, kind, pick):
    lift = waves["vdda"] - waves["vdd"]
    worst = []
    for index, cycle in waves.of_kind(kind):
        start, stop = waves.span(index)
        value = extreme_while_high(waves.time, waves[f"wl{cycle.address}"], lift,
                                   waves.level, start, stop, pick)
        if value is not None:
            worst.append(value)
    if not worst:
        raise MeasureError(f"no {kind} wordline rose above {waves.level:.3f} V")
    return float(pick(worst))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def sense_enable(waves, index):
    """First rise of SE through half supply in the read of cycle index."""
    start, stop = waves.span(index)
    fire = crossings(waves.time, waves["se"], waves.level, True, start, stop)
    if fire.size == 0:
        raise MeasureError(f"se never rises in the read of cycle {index}")
    return float(fire[0])


def bitline_split_at_se(waves):
    """Largest split of column 0 at SE over the reads, of either sign."""
    split = waves["bl0"] - waves["blb0"]
    return max(abs(value_at(waves.time, split, sense_enable(waves, index)))
               for index, _ in waves.of_kind("read"))


def read_energy_pj(waves, name):
    """Charge of the current trace name over each read cycle, times the
    supply, averaged over the reads, in pJ."""
    energies = []
    for index, _ in waves.of_kind("read"):
        points, current = window(waves.time, *waves.span(index), waves[name])
        energies.append(waves.supply * integral(points, current))
    return float(np.mean(energies)) * 1e12


def march(vectors, cycles=pattern.SCHEDULES["march"]):
    names = ["vdd", "vdda", "ivdd", "se", "bl0", "blb0"] + bit_names("q") + row_names()
    waves = Waveforms(vectors, cycles, names)
    errors, accesses = read_results(waves)
    if not accesses:
        raise MeasureError(f"no read gave an access time ({errors} bit errors)")

    rail = window(waves.time, waves.edges[0], waves.time[-1], waves["vdda"])[1]
    split = bitline_split_at_se(waves)

    return {
        "errors": errors,
        "access_ns": float(max(accesses)) * 1e9,
        "rail_max_v": float(np.max(rail)),
        "lift_min_v": lift_while_selected(waves, "read", np.min),
        "write_lift_max_v": lift_while_selected(waves, "write", np.max),
        "read_energy_pj": read_energy_pj(waves, "ivdd"),
        "split_at_se_mv": split * 1e3,
        "split_at_se_fraction": split / waves.supply,
    }


def split(vectors, cycles=pattern.SCHEDULES["split"]):
    """Bitline and sense-node splits at SE, signed by the bit that the read must return.

    A column that reads the wrong value splits the wrong way, so its figure is
    negative, and its Q bit counts as an error."""
    names = ["se"] + bit_names("bl") + bit_names("blb") + bit_names("sap") + bit_names("san")
    names += bit_names("q")
    waves = Waveforms(vectors, cycles, names)
    errors, _ = read_results(waves)
    bitline, sense = [], []
    for index, cycle in waves.of_kind("read"):
        fire = sense_enable(waves, index)
        for bit in range(pattern.BITS):
            sign = 1.0 if cycle.expect >> bit & 1 else -1.0
            bitline.append(sign * value_at(waves.time, waves[f"bl{bit}"] - waves[f"blb{bit}"], fire))
            sense.append(sign * value_at(waves.time, waves[f"sap{bit}"] - waves[f"san{bit}"], fire))
    if not bitline:
        raise MeasureError("the schedule has no read")
    return {"split_mv": min(bitline) * 1e3, "sense_split_mv": min(sense) * 1e3, "errors": errors}


def hold(vectors, cycles=pattern.SCHEDULES["hold"]):
    names = ["vdd", "vdda"] + bit_names("q") + row_names()
    waves = Waveforms(vectors, cycles, names)
    errors, _ = read_results(waves)
    long_reads = [(index, cycle) for index, cycle in waves.of_kind("read") if cycle.long]
    long_writes = [(index, cycle) for index, cycle in waves.of_kind("write") if cycle.long]
    if not long_reads or not long_writes:
        raise MeasureError("the schedule lacks a long read or a long write")

    # Q through a long write
    disturbed = 0
    for index, cycle in long_writes:
        reads = [earlier for earlier in cycles[:index] if earlier.kind == "read"]
        if not reads:
            raise MeasureError(f"no read before the long write of cycle {index}")
        start, stop = waves.span(index)
        for bit in range(pattern.BITS):
            q = waves[f"q{bit}"]
            expected = reads[-1].expect >> bit & 1
            level = value_at(waves.time, q, stop - SAMPLE_BEFORE_EDGE) > waves.level
            moved = any(crossings(waves.time, q, waves.level, rising, start, stop).size
                        for rising in (True, False))
            disturbed += moved or level != bool(expected)

    # Rail at rest after a long read
    rests = []
    for index, cycle in long_reads:
        start, stop = waves.span(index)
        clock_fall = crossings(waves.time, waves["clk"], waves.level, False, start, stop)
        wordline = waves[f"wl{cycle.address}"]
        rise = crossings(waves.time, wordline, waves.level, True, start, stop)
        if clock_fall.size == 0 or rise.size == 0:
            raise MeasureError(f"no clock fall or wordline rise in the long read of cycle {index}")
        fall = crossings(waves.time, wordline, waves.level, False, rise[0], stop)
        if fall.size == 0:
            raise MeasureError(f"wl{cycle.address} never falls in the long read of cycle {index}")
        if fall[0] + REST_SETTLE >= clock_fall[0]:
            raise MeasureError(f"clock falls less than 10 ns after the wordline in cycle {index}")
        lift = waves["vdda"] - waves["vdd"]
        rests.append(np.max(window(waves.time, fall[0] + REST_SETTLE, clock_fall[0], lift)[1]))

    return {"errors": errors, "q_hold_errors": int(disturbed), "rest_lift_v": float(max(rests))}


def holdtime(vectors, cycles=pattern.SCHEDULES["holdtime"]):
    waves = Waveforms(vectors, cycles, bit_names("q"))
    errors, _ = read_results(waves)
    return {"errors": errors}


def errors_and_rail(vectors, cycles):
    waves = Waveforms(vectors, cycles, ["vdda"] + bit_names("q"))
    errors, _ = read_results(waves)
    rail = window(waves.time, waves.edges[0], waves.time[-1], waves["vdda"])[1]
    return {"errors": errors, "rail_max_v": float(np.max(rail))}


def long_high(vectors, cycles=pattern.SCHEDULES["long_high"]):
    """SE, RBL and Q outside reads, over every write and idle cycle after the
    first access, from its edge to the next one (or the end of the run). Q
    counts from the first read on, since it holds no word before."""
    waves = Waveforms(vectors, cycles, ["rbl", "se"] + bit_names("q"))
    errors, _ = read_results(waves)
    reads = [index for index, _ in waves.of_kind("read")]
    if not reads:
        raise MeasureError("the schedule has no read")
    first = first_access(cycles)

    se_highest, rbl_lowest = [], []
    changes = 0
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read" or index < first:
            continue
        start, stop = waves.edges[index], cycle_end(waves, index)
        _, se, rbl = window(waves.time, start, stop, waves["se"], waves["rbl"])
        se_highest.append(np.max(se))
        rbl_lowest.append(np.min(rbl))
        if index > reads[0]:
            for bit in range(pattern.BITS):
                for rising in (True, False):
                    changes += crossings(waves.time, waves[f"q{bit}"], waves.level, rising, start, stop).size
    if not se_highest:
        raise MeasureError("the schedule has no write or idle cycle after an access")
    return {"errors": errors, "se_rest_max_v": float(max(se_highest)),
            "rbl_rest_min_v": float(min(rbl_lowest)), "q_rest_changes": int(changes)}


def range_change(vectors, cycles=pattern.SCHEDULES["range_change"]):
    return errors_and_rail(vectors, cycles)


def misuse(vectors, cycles=pattern.SCHEDULES["misuse"]):
    return errors_and_rail(vectors, cycles)


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

BRANCHES = ("control", "row_decoder", "se_driver", "boost", "array", "sequencer")


def rest_lift(waves):
    """Highest VDDA - VDD at rest. The windows are every idle cycle after the
    first access, from its rising edge to the next one (or the end of the
    run), and every write from its rising edge to the clock fall. The idle
    cycle before the first access is left out, because the rail is still
    settling there from the operating point."""
    lift = waves["vdda"] - waves["vdd"]
    first = first_access(waves.cycles)
    highest = []
    for index, cycle in enumerate(waves.cycles):
        if cycle.kind == "idle" and index > first:
            stop = cycle_end(waves, index)
        elif cycle.kind == "write":
            stop = clock_fall(waves, index)
        else:
            continue
        highest.append(np.max(window(waves.time, waves.edges[index], stop, lift)[1]))
    if not highest:
        raise MeasureError("the schedule has no idle cycle after an access and no write")
    return float(max(highest))


def low_range(waves):
    """True when RANGE is high at every read edge, False when low at every one."""
    levels = {value_at(waves.time, waves["range"], waves.edges[index]) > waves.level
              for index, _ in waves.of_kind("read")}
    if len(levels) != 1:
        raise MeasureError("RANGE is not one level at every read" if levels else "the schedule has no read")
    return levels.pop()


def setup(vectors, cycles=pattern.SCHEDULES["setup"]):
    """Bit errors and the array rail with inputs late. The least read lift is
    given in the low range alone, since the normal range never lifts."""
    names = ["vdd", "vdda", "range"] + bit_names("q") + [f"wl{row}" for row in used_rows(cycles)]
    waves = Waveforms(vectors, cycles, names)
    errors, _ = read_results(waves)
    figures = {"errors": errors,
               "write_lift_max_v": lift_while_selected(waves, "write", np.max),
               "rest_lift_v": rest_lift(waves)}
    if low_range(waves):
        figures["lift_min_v"] = lift_while_selected(waves, "read", np.min)
    return figures


def wordline_margin(waves, index, address):
    """Clock fall minus the fall of the read wordline, negative when the
    wordline is still up as the clock falls."""
    start, stop = waves.span(index)
    wordline = waves[f"wl{address}"]
    clock_fall = crossings(waves.time, waves["clk"], waves.level, False, start, stop)
    if clock_fall.size == 0:
        raise MeasureError(f"the clock never falls in cycle {index}")
    rise = crossings(waves.time, wordline, waves.level, True, start, stop)
    if rise.size == 0:
        return None
    fall = crossings(waves.time, wordline, waves.level, False, rise[0])
    if fall.size == 0:
        raise MeasureError(f"wl{address} never falls after the read of cycle {index}")
    return float(clock_fall[0] - fall[0])


def period(vectors, cycles=pattern.SCHEDULES["period"]):
    names = ["vdd", "vdda"] + bit_names("q") + row_names()
    waves = Waveforms(vectors, cycles, names)
    errors, accesses = read_results(waves)

    # A read whose wordline never rises has left Q alone, so it is already an error
    margins = [wordline_margin(waves, index, cycle.address) for index, cycle in waves.of_kind("read")]
    margins = [margin for margin in margins if margin is not None]
    if not margins:
        raise MeasureError(f"no read wordline rose ({errors} bit errors)")

    figures = {"errors": errors}
    if accesses:
        figures["access_ns"] = float(max(accesses)) * 1e9
    figures["wordline_margin_ns"] = min(margins) * 1e9
    figures["write_lift_max_v"] = lift_while_selected(waves, "write", np.max)
    return figures


def energy(vectors, cycles=pattern.SCHEDULES["energy"]):
    """Mean read energy from VDD and its part in each block branch, in pJ."""
    currents = ["ivdd"] + [f"i{name}" for name in BRANCHES]
    waves = Waveforms(vectors, cycles, currents + bit_names("q"))
    errors, _ = read_results(waves)
    reads = waves.of_kind("read")
    if not reads:
        raise MeasureError("the schedule has no read")

    means = {name: read_energy_pj(waves, name) for name in currents}

    figures = {"errors": errors, "read_energy_pj": means["ivdd"]}
    for name in BRANCHES:
        figures[f"{name}_pj"] = means[f"i{name}"]
    figures["unassigned_pj"] = means["ivdd"] - sum(means[f"i{name}"] for name in BRANCHES)
    return figures


BENCHES = {"march": march, "split": split, "hold": hold, "holdtime": holdtime,
           "range_change": range_change, "misuse": misuse,
           "setup": setup, "period": period, "energy": energy, "long_high": long_high}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figure_lines(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return lines


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)} [RAWFILE]", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.raw")
    else:
        print("measure.py: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        vectors = rawfile.read(path)
    except rawfile.RawFileError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[bench](vectors)
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"measure.py {bench}: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
