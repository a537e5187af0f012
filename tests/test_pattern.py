# ============================================================================
# test_pattern.py : tests of the bench schedules and stimulus
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern  # noqa: E402

TIMING = {"t0": 2e-9, "tcyc": 10e-9, "thigh": 5e-9, "tlong": 40e-9, "tlow": 5e-9, "tin": 0.15e-9}
VDD = 1.8
LOW_RANGE = 1


# ----------------------------------------------------------------------------
# Data words and schedules
# ----------------------------------------------------------------------------

def test_unique_words_are_distinct():
    words = [pattern.unique_word(address) for address in range(16)]
    assert len(set(words)) == 16
    assert words[0] == 0xF0F0
    assert words[5] == 0xA5A5
    assert words[15] == 0x0F0F


def test_checkerboard():
    assert [pattern.checkerboard(address) for address in range(4)] == [0xAAAA, 0x5555] * 2
    assert pattern.invert(0xAAAA) == 0x5555


@pytest.mark.parametrize("bench", sorted(pattern.SCHEDULES))
def test_expected_words_follow_write_history(bench):
    memory = {}
    reads = 0
    for cycle in pattern.SCHEDULES[bench]:
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert cycle.expect == memory[cycle.address]
            reads += 1
    assert reads > 0


def test_march_order():
    cycles = pattern.SCHEDULES["march"]
    assert len(cycles) == 100
    assert [cycle.kind for cycle in cycles[:3]] == ["reset", "reset", "idle"]
    assert cycles[-1].kind == "idle"

    words = list(range(16))
    steps = [(cycle.kind, cycle.address) for cycle in cycles[3:-1]]
    expected = [("write", a) for a in words]
    expected += [step for a in words for step in (("read", a), ("write", a))]
    expected += [step for a in reversed(words) for step in (("read", a), ("write", a))]
    expected += [("read", a) for a in words]
    assert steps == expected

    writes = [(cycle.address, cycle.data) for cycle in cycles if cycle.kind == "write"]
    assert writes[:16] == [(a, pattern.unique_word(a)) for a in words]
    assert writes[16:32] == [(a, pattern.checkerboard(a)) for a in words]
    assert writes[32:] == [(a, pattern.checkerboard(a) ^ 0xFFFF) for a in reversed(words)]

    reads = [cycle.expect for cycle in cycles if cycle.kind == "read"]
    assert reads[:16] == [pattern.unique_word(a) for a in words]
    assert reads[16:32] == [pattern.checkerboard(a) for a in reversed(words)]
    assert reads[32:] == [pattern.checkerboard(a) ^ 0xFFFF for a in words]


def read_errors(cycles, row_of):
    """Words read wrong from a memory whose decoder sends address a to row_of(a)."""
    rows = {}
    errors = 0
    for cycle in cycles:
        if cycle.kind == "write":
            rows[row_of(cycle.address)] = cycle.data
        elif cycle.kind == "read":
            errors += rows.get(row_of(cycle.address)) != cycle.expect
    return errors


def test_march_passes_a_good_decoder():
    assert read_errors(pattern.SCHEDULES["march"], lambda address: address) == 0


@pytest.mark.parametrize("lost", range(16))
def test_march_catches_two_addresses_on_one_row(lost):
    # every other address in turn takes the lost address's row, in both orders
    for other in range(16):
        if other != lost:
            row_of = lambda address: other if address == lost else address
            assert read_errors(pattern.SCHEDULES["march"], row_of) > 0, (lost, other)


def test_range_change_order():
    cycles = pattern.SCHEDULES["range_change"]
    changes = [(index, cycle.kind, cycle.range, cycle.supply)
               for index, cycle in enumerate(cycles) if cycle.range is not None]
    assert changes == [(6, "idle", 0, "vdd_normal"), (10, "idle", 1, "vdd")]
    levels = [row["RANGE"] for row in pattern.pin_levels(cycles)]
    assert levels[:6] == [1] * 6 and levels[6:10] == [0] * 4 and levels[10:] == [1] * 6
    kinds = [cycle.kind for cycle in cycles]
    assert kinds[3:6] == ["write", "write", "read"] and "read" in kinds[7:10] and "read" in kinds[11:]


def test_range_change_only_before_idle():
    schedule = pattern.Schedule()
    schedule.cycles.append(pattern.Cycle("read", 1, expect=0, range=1))
    with pytest.raises(ValueError, match="idle"):
        pattern.pin_levels(schedule.cycles)


def test_holdtime_toggles_every_input():
    cycles = pattern.SCHEDULES["holdtime"]
    table = pattern.pin_levels(cycles)
    accesses = [index for index, cycle in enumerate(cycles) if cycle.kind in ("read", "write")]
    first, second = table[accesses[0]], table[accesses[1]]
    for pin in pattern.ADDRESS_PINS + pattern.DATA_PINS:
        assert first[pin] != second[pin], pin
    wen = [table[index]["WEN"] for index in accesses]
    assert 0 in wen[:2] and wen[2] == 1 and wen[3] == 0


def test_split_and_hold_order():
    kinds = [cycle.kind for cycle in pattern.SCHEDULES["split"]]
    assert kinds == ["reset", "reset", "idle", "write", "read", "idle"]

    cycles = pattern.SCHEDULES["hold"]
    steps = [(cycle.kind, cycle.address, cycle.long) for cycle in cycles[3:8]]
    assert steps == [("write", 2, False), ("write", 9, False), ("read", 2, True),
                     ("idle", 0, False), ("write", 12, True)]
    assert cycles[5].expect == 0x5555
    assert cycles[4].data == cycles[7].data == 0xAAAA


def test_read_before_write_raises():
    schedule = pattern.Schedule()
    schedule.write(1, 0x1234)
    with pytest.raises(ValueError):
        schedule.read(2)


def test_time_expressions():
    edges, end = pattern.edge_instants(pattern.SCHEDULES["march"])
    assert edges[12].shifted(300).expression() == "{t0+12*tcyc+0.3n}"
    assert edges[0].shifted(-50).expression() == "{t0-0.05n}"
    assert end.expression() == "{t0+100*tcyc}"

    edges, _ = pattern.edge_instants(pattern.SCHEDULES["holdtime"])
    assert edges[2].plus("tin").shifted(-50).expression() == "{t0+2*tcyc+tin-0.05n}"

    edges, end = pattern.edge_instants(pattern.SCHEDULES["hold"])
    assert edges[7].expression() == "{t0+6*tcyc+tlong+tlow}"
    assert end.value(TIMING) == pytest.approx(2e-9 + 8 * 10e-9 + 2 * 45e-9)


# ----------------------------------------------------------------------------
# Generated includes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(pattern.SCHEDULES))
def test_include_is_up_to_date(bench):
    text = pattern.stimulus_path(bench).read_text()
    assert text == pattern.render(bench)
    assert text.startswith("* Generated by benches/pattern.py. Do not edit")


def test_generator_check_passes():
    assert pattern.main(["--check"]) == 0


def evaluate(text):
    expression = text.strip("{}")
    expression = re.sub(r"(\d+(?:\.\d+)?)([np])\b",
                        lambda match: match.group(1) + {"n": "e-9", "p": "e-12"}[match.group(2)],
                        expression)
    names = dict(TIMING, vdd=VDD, low_range=LOW_RANGE)
    return float(eval(expression, {"__builtins__": {}}, names))


def sources(bench):
    """Every PWL source of an include, as node name to (times, values)."""
    text = pattern.stimulus_path(bench).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^V(\w+)_src (\w+)_src 0 PWL\(([^)]*)\)", joined, re.MULTILINE):
        tokens = match.group(3).split()
        times = np.array([evaluate(token) for token in tokens[0::2]])
        values = np.array([evaluate(token) for token in tokens[1::2]])
        assert np.all(np.diff(times) > 0), match.group(1)
        found[match.group(2)] = (times, values)
        assert f"R{match.group(1)} {match.group(2)}_src {match.group(2)} 500" in text
    return found


def crossing_times(times, values, rising):
    level = VDD / 2
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return times[index] + (level - values[index]) * (times[index + 1] - times[index]) \
        / (values[index + 1] - values[index])


@pytest.mark.parametrize("bench", sorted(pattern.SCHEDULES))
def test_include_drives_the_schedule(bench):
    cycles = pattern.SCHEDULES[bench]
    found = sources(bench)
    assert sorted(found) == sorted(pin.lower() for pin in pattern.PINS)

    # Clock edges
    edges, _ = pattern.edge_times(cycles, TIMING)
    times, values = found["clk"]
    np.testing.assert_allclose(crossing_times(times, values, True), edges, rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossing_times(times, values, False),
                               pattern.fall_times(cycles, TIMING), rtol=0, atol=1e-15)

    # Inputs around every edge, and where the bench moves RANGE
    swept = bench in pattern.SWEPT_HOLD
    delay = TIMING["tin"] if swept else 0.3e-9
    for edge, levels in zip(edges, pattern.pin_levels(cycles)):
        for pin, level in levels.items():
            if level is None:
                continue
            times, values = found[pin.lower()]
            for offset in (-0.2e-9, 0.0, delay - 0.06e-9):
                assert np.interp(edge + offset, times, values) == pytest.approx(level * VDD)
        if levels["RANGE"] is None:
            times, values = found["range"]
            assert np.interp(edge, times, values) == pytest.approx(LOW_RANGE * VDD)

    # Input changes at the hold delay after an edge
    for pin in pattern.PINS[2:]:
        times, values = found[pin.lower()]
        for time in crossing_times(times, values, True).tolist() + crossing_times(times, values, False).tolist():
            assert np.min(np.abs(np.array(edges) + delay - time)) < 1e-15


def test_supply_moves_inside_the_idle_cycle():
    cycles = pattern.SCHEDULES["range_change"]
    edges, _ = pattern.edge_times(cycles, TIMING)
    points = pattern.supply_points(cycles)
    steps = [(instant.value(TIMING), level) for instant, level in points]
    assert [level for _, level in steps] == ["vdd", "vdd", "vdd_normal", "vdd_normal", "vdd"]
    for index, (start, stop) in zip((6, 10), ((1, 2), (3, 4))):
        assert edges[index] + 2e-9 == pytest.approx(steps[start][0]) and steps[stop][0] < edges[index + 1]
    assert "Vsup vsup 0 PWL(" in pattern.stimulus_path("range_change").read_text()
    assert "Vsup" not in pattern.stimulus_path("march").read_text()


def test_pin_levels_of_cycles():
    table = pattern.pin_levels(pattern.SCHEDULES["split"])
    write, read = table[3], table[4]
    assert (write["CEN"], write["WEN"], write["RST_N"]) == (0, 0, 1)
    assert [write[f"A{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [write[f"D{bit}"] for bit in range(16)] == [1, 0] * 8
    assert (read["CEN"], read["WEN"]) == (0, 1)
    assert read["D0"] == 1 and table[0]["RST_N"] == 0 and table[2]["CEN"] == 1
