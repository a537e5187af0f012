# ============================================================================
# test_replica_column.py : replica column netlist and its generator
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import gen_replica_column as generator  # noqa: E402
import gen_row_decoder as decoder  # noqa: E402


def devices(text):
    """MOSFET lines as (name, drain, gate, source, model), inside the subcircuit."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].upper().startswith("X") and len(fields) >= 6:
            found.append((fields[0], fields[1], fields[2], fields[3], fields[5]))
    return found


@pytest.fixture(scope="module")
def netlist():
    return devices((ROOT / "cells/replica_column.sp").read_text())


def test_every_wordline_meets_a_data_rows_gates(netlist):
    for wordline in ("RWL", "RWLC"):
        assert sum(1 for device in netlist if device[2] == wordline) == 8


def test_counts_are_two_low_and_four_normal(netlist):
    every = {source for _, drain, gate, source, _ in netlist if drain == "RBL" and gate == "RWL"}
    normal = {source for _, drain, gate, source, _ in netlist if drain == "RBL" and gate == "RWLC"}
    assert len(every) == 2
    assert len(every | normal) == 4
    assert not every & normal


def test_no_cell_on_a_wordline_can_pull_rbl_up(netlist):
    opened = {source for _, drain, gate, source, _ in netlist
              if drain == "RBL" and gate in ("RWL", "RWLC")}
    for node in opened:
        pulls = [(gate, model) for _, drain, gate, source, model in netlist if drain == node]
        assert ("VDDA", "sky130_fd_pr__nfet_01v8") in pulls
        assert ("VDDA", "sky130_fd_pr__pfet_01v8") in pulls


def test_range_latch_stays_out_of_the_column(netlist):
    assert not any("LOW_N" in device for device in netlist)


def test_load_gates_follow_the_cell_count():
    assert generator.load_gates(2) == 4
    assert generator.load_gates(3) == 2
    assert generator.load_gates(0) == 8


def test_devices_reads_a_garbled_line_as_nothing():
    assert devices("* comment\nXPDL1 q1\n.ends\n") == []


def test_replica_rows_match_the_decoder_scale():
    # The decoder scales the RWL and RWLC drivers; the column must carry the same share of gates.
    assert generator.WORDLINE_GATES == round(decoder.WORDLINE_GATES * decoder.REPLICA_SCALE)
