# ============================================================================
# test_model.py : tests of the bit-fail model on known answers
# ============================================================================

import math
import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bitfail, bitline, blocks, decks, gaussian, netlist, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Gaussian tail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (1.0, 0.158655), (3.0, 1.3499e-3),
                                         (6.0, 9.866e-10), (20.0, 2.754e-89)])
def test_tail_known_values(x, expected):
    assert math.exp(gaussian.log_tail(x)) == pytest.approx(expected, rel=1e-3)


def test_tail_both_sides_of_the_series_agree():
    below = gaussian.log_tail(gaussian.SERIES_FROM - 1e-9)
    above = gaussian.log_tail(gaussian.SERIES_FROM + 1e-9)
    assert above == pytest.approx(below, rel=1e-9)


def test_tail_beyond_float_range():
    # Q(40) = 3.655e-350 and Q(100) = 1.344e-2174, phi(x) / x to within 1 / x^2
    assert gaussian.log10_tail(40.0) == pytest.approx(math.log10(3.655) - 350, abs=1e-3)
    assert gaussian.log10_tail(100.0) == pytest.approx(math.log10(1.344) - 2174, abs=1e-3)


def test_tail_below_zero_is_the_complement():
    assert math.exp(gaussian.log_tail(-3.0)) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_tail_of_nan_fails():
    with pytest.raises(gaussian.FitError):
        gaussian.log_tail(float("nan"))


@pytest.mark.parametrize("x", [-2.0, 0.5, 3.0, 4.7534, 27.7, 100.0])
def test_sigma_distance_inverts_the_tail(x):
    assert gaussian.sigma_distance(gaussian.log_tail(x)) == pytest.approx(x, abs=1e-6)


def test_sigma_distance_of_known_probabilities():
    assert gaussian.sigma_distance(math.log(1e-6)) == pytest.approx(4.7534, abs=1e-3)
    assert gaussian.sigma_distance(math.log(1.3499e-3)) == pytest.approx(3.0, abs=1e-3)
    assert gaussian.sigma_distance(-169.37 * gaussian.LN10) == pytest.approx(27.7, abs=0.1)


@pytest.mark.parametrize("log_probability", [0.0, 1.0, float("nan"), float("-inf"), -1e9])
def test_sigma_distance_fails_outside_the_tails(log_probability):
    with pytest.raises(gaussian.FitError):
        gaussian.sigma_distance(log_probability)


def test_either_combines_in_both_orders():
    first, second = math.log(1e-3), math.log(2e-4)
    expected = math.log(1 - (1 - 1e-3) * (1 - 2e-4))
    assert gaussian.log_either(first, second) == pytest.approx(expected, rel=1e-12)
    assert gaussian.log_either(second, first) == pytest.approx(expected, rel=1e-12)


def test_either_far_below_float_range_keeps_the_larger():
    small, smaller = -900.0 * gaussian.LN10, -1200.0 * gaussian.LN10
    assert gaussian.log_either(small, smaller) / gaussian.LN10 == pytest.approx(-900.0)
    assert gaussian.log_either(smaller, small) / gaussian.LN10 == pytest.approx(-900.0)


@pytest.mark.parametrize("value, text", [(-6.0, "1.00e-06"), (math.log10(3.2e-7), "3.20e-07"),
                                         (-511.5, "3.16e-512"), (-0.9999999, "1.00e-01")])
def test_scientific_text(value, text):
    assert gaussian.scientific(value) == text
    assert float(gaussian.scientific(-3.0)) == pytest.approx(1e-3)


def test_fit_of_known_samples():
    mean, sigma = gaussian.fit([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0])
    assert mean == pytest.approx(5.5)
    assert sigma == pytest.approx(3.02765, rel=1e-5)


@pytest.mark.parametrize("samples", [[1.0] * 20, [1.0, 2.0], list(range(19)) + [float("nan")]])
def test_fit_rejects_bad_samples(samples):
    with pytest.raises(gaussian.FitError):
        gaussian.fit(samples)


# ----------------------------------------------------------------------------
# Bitline discharge
# ----------------------------------------------------------------------------

def constant(value):
    return lambda level: value


def test_discharge_by_constant_current():
    # V = V0 - I t / C: 1.4 V less 50 uA over 0.2 ns on 25 fF is 1.0 V
    time, level = bitline.discharge(1.4, constant(50e-6), constant(25e-15), 0.2e-9)
    assert level[-1] == pytest.approx(1.0, abs=1e-9)
    assert np.interp(0.1e-9, time, level) == pytest.approx(1.2, abs=1e-9)


def test_discharge_through_a_resistor():
    # I = V / R gives V0 exp(-t / RC): 10 kohm on 30 fF over 0.3 ns is V0 / e
    resistance, capacitance = 10e3, 30e-15
    time, level = bitline.discharge(1.4, lambda v: v / resistance, constant(capacitance), 0.3e-9)
    assert level[-1] == pytest.approx(1.4 / math.e, rel=1e-6)


def test_split_of_a_constant_current_and_its_sensitivity():
    split, _, _ = bitfail.bitline_split(1.4, constant(50e-6), constant(25e-15), 0.2e-9, 0.0)
    assert split == pytest.approx(0.4, abs=1e-9)
    elasticity = bitfail.current_elasticity(1.4, constant(50e-6), constant(25e-15), 0.2e-9)
    assert elasticity == pytest.approx(1.0, abs=1e-6)


def test_capacitance_from_a_constant_current_ramp():
    # 40 uA into 20 fF falls at 2 V/ns
    time = np.linspace(0.0, 0.8e-9, 801)
    level = 1.5 - 2e9 * time
    table = bitline.capacitance_from_discharge(time, level, 40e-6, 1.45, 0.1)
    assert np.allclose(table.value, 20e-15, rtol=1e-6)


def test_capacitance_fails_when_the_bitline_stops_short():
    time = np.linspace(0.0, 1e-9, 101)
    level = np.maximum(1.5 - 1e9 * time, 0.8)
    with pytest.raises(bitline.BitlineError):
        bitline.capacitance_from_discharge(time, level, 40e-6, 1.45, 0.1)


def test_table_rejects_nan():
    with pytest.raises(bitline.BitlineError):
        bitline.Table([0.0, 1.0], [1.0, float("nan")], "current")


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

def test_sense_failure_takes_the_worse_polarity_of_the_offset():
    positive = bitfail.sense_failure(0.1, 0.01, 0.02, 0.0)
    negative = bitfail.sense_failure(0.1, -0.01, 0.02, 0.0)
    assert positive == negative == pytest.approx(gaussian.log_tail(4.5))
    assert bitfail.sense_failure(0.1, 0.0, 0.02, 0.0) < positive


def test_sense_failure_adds_the_split_spread():
    assert bitfail.sense_failure(0.1, 0.0, 0.03, 0.04) == pytest.approx(gaussian.log_tail(2.0))


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_vmin_interpolates_between_points_in_any_order(order):
    supplies = np.array([1.40, 1.30, 1.20, 1.10])
    log10_p = np.array([-40.0, -10.0, -4.0, -1.0])
    found, how = bitfail.vmin(supplies[order], log10_p[order])
    assert found == pytest.approx(1.30 - 0.1 * 4.0 / 6.0)
    assert how == "interpolated"


def test_vmin_stops_at_the_first_miss_from_the_top():
    found, _ = bitfail.vmin([1.40, 1.30, 1.20, 1.10], [-9.0, -5.0, -9.0, -9.0])
    assert found == pytest.approx(1.40 - 0.1 * 3.0 / 4.0)


def test_vmin_says_when_the_sweep_never_misses():
    found, how = bitfail.vmin([1.40, 1.20], [-30.0, -20.0])
    assert found == pytest.approx(1.20)
    assert "lies lower" in how


def test_vmin_fails_on_nan():
    with pytest.raises(bitfail.ModelError):
        bitfail.vmin([1.40, 1.20], [-30.0, float("nan")])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

CELL = """* test cell
.subckt bitcell BL BLB WL VDDA VSS
XPDL q  qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPDR qb q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPUL q  qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR qb q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGL BL  WL q  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPGR BLB WL qb VSS sky130_fd_pr__nfet_01v8
+ w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends bitcell
"""


def test_half_cell_follows_the_netlist():
    cell = netlist.Bitcell(CELL)
    assert (cell.left, cell.right) == ("q", "qb")
    lines = cell.half_cell("right", 7, "out", "in", "in_pu", "pre", "wl", "rail", "0")
    assert "Xpull_up_right_7 out in_pu rail rail sky130_fd_pr__pfet_01v8" in lines[1] or \
        any(line.startswith("Xpull_up_right_7 out in_pu rail rail") for line in lines)
    gate = next(line for line in lines if line.startswith("Xpass_gate_right_7"))
    assert gate.split()[1:5] == ["pre", "wl", "out", "0"]
    down = next(line for line in lines if line.startswith("Xpull_down_right_7"))
    assert down.split()[1:5] == ["out", "in", "0", "0"]
    assert "w=1.26" in down and "ad=0.3654" in down


def test_lumped_row_scales_widths_and_junctions():
    lines = netlist.Bitcell(CELL).lumped("row", 16)
    pull_up = next(line for line in lines if line.startswith("XPUL"))
    assert "w=6.72" in pull_up and "l=0.15" in pull_up and "pd=22.72" in pull_up


@pytest.mark.parametrize("change", [("XPUR qb q  VDDA", "XPUR qb q  VSS "),
                                    ("w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1\nXPDR",
                                     "w=1.26 l=0.15 ad=0.3654 pd=3.1 ps=3.1\nXPDR"),
                                    (".ends bitcell", ""),
                                    ("w=0.42 l=0.15 ad=0.1218", "w=0.42 l=x ad=0.1218")])
def test_garbled_cell_fails(change):
    with pytest.raises(netlist.NetlistError):
        netlist.Bitcell(CELL.replace(*change, 1))


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_bitcell(CASES / "model_no_such_file.spice")


# ----------------------------------------------------------------------------
# Run results
# ----------------------------------------------------------------------------

def test_table_reads_columns():
    table = spice.read_table(CASES / "model_table.txt", ["time", "level"])
    assert table["level"] == pytest.approx([1.4, 1.2, 1.0])


@pytest.mark.parametrize("name", ["model_table_nan.txt", "model_table_short_row.txt",
                                  "model_table_suffix.txt", "model_table_one_row.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / name, ["time", "level"])


def test_missing_table_and_column_fail():
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / "model_no_such_table.txt")
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / "model_table.txt", ["time", "current"])


def test_deck_with_an_unfilled_placeholder_fails():
    with pytest.raises(decks.DeckError):
        decks.fill("boost", {"HEADER": "h"})


def test_command_without_signoff_setting_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


def test_command_with_a_missing_netlist_exits_nonzero(tmp_path):
    header = CASES / "model_header.spice"
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_VDD="1.4", SIGNOFF_LOW_RANGE="1", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "model_missing.spice"))
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "model_missing.spice" in done.stderr


def test_run_log_with_an_error_line_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: no such vector v(x)'\necho 'rail_v = 1.6'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError):
        spice.Run(tmp_path, "probe", "probe\n.end\n").run()


def test_run_figure_missing_or_garbled_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'rail_v = 1.6'\necho 'interval_s = nan'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    run = spice.Run(tmp_path, "probe", "probe\n.end\n").run()
    assert run.figure("rail_v") == pytest.approx(1.6)
    with pytest.raises(spice.SpiceError):
        run.figure("interval_s")
    with pytest.raises(spice.SpiceError):
        run.figure("offset_0_0")


def test_supply_points_follow_the_range_pin():
    class Setting:
        vdd = 1.80
        low_range = False
    points = bitfail.supply_points(Setting())
    assert points[0].supply == pytest.approx(1.80) and not points[0].low_range
    assert all(point.low_range == (point.supply < 1.61) for point in points[1:])
    assert isinstance(points[0], blocks.Point)


# ----------------------------------------------------------------------------
# Transistor split
# ----------------------------------------------------------------------------

def split_vectors(read_edges, fire, bitlines, supply=1.4):
    """Clock edges, SE rising at fire, and BL / BLB levels that step at fire."""
    time = np.linspace(0.0, 100e-9, 10001)
    clock = np.zeros_like(time)
    for edge in read_edges:
        clock[(time >= edge) & (time < edge + 5e-9)] = supply
    vectors = {"time": time, "v(clk)": clock, "v(vsup)": np.full_like(time, supply),
               "v(se)": np.where(time >= fire, supply, 0.0)}
    for bit, (bl, blb) in enumerate(bitlines):
        vectors[f"v(bl{bit})"] = np.where(time >= fire - 1e-9, bl, supply)
        vectors[f"v(blb{bit})"] = np.where(time >= fire - 1e-9, blb, supply)
    return vectors


def test_signed_split_follows_the_expected_bit():
    # bit 0 expects 1 (BL high), bit 1 expects 0 (BL low)
    bitlines = [(1.4, 0.3), (0.2, 1.4)]
    vectors = split_vectors([10e-9, 30e-9, 50e-9], 55e-9, bitlines)
    splits = blocks.signed_splits(vectors, 2, 0b01, 2)
    assert splits == pytest.approx([1.1, 1.2], abs=1e-3)


def test_signed_split_of_a_wrong_read_is_negative():
    bitlines = [(0.3, 1.4), (0.2, 1.4)]
    vectors = split_vectors([10e-9, 30e-9, 50e-9], 55e-9, bitlines)
    splits = blocks.signed_splits(vectors, 2, 0b01, 2)
    assert splits[0] == pytest.approx(-1.1, abs=1e-3) and splits[1] > 0


def test_signed_split_fails_without_se_or_with_missing_edges():
    bitlines = [(1.4, 0.3)]
    vectors = split_vectors([10e-9, 30e-9, 50e-9], 200e-9, bitlines)
    with pytest.raises(blocks.BlockError):
        blocks.signed_splits(vectors, 2, 0b1, 1)
    vectors = split_vectors([10e-9, 30e-9], 55e-9, bitlines)
    with pytest.raises(blocks.BlockError):
        blocks.signed_splits(vectors, 2, 0b1, 1)
    vectors = split_vectors([10e-9, 30e-9, 50e-9], 55e-9, bitlines)
    del vectors["v(blb0)"]
    with pytest.raises(blocks.BlockError):
        blocks.signed_splits(vectors, 2, 0b1, 1)


def test_split_deck_has_no_mismatch_and_stops_after_the_read(tmp_path):
    class Setting:
        root = ROOT
        folder = tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
    text = blocks.macro_split_deck(Setting())
    index, _, _ = blocks.read_cycle()
    assert "mc_mm_switch" not in text.lower()
    assert f".tran 100p {{t0+{index}*tcyc+thigh}} 0 250p" in text
    assert f".include {Setting.header}" in text.splitlines()[1]
    assert "$ROOT" not in (tmp_path / "hier" / "sequencer.sp").read_text()


# ----------------------------------------------------------------------------
# Inverted sense path
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("split", [-0.25, 0.0, float("nan")])
def test_wrong_signed_sense_split_stops_the_model(split):
    with pytest.raises(bitfail.InvertedSense):
        bitfail.check_sense_sign(1.40, split)


def test_right_signed_sense_split_goes_on():
    bitfail.check_sense_sign(1.40, 0.001)


def test_inverted_report_gives_probability_one():
    setting = types.SimpleNamespace(corner="sf", temp=125.0)
    lines = bitfail.inverted_report(setting, bitfail.InvertedSense(1.40, -0.3124))
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    assert float(figures["fail_probability"]) == 1.0
    assert float(figures["log10_fail_probability"]) == 0.0
    assert float(figures["fail_probability_eol"]) == 1.0
    assert float(figures["sense_split_mv"]) == pytest.approx(-312.4)
