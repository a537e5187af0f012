# ============================================================================
# test_cycles.py : tests of the cycles bench figures on known waveforms
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import cycles  # noqa: E402
import cycles_stimulus  # noqa: E402
from test_measure import NS, VSUP, Signal, clock, constant, sampled  # noqa: E402
from test_rawfile import write_raw  # noqa: E402

SCHEDULE = cycles_stimulus.SCHEDULE
ACCESSES = [index for index, cycle in enumerate(SCHEDULE) if cycle.kind in ("read", "write")]
READS = [index for index, cycle in enumerate(SCHEDULE) if cycle.kind == "read"]
PS = 1e-12


# ----------------------------------------------------------------------------
# Waveforms of the schedule
# ----------------------------------------------------------------------------

def cycles_vectors(gap=lambda access: 80 * PS, bumps=(), stuck=None, drop=None):
    """PCHG_N rises 0.4 ns after each access edge and the wordline gap(access)
    later. Each bump (cycle, name, level) lifts one bitline late in that cycle
    of the schedule, or 1 ns before the first edge when cycle is None."""
    clk, edges, end = clock(SCHEDULE)
    pchg_n = Signal()
    q = [Signal() for _ in range(16)]
    wl = [Signal() for _ in range(16)]
    bitlines = {f"{side}{bit}": Signal(VSUP) for side in ("bl", "blb") for bit in range(16)}

    for cycle_index, name, level in bumps:
        if cycle_index is None:
            bitlines[name].pulse(edges[0] - 1.2 * NS, edges[0] - 0.9 * NS, level)

    access = 0
    for index, (cycle, edge) in enumerate(zip(SCHEDULE, edges)):
        if cycle.kind in ("read", "write"):
            release = edge + 0.4 * NS
            rise = release + gap(access)
            pchg_n.pulse(release, edge + 4 * NS, VSUP)
            wl[cycle.address].pulse(rise, edge + 3 * NS, VSUP)
            access += 1
        for cycle_index, name, level in bumps:
            if cycle_index == index:
                bitlines[name].pulse(edge + 3.5 * NS, edge + 3.8 * NS, level)
        if cycle.kind == "read":
            for bit in range(16):
                target = VSUP * (cycle.expect >> bit & 1)
                if bit != stuck and q[bit].level != target:
                    q[bit].ramp(edge + 2 * NS, target)

    signals = {"clk": clk, "vsup": constant(VSUP), "pchg_n": pchg_n}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"wl{row}": wl[row] for row in range(16)})
    signals.update(bitlines)
    if drop is not None:
        del signals[drop]
    return sampled(signals, end)


def worst_at(order, count):
    return 0 if order == "first" else count - 1


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_schedule_covers_both_values_and_write_after_read():
    kinds = [cycle.kind for cycle in SCHEDULE]
    assert any(first == "read" and second == "write" for first, second in zip(kinds, kinds[1:]))
    words = [SCHEDULE[index].expect for index in READS]
    assert all(earlier ^ later == 0xFFFF for earlier, later in zip(words, words[1:]))


def test_clean_run():
    figures = cycles.cycles(cycles_vectors())
    assert figures["errors"] == 0
    assert figures["bitline_max_v"] == pytest.approx(VSUP, abs=1e-9)
    assert figures["pchg_to_wl_ps"] == pytest.approx(80.0, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_gap_is_the_shortest_access(order):
    worst = worst_at(order, len(ACCESSES))
    figures = cycles.cycles(cycles_vectors(gap=lambda access: 35 * PS if access == worst else 150 * PS))
    assert figures["pchg_to_wl_ps"] == pytest.approx(35.0, abs=1e-3)


def test_wordline_ahead_of_precharge_is_negative():
    figures = cycles.cycles(cycles_vectors(gap=lambda access: -60 * PS if access == 2 else 100 * PS))
    assert figures["pchg_to_wl_ps"] == pytest.approx(-60.0, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("name", ["bl0", "blb15"])
def test_bitline_max_is_the_highest(order, name):
    worst = ACCESSES[worst_at(order, len(ACCESSES))]
    figures = cycles.cycles(cycles_vectors(bumps=[(worst, name, VSUP + 0.27)]))
    assert figures["bitline_max_v"] == pytest.approx(VSUP + 0.27, abs=1e-9)


def test_bitline_max_counts_idle_cycles():
    # Precharge turn-off lifts the bitlines in every cycle, access or not.
    idle = [index for index, cycle in enumerate(SCHEDULE) if cycle.kind not in ("read", "write")]
    for index in (idle[0], idle[-1]):
        figures = cycles.cycles(cycles_vectors(bumps=[(index, "blb3", VSUP + 0.09)]))
        assert figures["bitline_max_v"] == pytest.approx(VSUP + 0.09, abs=1e-9)


def test_bitline_max_ignores_the_start_before_the_first_edge():
    figures = cycles.cycles(cycles_vectors(bumps=[(None, "bl7", VSUP + 0.5)]))
    assert figures["bitline_max_v"] == pytest.approx(VSUP, abs=1e-9)


def test_bitline_max_takes_the_higher_of_two_bumps():
    first, last = ACCESSES[0], ACCESSES[-1]
    for low, high in ((first, last), (last, first)):
        vectors = cycles_vectors(bumps=[(low, "bl2", VSUP + 0.04), (high, "blb9", VSUP + 0.07)])
        assert cycles.cycles(vectors)["bitline_max_v"] == pytest.approx(VSUP + 0.07, abs=1e-9)


def test_stuck_bit_counts_every_read():
    # Bit 1 reads 1, 0, 1. Held low, it is wrong in the first read by level
    # and in the others by the edge that never comes.
    assert [SCHEDULE[index].expect >> 1 & 1 for index in READS] == [1, 0, 1]
    figures = cycles.cycles(cycles_vectors(stuck=1))
    assert figures["errors"] == len(READS)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pchg_n", "wl5", "blb7", "q0"])
def test_missing_vector_fails(name):
    with pytest.raises(Exception):
        cycles.cycles(cycles_vectors(drop=name))


def test_wordline_that_never_rises_fails():
    vectors = cycles_vectors()
    vectors["wl10"][:] = 0.0
    with pytest.raises(cycles.MeasureError):
        cycles.cycles(vectors)


def test_precharge_that_never_releases_fails():
    vectors = cycles_vectors()
    vectors["pchg_n"][:] = 0.0
    with pytest.raises(cycles.MeasureError):
        cycles.cycles(vectors)


def test_missing_clock_edge_fails():
    vectors = cycles_vectors()
    keep = vectors["time"] < vectors["time"][-1] * 0.8
    with pytest.raises(cycles.MeasureError):
        cycles.cycles({name: values[keep] for name, values in vectors.items()})


def test_command_prints_figures(tmp_path, capsys):
    path = write_raw(tmp_path / "cycles.raw", cycles_vectors())
    assert cycles.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert lines["errors"] == "0"
    assert float(lines["pchg_to_wl_ps"]) == pytest.approx(80.0, abs=1e-2)


def test_command_fails_on_a_missing_file(tmp_path):
    assert cycles.main([str(tmp_path / "cycles.raw")]) == 1


def test_command_fails_on_a_missing_vector(tmp_path):
    path = write_raw(tmp_path / "cycles.raw", cycles_vectors(drop="pchg_n"))
    assert cycles.main([str(path)]) == 1


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "cycles.raw"
    path.write_bytes(b"Title: cycles\nNo. Variables: many\n")
    assert cycles.main([str(path)]) == 1


def test_command_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cycles.main([]) == 1
