#!/usr/bin/env python3
# ============================================================================
# pattern.py : bench access schedules and stimulus writer
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

ADDRESS_PINS = tuple(f"A{bit}" for bit in range(4))
DATA_PINS = tuple(f"D{bit}" for bit in range(BITS))
PINS = ("CLK", "RST_N", "CEN", "WEN", "RANGE") + ADDRESS_PINS + DATA_PINS

SOURCE_OHMS = 500
INPUT_DELAY_PS = 300
EDGE_PS = 100

HERE = Path(__file__).resolve().parent


# ----------------------------------------------------------------------------
# Data words
# ----------------------------------------------------------------------------

def unique_word(address):
    low = address & 0xF
    high = ~address & 0xF
    return low | high << 4 | low << 8 | high << 12


def checkerboard(address):
    return sum(((address + bit) % 2) << bit for bit in range(BITS))


def invert(word):
    return ~word & MASK


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    kind: str
    address: int = 0
    data: int = 0
    expect: int = None
    long: bool = False
    range: int = None
    supply: str = None


class Schedule:
    """Builds a cycle list and tracks what each read must return."""

    def __init__(self):
        self.cycles = []
        self.memory = {}

    def reset(self):
        self.cycles.append(Cycle("reset"))

    def idle(self, range=None, supply=None, long=False):
        """An idle cycle. RANGE takes its new level after the edge before it,
        so that LOW loads it at this cycle's edge, and the supply moves to the
        named level while the clock is high."""
        self.cycles.append(Cycle("idle", range=range, supply=supply, long=long))

    def write(self, address, data, long=False):
        self.memory[address] = data & MASK
        self.cycles.append(Cycle("write", address, data & MASK, long=long))

    def read(self, address, long=False):
        if address not in self.memory:
            raise ValueError(f"read of word {address} before any write")
        self.cycles.append(Cycle("read", address, expect=self.memory[address], long=long))

    def start(self):
        self.reset()
        self.reset()
        self.idle()


def march():
    """March elements: up(w unique), up(r unique, w checkerboard),
    down(r checkerboard, w inverse), up(r inverse)."""
    schedule = Schedule()
    schedule.start()
    words = range(WORDS)

    for address in words:
        schedule.write(address, unique_word(address))
    for address in words:
        schedule.read(address)
        schedule.write(address, checkerboard(address))
    for address in reversed(words):
        schedule.read(address)
        schedule.write(address, invert(checkerboard(address)))
    for address in words:
        schedule.read(address)

    schedule.idle()
    return tuple(schedule.cycles)


def split():
    schedule = Schedule()
    schedule.start()
    schedule.write(5, 0x5555)
    schedule.read(5)
    schedule.idle()
    return tuple(schedule.cycles)


def hold():
    word = 0x5555
    schedule = Schedule()
    schedule.start()
    schedule.write(2, word)
    schedule.write(9, invert(word))
    schedule.read(2, long=True)
    schedule.idle()
    schedule.write(12, invert(word), long=True)
    schedule.idle()
    schedule.idle()
    return tuple(schedule.cycles)


def holdtime():
    """Every input pin toggles after each edge: address and data between the
    two writes, WEN from write to read and from read to write."""
    schedule = Schedule()
    schedule.start()
    schedule.write(5, 0x5A5A)
    schedule.write(10, 0xA5A5)
    schedule.read(5)
    schedule.write(10, 0x0FF0)
    schedule.read(5)
    schedule.read(10)
    schedule.idle()
    return tuple(schedule.cycles)


def range_change():
    """Low range to normal and back, each at an idle edge with the supply moved
    inside that idle cycle."""
    schedule = Schedule()
    schedule.start()
    schedule.write(3, 0x3C3C)
    schedule.write(12, 0xC3C3)
    schedule.read(3)

    schedule.idle(range=0, supply="vdd_normal")
    schedule.read(12)
    schedule.write(3, 0xA5A5)
    schedule.read(3)

    schedule.idle(range=1, supply="vdd")
    schedule.read(12)
    schedule.write(12, 0x5A5A)
    schedule.read(3)
    schedule.read(12)
    schedule.idle()
    return tuple(schedule.cycles)


def misuse():
    schedule = Schedule()
    schedule.start()
    schedule.write(6, 0x6969)
    schedule.read(6)
    schedule.read(6)
    schedule.idle()
    return tuple(schedule.cycles)


def timing():
    """Write, read, write after read and read after write on words 3 and 12,
    whose addresses differ in every bit. Every read after the first returns
    the complement of the read before it, so a read that leaves Q alone fails."""
    schedule = Schedule()
    schedule.start()
    schedule.write(3, 0x5555)
    schedule.write(12, 0xAAAA)
    schedule.read(3)
    schedule.read(12)
    schedule.write(3, 0xAAAA)
    schedule.write(12, 0x5555)
    schedule.read(12)
    schedule.read(3)
    schedule.idle()
    return tuple(schedule.cycles)


def setup():
    """Writes and idle cycles right after reads, reads right after writes and
    idle cycles, on words 3 and 12. As in timing(), every read after the first
    returns the complement of the read before it."""
    schedule = Schedule()
    schedule.start()
    schedule.write(3, 0x5555)
    schedule.write(12, 0xAAAA)
    schedule.read(3)
    schedule.idle()
    schedule.read(12)
    schedule.write(12, 0x5555)
    schedule.read(12)
    schedule.write(3, 0xAAAA)
    schedule.read(3)
    schedule.idle()
    schedule.read(12)
    schedule.read(3)
    schedule.write(3, 0x5555)
    schedule.read(3)
    schedule.idle()
    return tuple(schedule.cycles)


def long_high():
    """A write and an idle cycle with a long clock-high time, each followed
    by a read, after a read that sets Q."""
    schedule = Schedule()
    schedule.start()
    schedule.write(5, 0x5555)
    schedule.write(10, 0x5555)
    schedule.read(5)
    schedule.write(10, 0xAAAA, long=True)
    schedule.read(10)
    schedule.idle(long=True)
    schedule.read(5)
    schedule.idle()
    return tuple(schedule.cycles)


def energy():
    """Reads that flip every bitline pair and every Q bit."""
    schedule = Schedule()
    schedule.start()
    schedule.write(3, 0x5555)
    schedule.write(12, 0xAAAA)
    for _ in range(2):
        schedule.read(3)
        schedule.read(12)
    schedule.idle()
    return tuple(schedule.cycles)


SCHEDULES = {"march": march(), "split": split(), "hold": hold(), "holdtime": holdtime(),
             "range_change": range_change(), "misuse": misuse(),
             "setup": setup(), "period": timing(), "energy": energy(), "long_high": long_high()}

# Benches whose inputs change at the deck parameter tin after the edge
SWEPT_HOLD = ("holdtime", "setup")


# ----------------------------------------------------------------------------
# Times as deck parameter expressions
# ----------------------------------------------------------------------------

PARAMETERS = ("t0", "tcyc", "thigh", "tlong", "tlow", "tin")


@dataclass(frozen=True)
class Instant:
    terms: tuple = ()
    offset_ps: int = 0

    def shifted(self, offset_ps):
        return Instant(self.terms, self.offset_ps + offset_ps)

    def plus(self, name):
        return Instant(self.terms + (name,), self.offset_ps)

    def expression(self):
        if not self.terms and not self.offset_ps:
            return "0"
        parts = []
        for name in PARAMETERS:
            count = self.terms.count(name)
            if count:
                parts.append(name if count == 1 else f"{count}*{name}")
        text = "+".join(parts)
        if self.offset_ps:
            text += f"{self.offset_ps / 1000:+g}n"
        return "{" + text.lstrip("+") + "}"

    def value(self, parameters):
        return sum(parameters[name] for name in self.terms) + self.offset_ps * 1e-12


def edge_instants(cycles):
    """Rising clock edge of every cycle, and the time where one more would be."""
    edges = []
    instant = Instant(("t0",))
    for cycle in cycles:
        edges.append(instant)
        instant = Instant(instant.terms + period(cycle), 0)
    return edges, instant


def period(cycle):
    return ("tlong", "tlow") if cycle.long else ("tcyc",)


def fall_instant(edge, cycle):
    return edge.plus("tlong" if cycle.long else "thigh")


def edge_times(cycles, parameters):
    edges, end = edge_instants(cycles)
    return [edge.value(parameters) for edge in edges], end.value(parameters)


def fall_times(cycles, parameters):
    edges, _ = edge_instants(cycles)
    return [fall_instant(edge, cycle).value(parameters) for edge, cycle in zip(edges, cycles)]


# ----------------------------------------------------------------------------
# Pin levels
# ----------------------------------------------------------------------------

def pin_levels(cycles):
    """Logic level of every input pin but CLK and RANGE, cycle by cycle."""
    state = {"RST_N": 0, "CEN": 1, "WEN": 1, "RANGE": None, "address": 0, "data": 0}
    ranges = [cycle.range for cycle in cycles if cycle.range is not None]
    if ranges:
        state["RANGE"] = 1 - ranges[0]
    table = []
    for cycle in cycles:
        if cycle.range is not None:
            if cycle.kind != "idle":
                raise ValueError("RANGE may change only before an idle edge")
            state["RANGE"] = cycle.range
        if cycle.kind == "reset":
            state.update(RST_N=0, CEN=1)
        elif cycle.kind == "idle":
            state.update(RST_N=1, CEN=1)
        elif cycle.kind == "write":
            state.update(RST_N=1, CEN=0, WEN=0, address=cycle.address, data=cycle.data)
        elif cycle.kind == "read":
            state.update(RST_N=1, CEN=0, WEN=1, address=cycle.address)
        else:
            raise ValueError(f"unknown cycle kind {cycle.kind!r}")

        levels = {pin: state[pin] for pin in ("RST_N", "CEN", "WEN", "RANGE")}
        for bit, pin in enumerate(ADDRESS_PINS):
            levels[pin] = state["address"] >> bit & 1
        for bit, pin in enumerate(DATA_PINS):
            levels[pin] = state["data"] >> bit & 1
        table.append(levels)
    return table


# ----------------------------------------------------------------------------
# Stimulus writer
# ----------------------------------------------------------------------------

def level_text(level):
    return "{vdd}" if level else "0"


def pwl_source(pin, points):
    node = pin.lower()
    lines = [f"V{pin}_src {node}_src 0 PWL("]
    lines += [f"+ {instant.expression():<28} {level_text(level)}" for instant, level in points]
    lines.append("+ )")
    lines.append(f"R{pin} {node}_src {node} {SOURCE_OHMS}")
    return lines


def clock_points(cycles):
    half = EDGE_PS // 2
    edges, _ = edge_instants(cycles)
    points = [(Instant(), 0)]
    for edge, cycle in zip(edges, cycles):
        fall = fall_instant(edge, cycle)
        points += [(edge.shifted(-half), 0), (edge.shifted(half), 1)]
        points += [(fall.shifted(-half), 1), (fall.shifted(half), 0)]
    return points


def input_points(cycles, pin, swept=False):
    half = EDGE_PS // 2
    edges, _ = edge_instants(cycles)
    levels = [row[pin] for row in pin_levels(cycles)]
    points = [(Instant(), levels[0])]
    for index in range(1, len(cycles)):
        if levels[index] != levels[index - 1]:
            if swept:
                change = edges[index - 1].plus("tin")
            else:
                change = edges[index - 1].shifted(INPUT_DELAY_PS)
            points += [(change.shifted(-half), levels[index - 1]), (change.shifted(half), levels[index])]
    return points


def supply_points(cycles):
    """Supply steps 2 ns to 5 ns after the edge of each idle cycle that names one."""
    edges, _ = edge_instants(cycles)
    points = [(Instant(), "vdd")]
    for edge, cycle in zip(edges, cycles):
        if cycle.supply is not None and cycle.supply != points[-1][1]:
            points += [(edge.shifted(2000), points[-1][1]), (edge.shifted(5000), cycle.supply)]
    return points


def render(bench):
    cycles = SCHEDULES[bench]
    swept = bench in SWEPT_HOLD
    _, end = edge_instants(cycles)
    name = f"{bench}_stimulus.inc"
    rule = "* " + "=" * 76
    lines = [
        "* Generated by benches/pattern.py. Do not edit, run the generator instead.",
        rule,
        f"* {name} : pin stimulus of the {bench} bench",
        rule,
        "",
        "* Stop time",
        f".param tend = {end.expression()}",
        "",
        "* Clock",
    ]
    lines += pwl_source("CLK", clock_points(cycles))
    lines += ["", "* Range"]
    if any(cycle.range is not None for cycle in cycles):
        lines += pwl_source("RANGE", input_points(cycles, "RANGE"))
    else:
        lines.append("VRANGE_src range_src 0 PWL(0 {low_range*vdd})")
        lines.append(f"RRANGE range_src range {SOURCE_OHMS}")
    if any(cycle.supply is not None for cycle in cycles):
        lines += ["", "* Supply"]
        lines.append("Vsup vsup 0 PWL(")
        lines += [f"+ {instant.expression():<28} {{{level}}}" for instant, level in supply_points(cycles)]
        lines.append("+ )")
    lines += ["", "* Control"]
    for pin in ("RST_N", "CEN", "WEN"):
        lines += pwl_source(pin, input_points(cycles, pin, swept))
    lines += ["", "* Address"]
    for pin in ADDRESS_PINS:
        lines += pwl_source(pin, input_points(cycles, pin, swept))
    lines += ["", "* Data"]
    for pin in DATA_PINS:
        lines += pwl_source(pin, input_points(cycles, pin, swept))
    return "\n".join(lines) + "\n"


def stimulus_path(bench):
    return HERE / f"{bench}_stimulus.inc"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench stimulus includes.")
    parser.add_argument("--check", action="store_true", help="fail if an include is out of date")
    arguments = parser.parse_args(argv)

    stale = []
    for bench in SCHEDULES:
        path = stimulus_path(bench)
        text = render(bench)
        if arguments.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        print(f"pattern.py: out of date: {' '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
