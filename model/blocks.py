# ============================================================================
# blocks.py : block runs of the model at every supply point
# ============================================================================

import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bitline, decks, spice
from .decks import Source, held, pulse, step

SAMPLES = 50
SINK = 50e-6
SINK_START = 1e-9
PRECHARGE_OFF = 0.5e-9
BOOST_START = 2e-9
BOOST_LENGTH = 15e-9
WORDLINE_START = 2e-9
INTERVAL_WINDOW = 6e-9
OFFSET_WINDOW = 0.1
OFFSET_STEPS = 8
SENSE_AT = 0.6e-9
SENSE_END = 2.0e-9
REFERENCE_SUPPLY = 1.4
MARGIN_STEP = 5e-3
PULL_UP_SHIFT = 0.03
SENSE_START = 1e-9
PWL_POINTS = 120


class BlockError(Exception):
    pass


@dataclass
class Point:
    """One supply point of the sweep and the range pin at it."""
    index: int
    supply: float
    low_range: bool

    @property
    def half(self):
        return self.supply / 2


# ----------------------------------------------------------------------------
# Common
# ----------------------------------------------------------------------------

class Blocks:
    def __init__(self, setting, bitcell, points):
        self.setting = setting
        self.bitcell = bitcell
        self.points = points
        self.folder = setting.folder
        self.cpu = {}

    def values(self, **extra):
        values = {"HEADER": self.setting.header, "NETLIST": self.setting.netlist,
                  "ROOT": self.setting.root}
        values.update(extra)
        return values

    def run(self, name, text):
        result = spice.Run(self.folder, name, text).run()
        self.cpu[name] = result.cpu
        return result

    def table(self, name, names=None, rows=2):
        return spice.read_table(self.folder / name, names, rows)


def prologue(saves):
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(saves)}"]


def thin(time, values, count=PWL_POINTS):
    """At most count points of a waveform, always with both ends."""
    if time.size <= count:
        return time, values
    index = np.unique(np.linspace(0, time.size - 1, count).round().astype(int))
    return time[index], values[index]


def pwl_text(time, values):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, values))


# ----------------------------------------------------------------------------
# 1. Array rail during a low-range read
# ----------------------------------------------------------------------------

def boost_rails(blocks):
    """VDDA floor after BOOST_GO, or VDD itself in the normal range."""
    rails = {point.supply: point.supply for point in blocks.points if not point.low_range}
    boosted = [point for point in blocks.points if point.low_range]
    if not boosted:
        return rails

    first = boosted[0].supply
    sources = [Source("sup", "vdd", held(1), 1),
               Source("act", "boost_act", pulse(BOOST_START, BOOST_START + BOOST_LENGTH))]
    control = prologue(["vdd", "vdda", "boost_act", "boost_go"])
    for point in boosted:
        control += [decks.alter_lines(sources, point.supply),
                    f"tran 10p {BOOST_START + BOOST_LENGTH + 2e-9:.6g} 0 50p",
                    f"meas tran go_s when v(boost_go)={point.half:.6g} rise=1",
                    f"meas tran rail_min min v(vdda) from=$&go_s to={BOOST_START + BOOST_LENGTH:.6g}",
                    f'echo "rail_v_{point.index} = $&rail_min"',
                    "destroy all"]
    text = decks.fill("boost", blocks.values(
        SOURCES=decks.source_lines(sources, first),
        ROW_CELL="\n".join(blocks.bitcell.lumped("cell_row", decks.ROWS)),
        ROWS=decks.boost_rows(blocks.bitcell, first),
        RAIL_LOAD=decks.rail_load(blocks.setting.root),
        CONTROL="\n".join(control)))
    result = blocks.run("boost", text)
    for point in boosted:
        rail = result.figure(f"rail_v_{point.index}")
        if not point.supply < rail < point.supply + 1.0:
            raise BlockError(f"boosted rail {rail:.4f} V at {point.supply:.2f} V is out of reason")
        rails[point.supply] = rail
    return rails


# ----------------------------------------------------------------------------
# 2. Cell read current against bitline level
# ----------------------------------------------------------------------------

def cell_currents(blocks, rails):
    first = blocks.points[0]
    sources = [Source("wl", "wl", held(1)), Source("blb", "blb", held(1), 0)]
    control = prologue(["vbl#branch"])
    for point in blocks.points:
        control += [decks.alter_lines(sources, point.supply),
                    f"alter vrail dc = {rails[point.supply]:.6g}",
                    f"dc vbl {point.supply + 0.15:.6g} 0 -5m",
                    "let current = -i(vbl)",
                    f"wrdata cell_current_{point.index}.txt current",
                    "destroy all"]
    text = decks.fill("cell_current", blocks.values(
        SUPPLY=f"{first.supply:.6g}", RAIL=f"{rails[first.supply]:.6g}",
        SOURCES=decks.source_lines(sources, first.supply),
        LOW_NODE=blocks.bitcell.left, HIGH_NODE=blocks.bitcell.right,
        CONTROL="\n".join(control)))
    blocks.run("cell_current", text)

    tables = {}
    for point in blocks.points:
        data = blocks.table(f"cell_current_{point.index}.txt", ["v-sweep", "current"])
        table = bitline.Table(data["v-sweep"], data["current"], "cell read current")
        if not table(point.supply) > 0:
            raise BlockError(f"cell read current at {point.supply:.2f} V is not positive")
        tables[point.supply] = table
    return tables


# ----------------------------------------------------------------------------
# 3. Bitline capacitance of one data column
# ----------------------------------------------------------------------------

def bitline_loads(blocks, rails):
    """C(V) of the bitline and the level that the precharge leaves on it."""
    first = blocks.points[0]
    sources = [Source("sup", "vdd", held(1), 1),
               Source("pch", "pchg_n", step(0, 1, PRECHARGE_OFF)),
               Source("seb", "seb", held(1)),
               Source("idle", "idle", held(1)),
               Source("blb", "blb", held(1), 0)]
    control = prologue(["bl"])
    for point in blocks.points:
        stop = SINK_START + 1.3 * 40e-15 * (point.supply + 0.2) / SINK
        control += [decks.alter_lines(sources, point.supply),
                    f"alter vrail dc = {rails[point.supply]:.6g}",
                    f"tran 5p {stop:.6g} 0 5p",
                    "let level = v(bl)",
                    f"wrdata bitline_load_{point.index}.txt level",
                    "destroy all"]
    text = decks.fill("bitline_load", blocks.values(
        RAIL=f"{rails[first.supply]:.6g}", SOURCES=decks.source_lines(sources, first.supply),
        T_SINK=f"{SINK_START:.6g}", T_SINK_ON=f"{SINK_START + 20e-12:.6g}", SINK=f"{SINK:.6g}",
        CONTROL="\n".join(control)))
    blocks.run("bitline_load", text)

    loads = {}
    for point in blocks.points:
        data = blocks.table(f"bitline_load_{point.index}.txt", ["time", "level"])
        time, level = data["time"], data["level"]
        before = time < SINK_START - 10e-12
        if np.count_nonzero(before) < 2:
            raise BlockError("bitline run has no points before the current starts")
        start = float(level[before][-1])
        if abs(start - point.supply) > 0.2:
            raise BlockError(f"bitline sits at {start:.3f} V after precharge at {point.supply:.2f} V")
        after = time >= SINK_START
        capacitance = bitline.capacitance_from_discharge(time[after], level[after], SINK,
                                                         start - 0.02, 0.1)
        loads[point.supply] = (capacitance, start)
    return loads


# ----------------------------------------------------------------------------
# 4. Wordline to SE through the replica
# ----------------------------------------------------------------------------

@dataclass
class Interval:
    interval: float
    time: np.ndarray
    enable: np.ndarray
    enable_b: np.ndarray


def intervals(blocks, rails):
    first = blocks.points[0]
    root = blocks.setting.root
    wires = decks.hier_lines(root, "array", r"^(Cwl0|Crwl|Crwlc)\s")
    seb_wire = decks.hier_lines(root, "array", r"^Cseb\s")

    def low_level(supply):
        point = next(point for point in blocks.points if point.supply == supply)
        return [(0.0, supply if point.low_range else 0.0)]

    sources = [Source("sup", "vdd", held(1), 1),
               Source("wlen", "wlen_n", step(1, 0, WORDLINE_START)),
               Source("pch", "pchg_n", step(0, 1, WORDLINE_START - 0.5e-9)),
               Source("read", "read_l", held(1)),
               Source("low", "low_latch", low_level),
               Source("idle", "idle", held(1)),
               Source("sbl", "sbl", held(1)),
               Source("sblb", "sblb", held(1, -0.1))]
    control = prologue(["wl0", "se", "seb", "bl", "blb"])
    for point in blocks.points:
        control += [decks.alter_lines(sources, point.supply),
                    f"alter vrail dc = {rails[point.supply]:.6g}",
                    f"tran 25p {WORDLINE_START + INTERVAL_WINDOW:.6g}",
                    f"meas tran t_wl when v(wl0)={point.half:.6g} rise=1",
                    f"meas tran t_se when v(se)={point.half:.6g} rise=1",
                    "let interval = t_se - t_wl",
                    f'echo "interval_s_{point.index} = $&interval"',
                    f'echo "wordline_s_{point.index} = $&t_wl"',
                    "let enable = v(se)",
                    "let enable_b = v(seb)",
                    f"wrdata interval_{point.index}.txt enable enable_b",
                    "destroy all"]
    text = decks.fill("interval", blocks.values(
        RAIL=f"{rails[first.supply]:.6g}", SOURCES=decks.source_lines(sources, first.supply),
        WORDLINE_WIRE="\n".join(line.replace("VSS", "0").lower() for line in wires),
        SEB_WIRE="\n".join(line.replace("SEB", "seb").replace("VSS", "0") for line in seb_wire),
        LOW_NODE=blocks.bitcell.left, HIGH_NODE=blocks.bitcell.right,
        ROW_CELL="\n".join(blocks.bitcell.lumped("row_cell", decks.ROWS - 1)),
        SENSE_LOAD=decks.sense_load(), CONTROL="\n".join(control)))
    result = blocks.run("interval", text)

    found = {}
    for point in blocks.points:
        interval = result.figure(f"interval_s_{point.index}")
        start = result.figure(f"wordline_s_{point.index}")
        if not 0 < interval < INTERVAL_WINDOW:
            raise BlockError(f"wordline to SE is {interval * 1e9:.3f} ns at {point.supply:.2f} V")
        data = blocks.table(f"interval_{point.index}.txt", ["time", "enable", "enable_b"])
        found[point.supply] = Interval(interval, data["time"] - start, data["enable"], data["enable_b"])
    return found


# ----------------------------------------------------------------------------
# 5. Sense-node split under the predicted bitline
# ----------------------------------------------------------------------------

def shifted(time, values, origin, before):
    """Waveform moved so that time zero lands at origin, from before on."""
    keep = time >= -before
    time, values = thin(time[keep] + origin, values[keep])
    return np.concatenate(([0.0], time)), np.concatenate(([values[0]], values))


def sense_nodes(blocks, rails, loads, predictions, found):
    """Sense-amplifier split when SE crosses half supply, reading a 0."""
    first = blocks.points[0]
    control = prologue(["se", "bl", "blb", "xcol.sap", "xcol.san"])
    for point in blocks.points:
        start = loads[point.supply][1]
        time, level = predictions[point.supply]
        time, level = thin(time + SENSE_START, level)
        bl_time = np.concatenate(([0.0], time))
        bl_level = np.concatenate(([start], level))
        timing = found[point.supply]
        se_time, se_level = shifted(timing.time, timing.enable, SENSE_START, SENSE_START * 0.9)
        seb_time, seb_level = shifted(timing.time, timing.enable_b, SENSE_START, SENSE_START * 0.9)
        stop = min(bl_time[-1], se_time[-1])
        control += [f"alter vsup dc = {point.supply:.6g}",
                    f"alter vrail dc = {rails[point.supply]:.6g}",
                    f"alter vblb dc = {start:.6g}",
                    f"alter vpch dc = {point.supply:.6g}",
                    f"alter vidle dc = {point.supply:.6g}",
                    f"alter @vbl[pwl] = [ {pwl_text(bl_time, bl_level)} ]",
                    f"alter @vse[pwl] = [ {pwl_text(se_time, se_level)} ]",
                    f"alter @vseb[pwl] = [ {pwl_text(seb_time, seb_level)} ]",
                    f"tran 5p {stop:.6g} 0 10p",
                    f"meas tran t_se when v(se)={point.half:.6g} rise=1",
                    "meas tran sap_at find v(xcol.sap) at=t_se",
                    "meas tran san_at find v(xcol.san) at=t_se",
                    "meas tran bl_at find v(bl) at=t_se",
                    "meas tran blb_at find v(blb) at=t_se",
                    "let sense = san_at - sap_at",
                    "let split = blb_at - bl_at",
                    f'echo "sense_split_v_{point.index} = $&sense"',
                    f'echo "bitline_split_v_{point.index} = $&split"',
                    "destroy all"]
    text = decks.fill("sense_node", blocks.values(
        SUPPLY=f"{first.supply:.6g}", RAIL=f"{rails[first.supply]:.6g}",
        CONTROL="\n".join(control)))
    result = blocks.run("sense_node", text)
    return {point.supply: (result.figure(f"sense_split_v_{point.index}"),
                           result.figure(f"bitline_split_v_{point.index}"))
            for point in blocks.points}


# ----------------------------------------------------------------------------
# 6. Sense-amplifier offset over mismatch
# ----------------------------------------------------------------------------

def offsets(blocks, loads, found):
    """Input offset of each amplifier by bisection, positive when BL must sit lower."""
    first = blocks.points[0]
    capacitance = bitline.mean_capacitance(loads[first.supply][0], first.supply, 0.0)
    lines = []
    for k in range(SAMPLES):
        lines += [f"Vbl{k}  bl{k}_src  0  {first.supply:.6g}",
                  f"Rbl{k}  bl{k}_src  bl{k}  500",
                  f"Cbl{k}  bl{k}  0  {capacitance:.4g}",
                  f"Vblb{k} blb{k}_src 0  {first.supply:.6g}",
                  f"Rblb{k} blb{k}_src blb{k} 500",
                  f"Cblb{k} blb{k} 0  {capacitance:.4g}",
                  f"XSA{k} bl{k} blb{k} se sap{k} san{k} vdd 0 sense_amp"]

    saves = [f"sap{k}" for k in range(SAMPLES)] + [f"san{k}" for k in range(SAMPLES)]
    control = prologue(saves)
    for point in blocks.points:
        timing = found[point.supply]
        se_time, se_level = shifted(timing.time - timing.interval, timing.enable, SENSE_AT, SENSE_AT * 0.9)
        seb_time, seb_level = shifted(timing.time - timing.interval, timing.enable_b, SENSE_AT, SENSE_AT * 0.9)
        control += [f"alter vsup dc = {point.supply:.6g}",
                    f"alter @vse[pwl] = [ {pwl_text(se_time, se_level)} ]",
                    f"alter @vseb[pwl] = [ {pwl_text(seb_time, seb_level)} ]",
                    "setplot const",
                    f"let low = unitvec({SAMPLES}) * -{OFFSET_WINDOW}",
                    f"let high = unitvec({SAMPLES}) * {OFFSET_WINDOW}",
                    f"let decided = unitvec({SAMPLES})",
                    f"let gap = unitvec({SAMPLES})",
                    "let widest_gap = 0",
                    "let step = 0",
                    f"while step < {OFFSET_STEPS}",
                    "let middle = (low + high) / 2",
                    "let bl_drop = middle * (middle gt 0)",
                    "let blb_drop = -middle * (middle lt 0)"]
        for k in range(SAMPLES):
            control += [f"alter vbl{k} dc = {point.supply:.6g} - bl_drop[{k}]",
                        f"alter vblb{k} dc = {point.supply:.6g} - blb_drop[{k}]"]
        # the latch regenerates more slowly at a lower supply, so the run grows
        stop = SENSE_AT + (SENSE_END - SENSE_AT) * (REFERENCE_SUPPLY / point.supply) ** 3
        control += [f"tran 20p {stop:.6g}", "let last = length(v(sap0)) - 1"]
        for k in range(SAMPLES):
            control += [f"let const.decided[{k}] = v(sap{k})[last] lt v(san{k})[last]",
                        f"let const.gap[{k}] = abs(v(sap{k})[last] - v(san{k})[last])"]
        control += ["setplot const", "destroy all",
                    "let high = decided * middle + (1 - decided) * high",
                    "let low = decided * low + (1 - decided) * middle",
                    "let typical = mean(gap)",
                    "let widest_gap = widest_gap * (widest_gap gt typical) + typical * (widest_gap le typical)",
                    "let step = step + 1",
                    "end",
                    "let offset = (low + high) / 2",
                    f'echo "offset_gap_{point.index} = $&widest_gap"']
        for k in range(SAMPLES):
            control += [f"let offset_{k} = offset[{k}]",
                        f'echo "offset_{point.index}_{k} = $&offset_{k}"']
    text = decks.fill("offset", blocks.values(
        SUPPLY=f"{first.supply:.6g}", AMPLIFIERS="\n".join(lines), CONTROL="\n".join(control)))
    result = blocks.run("offset", text)

    found_offsets = {}
    for point in blocks.points:
        # Near its offset a latch is still regenerating when the run ends, and
        # only the sign of its nodes counts. The early steps, 50 mV and more
        # from most offsets, show that SE fired and the latches move apart.
        # At 1.10 V and ss they reach only 265 mV on average in the run.
        gap = result.figure(f"offset_gap_{point.index}")
        if gap < point.supply / 8:
            raise BlockError(f"the sense amplifiers at {point.supply:.2f} V never end a run "
                             f"more than {gap * 1e3:.0f} mV apart on average")
        values = np.array([result.figure(f"offset_{point.index}_{k}") for k in range(SAMPLES)])
        edge = OFFSET_WINDOW * (1 - 2.0 ** (1 - OFFSET_STEPS))
        if np.any(np.abs(values) >= edge):
            raise BlockError(f"an offset at {point.supply:.2f} V reached the search window "
                             f"of +-{OFFSET_WINDOW * 1e3:.0f} mV")
        found_offsets[point.supply] = values
    return found_offsets


# ----------------------------------------------------------------------------
# 7. Read noise margin over mismatch, fresh and shifted
# ----------------------------------------------------------------------------

def noise_margins(blocks, rails, margin):
    """Largest-square margin of each cell, fresh and with the pull-ups shifted."""
    first = blocks.points[0]
    halves = []
    for k in range(SAMPLES):
        for side in ("left", "right"):
            halves += blocks.bitcell.half_cell(side, k, f"{side}{k}", "in", "in_pu",
                                               "pre", "wl", "rail", "0")
    names = [f"{side}{k}" for k in range(SAMPLES) for side in ("left", "right")]
    control = prologue(names)
    for point in blocks.points:
        rail = rails[point.supply]
        for label, shift in (("fresh", 0.0), ("eol", PULL_UP_SHIFT)):
            control += [f"alter vrail dc = {rail:.6g}",
                        f"alter vwl dc = {point.supply:.6g}",
                        f"alter vpre dc = {point.supply:.6g}",
                        f"alter vshift dc = {shift:.6g}",
                        f"dc vin 0 {rail:.6g} {MARGIN_STEP:.6g}",
                        f"wrdata noise_margin_{point.index}_{label}.txt {' '.join(names)}",
                        "destroy all"]
    text = decks.fill("noise_margin", blocks.values(
        SUPPLY=f"{first.supply:.6g}", RAIL=f"{rails[first.supply]:.6g}",
        HALVES="\n".join(halves), CONTROL="\n".join(control)))
    blocks.run("noise_margin", text)

    margins = {}
    for point in blocks.points:
        rail = rails[point.supply]
        both = []
        for label in ("fresh", "eol"):
            data = blocks.table(f"noise_margin_{point.index}_{label}.txt", ["v-sweep"] + names)
            both.append(np.array([margin(data["v-sweep"], data[f"left{k}"], data[f"right{k}"], rail)
                                  for k in range(SAMPLES)]))
        margins[point.supply] = tuple(both)
    return margins


# ----------------------------------------------------------------------------
# 8. Spread of the cell read current
# ----------------------------------------------------------------------------

def cell_spread(blocks, rails):
    first = blocks.points[0]
    left, right = blocks.bitcell.left, blocks.bitcell.right
    lines = []
    for k in range(SAMPLES):
        lines += [f"Vbl{k} bl{k} 0 {first.supply:.6g}",
                  f"Xcell{k} bl{k} blb wl rail 0 bitcell",
                  f".nodeset v(xcell{k}.{left})=0 v(xcell{k}.{right})={rails[first.supply]:.6g}"]
    names = [f"current{k}" for k in range(SAMPLES)]
    control = prologue([f"vbl{k}#branch" for k in range(SAMPLES)])
    for point in blocks.points:
        control += [f"alter vrail dc = {rails[point.supply]:.6g}",
                    f"alter vwl dc = {point.supply:.6g}",
                    f"alter vblb dc = {point.supply:.6g}"]
        control += [f"alter vbl{k} dc = {point.supply:.6g}" for k in range(SAMPLES)]
        control += ["dc vdummy 0 0 1"]
        control += [f"let current{k} = -i(vbl{k})" for k in range(SAMPLES)]
        control += [f"wrdata cell_spread_{point.index}.txt {' '.join(names)}", "destroy all"]
    text = decks.fill("cell_spread", blocks.values(
        SUPPLY=f"{first.supply:.6g}", RAIL=f"{rails[first.supply]:.6g}",
        CELLS="\n".join(lines), CONTROL="\n".join(control)))
    blocks.run("cell_spread", text)

    spreads = {}
    for point in blocks.points:
        data = blocks.table(f"cell_spread_{point.index}.txt", names, rows=1)
        values = np.array([data[name][0] for name in names])
        if np.any(values <= 0):
            raise BlockError(f"a cell at {point.supply:.2f} V reads no current")
        spreads[point.supply] = values
    return spreads


# ----------------------------------------------------------------------------
# Whole macro, mismatch off
# ----------------------------------------------------------------------------

def read_cycle():
    """Index of the one read in the split schedule."""
    bench = str(Path(__file__).resolve().parents[1] / "benches")
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import pattern

    reads = [index for index, cycle in enumerate(pattern.SCHEDULES["split"]) if cycle.kind == "read"]
    if len(reads) != 1:
        raise BlockError(f"the split schedule has {len(reads)} reads, one is expected")
    return reads[0], pattern.SCHEDULES["split"][reads[0]].expect, pattern.BITS


def macro_split_deck(setting):
    """The split bench as it stands, with the header, the netlist and no mismatch.

    The run stops when the clock falls in the read, since the split is taken
    at SE and the idle cycles after it cost a third of the run.
    """
    root = Path(setting.root)
    hier = setting.folder / "hier"
    hier.mkdir(exist_ok=True)
    for name in ("macro", "column", "array"):
        shutil.copy(root / "cells" / "hier" / f"{name}.sp", hier / f"{name}.sp")
    sequencer = (root / "cells" / "hier" / "sequencer.sp").read_text()
    if "$ROOT" not in sequencer:
        raise BlockError("cells/hier/sequencer.sp names no $ROOT path")
    (hier / "sequencer.sp").write_text(sequencer.replace("$ROOT", str(root)))

    index, _, _ = read_cycle()
    lines = (root / "benches" / "split.sp").read_text().splitlines()
    out = ["model split: whole macro, mismatch off",
           f".include {setting.header}", f".include {setting.netlist}"]
    skip = 0
    stops = 0
    for line in lines[1:]:
        if skip:
            skip -= 1
            continue
        if line.startswith("* Mismatch on every device"):
            out.pop()
            skip = 2
            continue
        if line.strip().lower().startswith(".param mc_mm_switch"):
            raise BlockError("benches/split.sp sets mismatch outside its own section")
        if line.startswith(".include"):
            target = line.split()[1]
            if target.endswith("macro.sp"):
                line = ".include hier/macro.sp"
            else:
                line = f".include {root / 'benches' / target}"
        if line.startswith(".tran"):
            words = line.split()
            if len(words) != 5 or words[2] != "{tend}":
                raise BlockError(f"benches/split.sp: unexpected run line {line!r}")
            words[2] = f"{{t0+{index}*tcyc+thigh}}"
            line = " ".join(words)
            stops += 1
        out.append(line)
    if stops != 1:
        raise BlockError(f"benches/split.sp has {stops} run lines, one is expected")
    return "\n".join(out) + "\n"


def macro_split_start(setting):
    if not (Path(setting.root) / "build" / "rtl" / "sequencer.vvp").exists():
        raise BlockError("build/rtl/sequencer.vvp is missing (make rtl)")
    return spice.Run(setting.folder, "split", macro_split_deck(setting)).start()


def signed_splits(vectors, index, expect, bits):
    """BL - BLB of every column when SE first crosses half supply after the
    read edge, positive when the column splits the way that its bit must."""
    bench = str(Path(__file__).resolve().parents[1] / "benches")
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import measure
    import rawfile

    names = ["time", "clk", "vsup", "se"] + [f"bl{bit}" for bit in range(bits)] + \
        [f"blb{bit}" for bit in range(bits)]
    try:
        waves = rawfile.select(vectors, names)
    except rawfile.RawFileError as error:
        raise BlockError(f"split run: {error}") from None
    time = waves["time"]
    level = 0.5 * measure.mean(time, waves["vsup"])
    if not level > 0:
        raise BlockError("split run has no supply")
    edges = measure.crossings(time, waves["clk"], level, rising=True)
    if len(edges) != index + 1:
        raise BlockError(f"split run has {len(edges)} rising clock edges, {index + 1} expected")
    fire = measure.crossings(time, waves["se"], level, rising=True, start=edges[index])
    if fire.size == 0:
        raise BlockError("se never rises in the read")
    splits = []
    for bit in range(bits):
        sign = 1.0 if expect >> bit & 1 else -1.0
        difference = waves[f"bl{bit}"] - waves[f"blb{bit}"]
        splits.append(sign * measure.value_at(time, difference, fire[0]))
    return np.array(splits)


def macro_split_result(run, setting):
    bench = str(Path(setting.root) / "benches")
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import rawfile

    run.wait()
    try:
        vectors = rawfile.read(setting.folder / "split.raw")
    except rawfile.RawFileError as error:
        raise BlockError(f"split run: {error}") from None
    return signed_splits(vectors, *read_cycle())
