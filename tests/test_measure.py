# ============================================================================
# test_measure.py : tests of the bench figures on known waveforms
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import pattern  # noqa: E402
import rawfile  # noqa: E402
from test_rawfile import write_raw  # noqa: E402

TIMING = {"t0": 2e-9, "tcyc": 10e-9, "thigh": 5e-9, "tlong": 40e-9, "tlow": 5e-9}
VSUP = 1.8
VDD = 1.79
NS = 1e-9

MARCH = pattern.SCHEDULES["march"]
SPLIT = pattern.SCHEDULES["split"]
HOLD = pattern.SCHEDULES["hold"]
READS = [index for index, cycle in enumerate(MARCH) if cycle.kind == "read"]
WRITES = [index for index, cycle in enumerate(MARCH) if cycle.kind == "write"]


# ----------------------------------------------------------------------------
# Piecewise-linear waveforms
# ----------------------------------------------------------------------------

class Signal:
    def __init__(self, start=0.0):
        self.times = [0.0]
        self.values = [float(start)]

    @property
    def level(self):
        return self.values[-1]

    def ramp(self, centre, value, width=0.1 * NS):
        assert centre - width / 2 > self.times[-1]
        self.times += [centre - width / 2, centre + width / 2]
        self.values += [self.level, float(value)]

    def pulse(self, start, stop, value):
        base = self.level
        self.ramp(start, value)
        self.ramp(stop, base)


def sampled(signals, end):
    """Every signal on one uneven grid that holds all their corners."""
    grid = [np.linspace(0.0, end, 337)]
    grid += [np.array(signal.times) for signal in signals.values()]
    time = np.unique(np.concatenate(grid))
    time = time[time <= end]
    vectors = {"time": time}
    for name, signal in signals.items():
        vectors[name] = np.interp(time, signal.times, signal.values)
    return vectors


def clock(cycles, drop_last=False):
    edges, end = pattern.edge_times(cycles, TIMING)
    falls = pattern.fall_times(cycles, TIMING)
    signal = Signal()
    count = len(cycles) - 1 if drop_last else len(cycles)
    for edge, fall in list(zip(edges, falls))[:count]:
        signal.ramp(edge, VSUP)
        signal.ramp(fall, 0.0)
    return signal, edges, end


def constant(value):
    return Signal(value)


# ----------------------------------------------------------------------------
# March waveforms
# ----------------------------------------------------------------------------

def march_vectors(delay=lambda read, bit: 2 * NS, read_lift=lambda read: 0.2,
                  write_lift=lambda write: 0.005, read_charge=lambda read: 2e-12,
                  stuck=None, initial=0, outside_lift=0.0, drop_last_edge=False,
                  wordlines=True, split=lambda read: 0.4, sense_enable=True):
    clk, edges, end = clock(MARCH, drop_last_edge)
    q = [Signal(VSUP * (initial >> bit & 1)) for bit in range(16)]
    wl = [Signal() for _ in range(16)]
    vdda = Signal(VDD)
    ivdd = Signal()
    se, bl0, blb0 = Signal(), Signal(VSUP), Signal(VSUP)

    # A high rail before the first edge, which rail_max_v must ignore
    vdda.pulse(0.5 * NS, 1.0 * NS, VDD + 0.6)

    read = write = 0
    for index, cycle in enumerate(MARCH):
        edge = edges[index]
        if cycle.kind in ("read", "write") and wordlines:
            wl[cycle.address].pulse(edge + 0.5 * NS, edge + 3 * NS, VSUP)
        if cycle.kind == "read":
            vdda.pulse(edge + 0.3 * NS, edge + 3.5 * NS, VDD + read_lift(read))
            ivdd.pulse(edge + 1 * NS, edge + 3 * NS, read_charge(read) / (2 * NS))
            falling = bl0 if cycle.expect & 1 else blb0
            falling.ramp(edge + 1.0 * NS, VSUP - 2 * split(read), width=1.0 * NS)
            falling.ramp(edge + 4.0 * NS, VSUP)
            if sense_enable:
                se.pulse(edge + 1.0 * NS, edge + 3.2 * NS, VSUP)
            for bit in range(16):
                target = VSUP * (cycle.expect >> bit & 1)
                if bit != stuck and q[bit].level != target:
                    q[bit].ramp(edge + delay(read, bit), target)
            read += 1
        elif cycle.kind == "write":
            vdda.pulse(edge + 0.3 * NS, edge + 3.5 * NS, VDD + write_lift(write))
            if outside_lift:
                vdda.pulse(edge + 6 * NS, edge + 7 * NS, VDD + outside_lift)
            ivdd.pulse(edge + 1 * NS, edge + 3 * NS, 10e-3)
            write += 1

    signals = {"clk": clk, "vsup": constant(VSUP), "vdd": constant(VDD), "vdda": vdda, "ivdd": ivdd,
               "se": se, "bl0": bl0, "blb0": blb0}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"wl{row}": wl[row] for row in range(16)})
    return sampled(signals, end)


def worst_at(order, count):
    return 0 if order == "first" else count - 1


def test_march_clean():
    figures = measure.march(march_vectors())
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-9)
    assert figures["rail_max_v"] == pytest.approx(VDD + 0.2, abs=1e-9)
    assert figures["lift_min_v"] == pytest.approx(0.2, abs=1e-9)
    assert figures["write_lift_max_v"] == pytest.approx(0.005, abs=1e-9)
    assert figures["read_energy_pj"] == pytest.approx(VSUP * 2.0, rel=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_march_access_worst_read(order):
    # The first read has no previous word, so the first timed read is the second one.
    worst = 1 if order == "first" else len(READS) - 1
    vectors = march_vectors(delay=lambda read, bit: 3.5 * NS if read == worst else 2 * NS)
    assert measure.march(vectors)["access_ns"] == pytest.approx(3.5, abs=1e-9)


@pytest.mark.parametrize("bit_order", ["first", "last"])
def test_march_access_worst_bit(bit_order):
    worst = worst_at(bit_order, 16)
    vectors = march_vectors(delay=lambda read, bit: 4.25 * NS if (read, bit) == (20, worst) else 1.5 * NS)
    figures = measure.march(vectors)
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(4.25, abs=1e-9)


def test_march_first_read_checks_level_only():
    vectors = march_vectors(initial=pattern.unique_word(0))
    assert measure.march(vectors)["errors"] == 0


def test_march_stuck_bit():
    stuck = 3
    expected = 0
    previous = None
    for index in READS:
        bit = MARCH[index].expect >> stuck & 1
        changed = previous is not None and previous != bit
        expected += bit == 1 or changed
        previous = bit
    figures = measure.march(march_vectors(stuck=stuck))
    assert figures["errors"] == expected > 0


def test_march_late_bits_are_errors_and_not_timed():
    last = len(READS) - 1
    slow = {(last, 4), (last, 9)}
    vectors = march_vectors(delay=lambda read, bit: 12 * NS if (read, bit) in slow
                            else (3 * NS if read == last else 2 * NS))
    figures = measure.march(vectors)
    assert figures["errors"] == 2
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-9)


def test_march_early_change_is_an_error():
    # A bit that is already right at the edge, though its word changed, never made its edge.
    before, after = (MARCH[index].expect for index in READS[15:17])
    bit = next(bit for bit in range(16) if (before ^ after) >> bit & 1)
    vectors = march_vectors(delay=lambda read, b: -2 * NS if (read, b) == (16, bit)
                            else (5 * NS if read == 16 else 2 * NS))
    figures = measure.march(vectors)
    assert figures["errors"] == 1
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_march_rail_and_lift_worst_read(order):
    worst = worst_at(order, len(READS))
    vectors = march_vectors(read_lift=lambda read: 0.15 if read == worst else 0.2)
    figures = measure.march(vectors)
    assert figures["lift_min_v"] == pytest.approx(0.15, abs=1e-9)

    vectors = march_vectors(read_lift=lambda read: 0.27 if read == worst else 0.2)
    assert measure.march(vectors)["rail_max_v"] == pytest.approx(VDD + 0.27, abs=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_march_write_lift_worst_write(order):
    worst = worst_at(order, len(WRITES))
    vectors = march_vectors(write_lift=lambda write: 0.012 if write == worst else -0.003)
    assert measure.march(vectors)["write_lift_max_v"] == pytest.approx(0.012, abs=1e-9)


def test_march_write_lift_counts_only_while_wordline_is_high():
    vectors = march_vectors(outside_lift=0.1)
    figures = measure.march(vectors)
    assert figures["write_lift_max_v"] == pytest.approx(0.005, abs=1e-9)
    assert figures["rail_max_v"] == pytest.approx(VDD + 0.2, abs=1e-9)


def test_march_read_energy_is_a_mean():
    charges = [1e-12 + 0.05e-12 * read for read in range(len(READS))]
    vectors = march_vectors(read_charge=lambda read: charges[read])
    figures = measure.march(vectors)
    assert figures["read_energy_pj"] == pytest.approx(VSUP * np.mean(charges) * 1e12, rel=1e-9)


def test_march_split_at_se():
    # The bitline falls through SE at half its ramp, so the split there is half the fall.
    figures = measure.march(march_vectors())
    assert figures["split_at_se_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["split_at_se_fraction"] == pytest.approx(0.4 / VSUP, rel=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_march_split_at_se_worst_read(order):
    worst = worst_at(order, len(READS))
    vectors = march_vectors(split=lambda read: 0.65 if read == worst else 0.3)
    assert measure.march(vectors)["split_at_se_mv"] == pytest.approx(650.0, abs=1e-6)


def test_march_read_without_sense_enable_fails():
    with pytest.raises(measure.MeasureError, match="se never rises"):
        measure.march(march_vectors(sense_enable=False))


def test_march_supply_from_vdd_without_vsup():
    vectors = march_vectors()
    del vectors["vsup"]
    figures = measure.march(vectors)
    assert figures["read_energy_pj"] == pytest.approx(VDD * 2.0, rel=1e-9)


def test_march_missing_edge_fails():
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.march(march_vectors(drop_last_edge=True))


def test_march_without_access_fails():
    vectors = march_vectors()
    for bit in range(16):
        vectors[f"q{bit}"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="access"):
        measure.march(vectors)


def test_march_without_wordline_fails():
    with pytest.raises(measure.MeasureError, match="wordline"):
        measure.march(march_vectors(wordlines=False))


@pytest.mark.parametrize("name", ["q7", "wl15", "vdda", "ivdd", "se", "bl0", "blb0", "clk", "time"])
def test_march_missing_vector_fails(name):
    vectors = march_vectors()
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.march(vectors)


# ----------------------------------------------------------------------------
# Split waveforms
# ----------------------------------------------------------------------------

def split_vectors(splits, fire=3 * NS, se_rises=True, sense=None, q_wrong=()):
    """Split read of 0x5555. Each split is signed by the bit the read must return,
    so a negative one is a column that reads the wrong value."""
    sense = [value / 2 for value in splits] if sense is None else sense
    clk, edges, end = clock(SPLIT)
    se = Signal()
    nodes = {name: [Signal(VSUP) for _ in range(16)] for name in ("bl", "blb", "sap", "san")}
    q = [Signal() for _ in range(16)]
    for index, cycle in enumerate(SPLIT):
        if cycle.kind != "read":
            continue
        edge = edges[index]
        if se_rises:
            se.pulse(edge + fire, edge + fire + 1.5 * NS, VSUP)

        # The low side falls linearly from 1 ns, so the split at fire is known.
        for column in range(16):
            one = bool(cycle.expect >> column & 1)
            for pair, value in ((("bl", "blb"), splits[column]), (("sap", "san"), sense[column])):
                high_reads_one = (value > 0) == one
                low = nodes[pair[1] if high_reads_one else pair[0]][column]
                slope = abs(value) / (fire - 1 * NS)
                low.times += [edge + 1 * NS, edge + 6 * NS]
                low.values += [VSUP, VSUP - slope * 5 * NS]
            level = one != (column in q_wrong)
            if level:
                q[column].ramp(edge + fire + 1 * NS, VSUP)
    signals = {"clk": clk, "vsup": constant(VSUP), "se": se}
    for name, columns in nodes.items():
        signals.update({f"{name}{column}": columns[column] for column in range(16)})
    signals.update({f"q{column}": q[column] for column in range(16)})
    return sampled(signals, end)


@pytest.mark.parametrize("order", ["first", "last"])
def test_split_worst_column(order):
    splits = [0.12 if column % 2 else 0.11 for column in range(16)]
    splits[worst_at(order, 16)] = 0.055
    figures = measure.split(split_vectors(splits))
    assert figures["split_mv"] == pytest.approx(55.0, abs=1e-6)
    assert figures["errors"] == 0


@pytest.mark.parametrize("column", [0, 1])
def test_split_inverted_column_is_negative(column):
    # Column 0 must read 1 and column 1 must read 0, so both signs are covered.
    splits = [0.2] * 16
    splits[column] = -0.3
    figures = measure.split(split_vectors(splits, q_wrong=(column,)))
    assert figures["split_mv"] == pytest.approx(-300.0, abs=1e-6)
    assert figures["sense_split_mv"] == pytest.approx(-150.0, abs=1e-6)
    assert figures["errors"] == 1


def test_split_sign_follows_expected_bit():
    # BL above BLB is right for column 0 (reads 1) and wrong for column 1 (reads 0).
    vectors = split_vectors([0.1] * 16)
    fire = pattern.edge_times(SPLIT, TIMING)[0][4] + 3 * NS
    difference = [np.interp(fire, vectors["time"], vectors[f"bl{column}"] - vectors[f"blb{column}"])
                  for column in (0, 1)]
    assert difference[0] == pytest.approx(0.1, abs=1e-9)
    assert difference[1] == pytest.approx(-0.1, abs=1e-9)
    assert measure.split(vectors)["split_mv"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_sense_split_worst_column(order):
    sense = [0.3] * 16
    sense[worst_at(order, 16)] = 0.045
    figures = measure.split(split_vectors([0.6] * 16, sense=sense))
    assert figures["sense_split_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["split_mv"] == pytest.approx(600.0, abs=1e-6)


def test_split_counts_wrong_q():
    figures = measure.split(split_vectors([0.2] * 16, q_wrong=(3, 12)))
    assert figures["errors"] == 2
    assert figures["split_mv"] == pytest.approx(200.0, abs=1e-6)


def test_split_at_rising_se():
    # The split keeps growing after se rises, so a falling-edge sample reads 2.5 times more.
    splits = [0.08] * 16
    vectors = split_vectors(splits, fire=2 * NS)
    assert measure.split(vectors)["split_mv"] == pytest.approx(80.0, abs=1e-6)


def test_split_without_se_fails():
    with pytest.raises(measure.MeasureError, match="se"):
        measure.split(split_vectors([0.1] * 16, se_rises=False))


@pytest.mark.parametrize("name", ["blb12", "san3", "q7"])
def test_split_missing_vector_fails(name):
    vectors = split_vectors([0.1] * 16)
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.split(vectors)


# ----------------------------------------------------------------------------
# Short whole-macro runs
# ----------------------------------------------------------------------------

def short_vectors(bench, rails=(), q_wrong=()):
    """Q follows every read 2 ns after its edge; rails are (cycle, level) pulses of VDDA."""
    cycles = pattern.SCHEDULES[bench]
    clk, edges, end = clock(cycles)
    q = [Signal() for _ in range(16)]
    vdda = Signal(VDD)
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read":
            for bit in range(16):
                one = bool(cycle.expect >> bit & 1) != ((index, bit) in q_wrong)
                if q[bit].level != VSUP * one:
                    q[bit].ramp(edges[index] + 2 * NS, VSUP * one)
        for cycle_index, level in rails:
            if cycle_index == index:
                vdda.pulse(edges[index] + 1 * NS, edges[index] + 4 * NS, level)
    signals = {"clk": clk, "vsup": constant(VSUP), "vdda": vdda}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    return sampled(signals, end)


def read_indices(bench):
    return [index for index, cycle in enumerate(pattern.SCHEDULES[bench]) if cycle.kind == "read"]


@pytest.mark.parametrize("bench", ["range_change", "misuse"])
@pytest.mark.parametrize("order", ["first", "last"])
def test_rail_is_the_highest_pulse(bench, order):
    reads = read_indices(bench)
    levels = [2.1, 1.9] if order == "first" else [1.9, 2.1]
    figures = measure.BENCHES[bench](short_vectors(bench, rails=list(zip(reads[:2], levels))))
    assert figures["rail_max_v"] == pytest.approx(2.1, abs=1e-9)
    assert figures["errors"] == 0


@pytest.mark.parametrize("bench", ["holdtime", "range_change", "misuse"])
def test_short_runs_count_wrong_bits(bench):
    reads = read_indices(bench)
    wrong = {(reads[-1], 0), (reads[-1], 3), (reads[-1], 14)}
    assert measure.BENCHES[bench](short_vectors(bench, q_wrong=wrong))["errors"] == 3
    assert measure.BENCHES[bench](short_vectors(bench))["errors"] == 0


@pytest.mark.parametrize("name", ["vdda", "q5"])
def test_range_change_missing_vector_fails(name):
    vectors = short_vectors("range_change")
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.range_change(vectors)


def test_holdtime_wrong_schedule_fails():
    # A raw file of another bench has another number of clock edges.
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.holdtime(short_vectors("misuse"))


# ----------------------------------------------------------------------------
# Hold waveforms
# ----------------------------------------------------------------------------

def hold_vectors(glitches=(), rest=(), wordline_fall=5 * NS, q_wrong=0):
    clk, edges, end = clock(HOLD)
    q = [Signal() for _ in range(16)]
    wl = [Signal() for _ in range(16)]
    vdda = Signal(VDD)
    read_edge, write_edge = edges[5], edges[7]

    # Long read of word 2
    wl[2].pulse(read_edge + 0.5 * NS, read_edge + wordline_fall, VSUP)
    word = HOLD[5].expect ^ q_wrong
    for bit in range(16):
        if word >> bit & 1:
            q[bit].ramp(read_edge + 2 * NS, VSUP)
    vdda.pulse(read_edge + 0.3 * NS, read_edge + wordline_fall + 3 * NS, VDD + 0.2)
    for time, value in rest:
        vdda.pulse(read_edge + time, read_edge + time + 0.5 * NS, VDD + value)

    # Long write of word 12, with disturbances of Q
    wl[12].pulse(write_edge + 0.5 * NS, write_edge + 39 * NS, VSUP)
    for bit, start, stop, value in glitches:
        if stop is None:
            q[bit].ramp(write_edge + start, value)
        else:
            q[bit].pulse(write_edge + start, write_edge + stop, value)

    signals = {"clk": clk, "vsup": constant(VSUP), "vdd": constant(VDD), "vdda": vdda}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"wl{row}": wl[row] for row in range(16)})
    return sampled(signals, end)


def test_hold_clean():
    figures = measure.hold(hold_vectors())
    assert figures == {"errors": 0, "q_hold_errors": 0, "rest_lift_v": pytest.approx(0.0, abs=1e-12)}


def test_hold_q_disturbances():
    glitches = [
        (1, 5 * NS, 6 * NS, VSUP),      # bit 1 is 0, pulses high and returns
        (4, 10 * NS, None, 0.0),        # bit 4 is 1, falls and stays
        (4, 20 * NS, 21 * NS, VSUP),    # second crossing pair of bit 4
        (0, 8 * NS, 9 * NS, 1.0),       # bit 0 dips without crossing
        (15, 30 * NS, 31 * NS, 0.7),    # bit 15 is 0, bumps without crossing
    ]
    figures = measure.hold(hold_vectors(glitches=glitches))
    assert figures["q_hold_errors"] == 2
    assert figures["errors"] == 0


def test_hold_read_errors():
    figures = measure.hold(hold_vectors(q_wrong=0x0101))
    assert figures["errors"] == 2
    assert figures["q_hold_errors"] == 2


@pytest.mark.parametrize("order", ["first", "last"])
def test_hold_rest_lift_window(order):
    # Wordline falls at 5 ns and the clock at 40 ns, so the window is 15 ns to 40 ns.
    inside = [(16 * NS, 0.02), (38 * NS, 0.01)]
    if order == "last":
        inside = [(16 * NS, 0.01), (38 * NS, 0.02)]
    outside = [(13 * NS, 0.15), (41 * NS, 0.3)]
    figures = measure.hold(hold_vectors(rest=outside[:1] + inside + outside[1:]))
    assert figures["rest_lift_v"] == pytest.approx(0.02, abs=1e-9)


def test_hold_rest_lift_follows_wordline():
    figures = measure.hold(hold_vectors(wordline_fall=12 * NS, rest=[(20 * NS, 0.05), (25 * NS, 0.03)]))
    assert figures["rest_lift_v"] == pytest.approx(0.03, abs=1e-9)


def test_hold_short_rest_fails():
    with pytest.raises(measure.MeasureError, match="10 ns"):
        measure.hold(hold_vectors(wordline_fall=35 * NS))


# ----------------------------------------------------------------------------
# Setup waveforms
# ----------------------------------------------------------------------------

SETUP = pattern.SCHEDULES["setup"]
SETUP_READS = [index for index, cycle in enumerate(SETUP) if cycle.kind == "read"]
SETUP_WRITES = [index for index, cycle in enumerate(SETUP) if cycle.kind == "write"]
SETUP_IDLES = [index for index, cycle in enumerate(SETUP) if cycle.kind == "idle"]


def setup_vectors(read_lift=lambda index: 0.2, write_lift=lambda index: 0.004, rest=(),
                  range_signal=None, q_wrong=(), read_wordlines=True):
    """Reads lift VDDA from 0.3 ns to 3.5 ns after the edge, writes from 0.3 ns
    to 4.7 ns (the clock falls at 5 ns); rest adds (cycle, time after the edge,
    lift) pulses of 0.5 ns."""
    clk, edges, end = clock(SETUP)
    q = [Signal() for _ in range(16)]
    wl = [Signal() for _ in range(16)]
    pulses = []
    for index, cycle in enumerate(SETUP):
        edge = edges[index]
        if cycle.kind == "read":
            if read_wordlines:
                wl[cycle.address].pulse(edge + 0.5 * NS, edge + 3 * NS, VSUP)
            pulses.append((edge + 0.3 * NS, edge + 3.5 * NS, read_lift(index)))
            for bit in range(16):
                one = bool(cycle.expect >> bit & 1) != ((index, bit) in q_wrong)
                if q[bit].level != VSUP * one:
                    q[bit].ramp(edge + 2 * NS, VSUP * one)
        elif cycle.kind == "write":
            wl[cycle.address].pulse(edge + 0.5 * NS, edge + 4.5 * NS, VSUP)
            pulses.append((edge + 0.3 * NS, edge + 4.7 * NS, write_lift(index)))
    pulses += [(edges[index] + time, edges[index] + time + 0.5 * NS, lift) for index, time, lift in rest]
    vdda = Signal(VDD)
    for start, stop, lift in sorted(pulses):
        vdda.pulse(start, stop, VDD + lift)

    signals = {"clk": clk, "vsup": constant(VSUP), "vdd": constant(VDD), "vdda": vdda,
               "range": range_signal or constant(VSUP)}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"wl{row}": wl[row] for row in (3, 12)})
    return sampled(signals, end)


def test_setup_schedule_follows_reads_and_is_not_the_period_one():
    kinds = [cycle.kind for cycle in SETUP]
    pairs = set(zip(kinds, kinds[1:]))
    assert {("read", "write"), ("read", "idle"), ("write", "read"), ("idle", "read")} <= pairs
    assert SETUP != pattern.SCHEDULES["period"]


def test_setup_clean():
    figures = measure.setup(setup_vectors())
    assert figures["errors"] == 0
    assert figures["write_lift_max_v"] == pytest.approx(0.004, abs=1e-9)
    assert figures["lift_min_v"] == pytest.approx(0.2, abs=1e-9)
    # the write lift lies inside each write's clock-high window
    assert figures["rest_lift_v"] == pytest.approx(0.004, abs=1e-9)


def test_setup_counts_wrong_bits():
    last = SETUP_READS[-1]
    vectors = setup_vectors(q_wrong={(last, 2), (last, 15)})
    assert measure.setup(vectors)["errors"] == 2


@pytest.mark.parametrize("order", ["first", "last"])
def test_setup_write_lift_worst_write(order):
    worst = SETUP_WRITES[worst_at(order, len(SETUP_WRITES))]
    vectors = setup_vectors(write_lift=lambda index: 0.21 if index == worst else -0.003)
    figures = measure.setup(vectors)
    assert figures["write_lift_max_v"] == pytest.approx(0.21, abs=1e-9)
    assert figures["rest_lift_v"] == pytest.approx(0.21, abs=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_setup_lift_min_worst_read(order):
    worst = SETUP_READS[worst_at(order, len(SETUP_READS))]
    vectors = setup_vectors(read_lift=lambda index: 0.001 if index == worst else 0.2)
    assert measure.setup(vectors)["lift_min_v"] == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_setup_rest_lift_worst_idle(order):
    idles = [index for index in SETUP_IDLES if index > SETUP_WRITES[0]]
    lifts = [0.01] * len(idles)
    lifts[worst_at(order, len(idles))] = 0.03
    rest = [(index, 7 * NS, lift) for index, lift in zip(idles, lifts)]
    figures = measure.setup(setup_vectors(write_lift=lambda index: -0.003, rest=rest))
    assert figures["rest_lift_v"] == pytest.approx(0.03, abs=1e-9)
    assert figures["write_lift_max_v"] == pytest.approx(-0.003, abs=1e-9)


def test_setup_rest_lift_windows():
    # Left out: the start-up idle cycle, a write's clock-low time and a read.
    # Counted: an idle cycle's clock-low time, up to its next edge.
    write, read = SETUP_WRITES[1], SETUP_READS[0]
    outside = [(2, 1 * NS, 0.3), (write, 6 * NS, 0.2), (read, 6 * NS, 0.25)]
    inside = [(SETUP_IDLES[1], 9.4 * NS, 0.05)]
    figures = measure.setup(setup_vectors(write_lift=lambda index: 0.0, rest=outside + inside))
    assert figures["rest_lift_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["lift_min_v"] == pytest.approx(0.2, abs=1e-9)


def test_setup_rest_lift_after_the_last_edge():
    last = len(SETUP) - 1
    assert SETUP[last].kind == "idle"
    figures = measure.setup(setup_vectors(write_lift=lambda index: 0.0, rest=[(last, 6 * NS, 0.07)]))
    assert figures["rest_lift_v"] == pytest.approx(0.07, abs=1e-9)


def test_setup_normal_range_has_no_read_lift():
    figures = measure.setup(setup_vectors(range_signal=constant(0.0)))
    assert "lift_min_v" not in figures
    assert figures["write_lift_max_v"] == pytest.approx(0.004, abs=1e-9)


def test_setup_range_changing_fails():
    range_signal = Signal()
    range_signal.ramp(100 * NS, VSUP)
    with pytest.raises(measure.MeasureError, match="RANGE"):
        measure.setup(setup_vectors(range_signal=range_signal))


def test_setup_without_read_wordline_fails():
    with pytest.raises(measure.MeasureError, match="read wordline"):
        measure.setup(setup_vectors(read_wordlines=False))


def test_setup_wrong_schedule_fails():
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.setup(setup_vectors(), cycles=pattern.SCHEDULES["period"])


@pytest.mark.parametrize("name", ["vdda", "vdd", "range", "wl12", "q0", "clk"])
def test_setup_missing_vector_fails(name):
    vectors = setup_vectors()
    del vectors[name]
    with pytest.raises((rawfile.RawFileError, measure.MeasureError), match=name):
        measure.setup(vectors)


def test_setup_command_prints_figures(tmp_path):
    path = write_raw(tmp_path / "setup.raw", setup_vectors())
    result = run("setup", path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["errors", "write_lift_max_v", "rest_lift_v", "lift_min_v"]
    assert float(figures["lift_min_v"]) == pytest.approx(0.2, rel=1e-5)


def test_setup_command_garbled_file_fails(tmp_path):
    path = write_raw(tmp_path / "setup.raw", setup_vectors())
    data = bytearray(path.read_bytes())
    data[:40] = b"x" * 40
    path.write_bytes(bytes(data))
    result = run("setup", path)
    assert result.returncode != 0 and result.stdout == ""


# ----------------------------------------------------------------------------
# Long clock-high waveforms
# ----------------------------------------------------------------------------

LONG_HIGH = pattern.SCHEDULES["long_high"]
LONG_READS = [index for index, cycle in enumerate(LONG_HIGH) if cycle.kind == "read"]
LONG_OTHERS = [index for index, cycle in enumerate(LONG_HIGH) if cycle.kind != "read" and index > 2]


def long_high_vectors(se_pulses=(), rbl_dips=(), glitches=(), q_wrong=()):
    """SE fires 2 ns into each read and RBL falls to 0.6 V there; se_pulses and
    rbl_dips add (cycle, time after the edge, level) pulses of 1 ns, glitches
    (cycle, time after the edge, bit) pulses of Q to the other rail."""
    clk, edges, end = clock(LONG_HIGH)
    q = [Signal() for _ in range(16)]
    se = Signal()
    rbl = Signal(VSUP)
    se_events = [(edges[index] + 2 * NS, VSUP) for index in LONG_READS]
    se_events += [(edges[index] + time, level) for index, time, level in se_pulses]
    for start, level in sorted(se_events):
        se.pulse(start, start + 1 * NS, level)
    rbl_events = [(edges[index] + 1 * NS, 0.6) for index in LONG_READS]
    rbl_events += [(edges[index] + time, level) for index, time, level in rbl_dips]
    for start, level in sorted(rbl_events):
        rbl.pulse(start, start + 1 * NS, level)

    events = []
    for index, cycle in enumerate(LONG_HIGH):
        if cycle.kind == "read":
            for bit in range(16):
                one = bool(cycle.expect >> bit & 1) != ((index, bit) in q_wrong)
                events.append((edges[index] + 2.5 * NS, bit, VSUP * one, None))
    events += [(edges[index] + time, bit, None, 1 * NS) for index, time, bit in glitches]
    for start, bit, level, width in sorted(events, key=lambda event: event[0]):
        if width is None:
            if q[bit].level != level:
                q[bit].ramp(start, level)
        else:
            q[bit].pulse(start, start + width, VSUP - q[bit].level)

    signals = {"clk": clk, "vsup": constant(VSUP), "se": se, "rbl": rbl}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    return sampled(signals, end)


def test_long_high_schedule():
    kinds = [(cycle.kind, cycle.long) for cycle in LONG_HIGH]
    assert ("write", True) in kinds and ("idle", True) in kinds
    for index, cycle in enumerate(LONG_HIGH):
        if cycle.long:
            assert LONG_HIGH[index + 1].kind == "read"


def test_long_high_clean():
    figures = measure.long_high(long_high_vectors())
    assert figures == {"errors": 0, "se_rest_max_v": pytest.approx(0.0, abs=1e-12),
                       "rbl_rest_min_v": pytest.approx(VSUP, abs=1e-12), "q_rest_changes": 0}


@pytest.mark.parametrize("order", ["first", "last"])
def test_long_high_se_and_rbl_worst_cycle(order):
    first, last = LONG_OTHERS[0], LONG_OTHERS[-1]
    worst, other = (first, last) if order == "first" else (last, first)
    se_pulses = [(worst, 3 * NS, 0.9), (other, 3 * NS, 0.3)]
    rbl_dips = [(worst, 6 * NS, 0.4), (other, 6 * NS, 1.2)]
    figures = measure.long_high(long_high_vectors(se_pulses=se_pulses, rbl_dips=rbl_dips))
    assert figures["se_rest_max_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["rbl_rest_min_v"] == pytest.approx(0.4, abs=1e-9)


def test_long_high_reads_are_left_out():
    # SE and RBL move in every read; a Q glitch in a read is a read matter
    figures = measure.long_high(long_high_vectors(glitches=[(LONG_READS[1], 6 * NS, 4)]))
    assert figures["se_rest_max_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["q_rest_changes"] == 0


def test_long_high_counts_q_changes_outside_reads():
    long_write = next(index for index in LONG_OTHERS if LONG_HIGH[index].long)
    before_read = LONG_OTHERS[0]
    glitches = [(long_write, 20 * NS, 3), (long_write, 30 * NS, 9), (before_read, 3 * NS, 1)]
    figures = measure.long_high(long_high_vectors(glitches=glitches))
    # each glitch crosses twice; Q holds no word before the first read
    assert figures["q_rest_changes"] == 4
    assert figures["errors"] == 0


def test_long_high_counts_wrong_bits():
    vectors = long_high_vectors(q_wrong={(LONG_READS[-1], 0), (LONG_READS[-1], 7)})
    assert measure.long_high(vectors)["errors"] == 2


@pytest.mark.parametrize("name", ["se", "rbl", "q15"])
def test_long_high_missing_vector_fails(name):
    vectors = long_high_vectors()
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.long_high(vectors)


def test_long_high_wrong_schedule_fails():
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.long_high(long_high_vectors(), cycles=SETUP)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

SCRIPT = ROOT / "benches" / "measure.py"


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def test_command_prints_figures(tmp_path):
    path = write_raw(tmp_path / "march.raw", march_vectors())
    result = run("march", path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["errors", "access_ns", "rail_max_v", "lift_min_v",
                             "write_lift_max_v", "read_energy_pj", "split_at_se_mv",
                             "split_at_se_fraction"]
    assert figures["errors"] == "0"
    assert float(figures["access_ns"]) == pytest.approx(2.0, rel=1e-5)
    assert float(figures["read_energy_pj"]) == pytest.approx(3.6, rel=1e-5)


def test_command_reads_signoff_dir(tmp_path):
    write_raw(tmp_path / "split.raw", split_vectors([0.1] * 16))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("split", environment=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "split_mv = 100\nsense_split_mv = 50\nerrors = 0\n"


def test_command_missing_file_fails(tmp_path):
    result = run("hold", tmp_path / "hold.raw")
    assert result.returncode != 0
    assert "hold.raw" in result.stderr and result.stdout == ""


def test_command_truncated_file_fails(tmp_path):
    path = write_raw(tmp_path / "hold.raw", hold_vectors())
    path.write_bytes(path.read_bytes()[:-64])
    result = run("hold", path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_command_missing_vector_fails(tmp_path):
    vectors = hold_vectors()
    del vectors["q9"]
    result = run("hold", write_raw(tmp_path / "hold.raw", vectors))
    assert result.returncode != 0
    assert "q9" in result.stderr


def test_command_figure_that_cannot_be_computed_fails(tmp_path):
    path = write_raw(tmp_path / "split.raw", split_vectors([0.1] * 16, se_rises=False))
    result = run("split", path)
    assert result.returncode != 0 and result.stdout == ""


def test_command_unknown_bench_fails(tmp_path):
    assert run("sweep", tmp_path / "x.raw").returncode != 0


def test_first_access():
    assert measure.first_access(pattern.SCHEDULES["setup"]) == 3
    with pytest.raises(measure.MeasureError, match="no access"):
        measure.first_access((pattern.Cycle("reset"), pattern.Cycle("idle")))
