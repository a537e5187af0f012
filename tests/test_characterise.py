# ============================================================================
# test_characterise.py : tests of the setup, period and energy figures
# ============================================================================

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))


def load(name):
    # crossings/ has a run.py and a report.py of its own, so load by path
    spec = importlib.util.spec_from_file_location(f"characterise_{name}", ROOT / "characterise" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


branch_macro = load("branch_macro")
report = load("report")
run = load("run")

import measure  # noqa: E402
import pattern  # noqa: E402
import rawfile  # noqa: E402
from test_measure import NS, VDD, VSUP, Signal, clock, constant, sampled  # noqa: E402

SETUP = pattern.SCHEDULES["setup"]
PERIOD = pattern.SCHEDULES["period"]
ENERGY = pattern.SCHEDULES["energy"]


def reads(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]


def writes(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.kind == "write"]


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["setup", "period", "energy"])
def test_every_read_after_the_first_flips_every_bit(bench):
    words = [pattern.SCHEDULES[bench][index].expect for index in reads(pattern.SCHEDULES[bench])]
    assert len(words) >= 4
    for before, after in zip(words, words[1:]):
        assert before ^ after == pattern.MASK


def test_timing_schedule_has_write_after_read_and_read_after_write():
    kinds = [cycle.kind for cycle in PERIOD]
    pairs = set(zip(kinds, kinds[1:]))
    assert ("read", "write") in pairs and ("write", "read") in pairs
    assert {cycle.address for cycle in PERIOD if cycle.kind == "read"} == {3, 12}
    assert 3 ^ 12 == 15


def test_setup_stimulus_is_swept_and_period_is_not():
    assert "setup" in pattern.SWEPT_HOLD and "period" not in pattern.SWEPT_HOLD
    assert "{t0+3*tcyc+tin" in pattern.stimulus_path("setup").read_text()
    assert "tin" not in pattern.stimulus_path("period").read_text()


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def short_vectors(cycles, q_wrong=(), wordline_fall=lambda index: 3 * NS, write_lift=lambda index: 0.004,
                  currents=None, never_fall=None):
    """Q follows each read at 2 ns. Wordlines rise at 0.5 ns and fall at
    wordline_fall after the edge; the clock falls at 5 ns."""
    clk, edges, end = clock(cycles)
    q = [Signal() for _ in range(16)]
    wl = [Signal() for _ in range(16)]
    vdda = Signal(VDD)
    branches = {name: Signal() for name in ["ivdd"] + [f"i{name}" for name in measure.BRANCHES]}
    for index, cycle in enumerate(cycles):
        edge = edges[index]
        if cycle.kind == "read":
            for bit in range(16):
                one = bool(cycle.expect >> bit & 1) != ((index, bit) in q_wrong)
                if q[bit].level != VSUP * one:
                    q[bit].ramp(edge + 2 * NS, VSUP * one)
            if index == never_fall:
                wl[cycle.address].ramp(edge + 0.5 * NS, VSUP)
            else:
                wl[cycle.address].pulse(edge + 0.5 * NS, edge + wordline_fall(index), VSUP)
            if currents:
                total = 0.0
                for name, charge in currents(index).items():
                    branches[f"i{name}"].pulse(edge + 1 * NS, edge + 3 * NS, charge / (2 * NS))
                    total += charge
                branches["ivdd"].pulse(edge + 1 * NS, edge + 3 * NS, total / (2 * NS))
        elif cycle.kind == "write":
            wl[cycle.address].pulse(edge + 0.5 * NS, edge + 4.9 * NS, VSUP)
            vdda.pulse(edge + 0.3 * NS, edge + 4.9 * NS, VDD + write_lift(index))
    signals = {"clk": clk, "vsup": constant(VSUP), "vdd": constant(VDD), "vdda": vdda}
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"wl{row}": wl[row] for row in range(16)})
    if currents:
        signals.update(branches)
    return sampled(signals, end)


# ----------------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------------

def test_period_margin_and_access():
    figures = measure.period(short_vectors(PERIOD))
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(2.0, rel=1e-4)
    assert figures["wordline_margin_ns"] == pytest.approx(2.0, rel=1e-4)
    assert figures["write_lift_max_v"] == pytest.approx(0.004, abs=1e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_period_margin_worst_read(order):
    chosen = reads(PERIOD)[0 if order == "first" else -1]
    figures = measure.period(short_vectors(PERIOD, wordline_fall=lambda index: 4.5 * NS if index == chosen else 1.5 * NS))
    assert figures["wordline_margin_ns"] == pytest.approx(0.5, rel=1e-4)


def test_period_wordline_after_clock_fall_is_negative():
    late = reads(PERIOD)[2]
    figures = measure.period(short_vectors(PERIOD, wordline_fall=lambda index: 5.8 * NS if index == late else 3 * NS))
    assert figures["wordline_margin_ns"] == pytest.approx(-0.8, rel=1e-4)


@pytest.mark.parametrize("order", ["first", "last"])
def test_period_write_lift_worst_write(order):
    chosen = writes(PERIOD)[0 if order == "first" else -1]
    figures = measure.period(short_vectors(PERIOD, write_lift=lambda index: 0.05 if index == chosen else 0.002))
    assert figures["write_lift_max_v"] == pytest.approx(0.05, abs=1e-9)


def test_period_counts_wrong_bits():
    last = reads(PERIOD)[-1]
    assert measure.period(short_vectors(PERIOD, q_wrong={(last, 0), (last, 7), (last, 9)}))["errors"] == 3


def test_period_stuck_wordline_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.period(short_vectors(PERIOD, never_fall=reads(PERIOD)[1]))


@pytest.mark.parametrize("name", ["wl3", "vdda", "q4"])
def test_period_missing_vector_fails(name):
    vectors = short_vectors(PERIOD)
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.period(vectors)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

CHARGES = {"control": 0.7e-12, "row_decoder": 0.5e-12, "se_driver": 0.3e-12, "boost": 0.1e-12, "array": 1.6e-12,
           "sequencer": 0.04e-12}


def test_energy_split_by_branch():
    figures = measure.energy(short_vectors(ENERGY, currents=lambda index: CHARGES))
    assert figures["errors"] == 0
    assert figures["read_energy_pj"] == pytest.approx(3.24 * VSUP, rel=1e-6)
    for name, charge in CHARGES.items():
        assert figures[f"{name}_pj"] == pytest.approx(charge * 1e12 * VSUP, rel=1e-6)
    assert abs(figures["unassigned_pj"]) < 1e-9


def test_energy_is_a_mean_over_reads():
    first = reads(ENERGY)[0]
    figures = measure.energy(short_vectors(
        ENERGY, currents=lambda index: dict(CHARGES, array=5.6e-12 if index == first else 1.6e-12)))
    assert figures["array_pj"] == pytest.approx((5.6 + 3 * 1.6) / 4 * VSUP, rel=1e-6)


def test_energy_unassigned_charge_shows():
    vectors = short_vectors(ENERGY, currents=lambda index: CHARGES)
    vectors["iboost"] = np.zeros_like(vectors["iboost"])
    figures = measure.energy(vectors)
    assert figures["unassigned_pj"] == pytest.approx(0.1 * VSUP, rel=1e-6)


@pytest.mark.parametrize("name", ["ivdd", "iarray", "ise_driver", "isequencer"])
def test_energy_missing_branch_fails(name):
    vectors = short_vectors(ENERGY, currents=lambda index: CHARGES)
    del vectors[name]
    with pytest.raises(rawfile.RawFileError, match=name):
        measure.energy(vectors)


# ----------------------------------------------------------------------------
# Branch macro
# ----------------------------------------------------------------------------

MACRO = (ROOT / "cells/hier/macro.sp").read_text()


def test_branch_macro_feeds_each_block_through_its_ammeter():
    text = branch_macro.branch_macro(MACRO, "../../cells/hier")
    for instance, name in branch_macro.BRANCHES.items():
        assert f"Vbranch_{name} VDD vdd_{name} 0" in text
        line = next(line for line in text.splitlines() if line.startswith(instance + " "))
        assert f" vdd_{name} VSS " in line and " VDD " not in line
    sequencer = next(line for line in text.splitlines() if line.startswith("Xseq "))
    assert " VDD VSS sequencer" in sequencer
    assert ".include ../../cells/hier/array.sp" in text
    assert text.count("\n+") == 0


def test_branch_macro_missing_block_fails():
    text = MACRO.replace("Xse rbl", "Xsense rbl")
    with pytest.raises(branch_macro.BranchError, match="Xse"):
        branch_macro.branch_macro(text, ".")


def test_branch_macro_block_without_vdd_fails():
    text = MACRO.replace("rbl read_l se seb VDD VSS se_driver", "rbl read_l se seb VSS VSS se_driver")
    with pytest.raises(branch_macro.BranchError, match="0 VDD"):
        branch_macro.branch_macro(text, ".")


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def threshold_search(threshold, fail=-0.4, passing=0.8, step=0.04):
    tried = []

    def attempt(value):
        tried.append(value)
        return value

    bound = run.search("job", fail, passing, step, attempt, lambda value: value >= threshold)
    return bound, tried


def test_search_brackets_the_threshold():
    bound, tried = threshold_search(0.13)
    assert tried[:2] == [0.8, -0.4]
    assert bound["failing"] < 0.13 <= bound["passing"]
    assert bound["passing"] - bound["failing"] <= 0.04


def test_search_stops_when_the_pass_end_fails():
    bound, tried = threshold_search(1.0)
    assert bound["passing"] is None and bound["failing"] == 0.8 and tried == [0.8]


def test_search_stops_when_the_fail_end_passes():
    bound, tried = threshold_search(-1.0)
    assert bound["passing"] == -0.4 and bound["failing"] is None and len(tried) == 2


@pytest.mark.parametrize("low", [0, 1])
def test_setup_pass_needs_the_rail(low):
    figures = {"errors": 0, "write_lift_max_v": 0.001, "rest_lift_v": 0.0012, "lift_min_v": 0.18}
    record = {"exit": 0, "figures": figures}
    assert run.setup_clean(record, low)
    for name, value in (("errors", 1), ("write_lift_max_v", 0.21), ("rest_lift_v", 0.03)):
        assert not run.setup_clean(dict(record, figures=dict(figures, **{name: value})), low)
    assert not run.setup_clean(dict(record, exit=1), low)
    assert not run.setup_clean({"exit": 0, "figures": {"errors": 0}}, low)

    # an unlifted read fails the low range alone
    unlifted = dict(record, figures=dict(figures, lift_min_v=-0.008))
    assert run.setup_clean(unlifted, low) == (not low)
    missing = dict(record, figures={name: value for name, value in figures.items() if name != "lift_min_v"})
    assert run.setup_clean(missing, low) == (not low)


def test_period_pass_needs_margin_and_no_lift():
    record = {"exit": 0, "figures": {"errors": 0, "wordline_margin_ns": 0.4, "write_lift_max_v": 0.003}}
    assert run.period_clean(record)
    assert not run.period_clean(dict(record, figures=dict(record["figures"], wordline_margin_ns=-0.1)))
    assert not run.period_clean(dict(record, figures=dict(record["figures"], write_lift_max_v=0.05)))
    assert not run.period_clean(dict(record, figures=dict(record["figures"], errors=1)))
    assert not run.period_clean(dict(record, exit=1))
    assert not run.period_clean({"exit": 0, "figures": {"errors": 0}})


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def energy_run(total=5.8):
    figures = {"errors": 0, "read_energy_pj": total, "control_pj": 1.3, "row_decoder_pj": 0.9,
               "se_driver_pj": 0.6, "boost_pj": 0.001, "array_pj": 2.9, "sequencer_pj": 0.1,
               "unassigned_pj": 1e-13}
    return {"job": "energy_tt_1.80", "command": "signoff sim characterise/timing.toml energy --corner tt",
            "bench": "energy", "corner": "tt", "settings": {"vdd": "1.80", "low_range": 0},
            "exit": 0, "figures": figures, "message": "", "wall_s": 95.0, "cpu_s": 88.0,
            "source": "commit 1234567"}


def setup_records():
    runs = []
    for value, errors in (("0.8n", 0), ("-0.4n", 12)):
        runs.append(dict(energy_run(), job="setup_ss_1.40", bench="setup", corner="ss",
                         settings={"vdd": "1.40", "low_range": 1, "tsu": value},
                         figures={"errors": errors}, wall_s=180.0, cpu_s=170.0))
    bound = {"job": "setup_ss_1.40", "kind": "bound", "passing": 0.12, "failing": 0.08,
             "parameter": "tsu", "corner": "ss", "vdd": "1.40", "low_range": 1}
    return runs, bound


def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def test_report_tables(tmp_path):
    runs, bound = setup_records()
    text = report.report(write_records(tmp_path / "runs.jsonl", runs + [bound, energy_run()]))
    assert "| ss | 1.40 V | low | 0.120 ns | 0.080 ns | 2 |" in text
    assert "| tt | 1.80 V | normal | 0 | 5.800 | 1.300 | 0.900 | 0.600 | 0.001 | 2.900 | 0.100 | 1.0e-13 |" in text
    assert "| setup | low | 2 | 180 s | 170 s | 170 s |" in text
    assert "commit 1234567" in text


def test_report_garbled_line_fails(tmp_path):
    path = tmp_path / "runs.jsonl"
    path.write_text(json.dumps(energy_run()) + "\nexit 0: errors=0\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.report(path)


def test_report_incomplete_record_fails(tmp_path):
    record = energy_run()
    del record["cpu_s"]
    with pytest.raises(report.ReportError, match="cpu_s"):
        report.report(write_records(tmp_path / "runs.jsonl", [record]))


@pytest.mark.parametrize("name", ["boost_pj", "sequencer_pj"])
def test_report_energy_run_without_a_branch_fails(tmp_path, name):
    record = energy_run()
    del record["figures"][name]
    with pytest.raises(report.ReportError, match=name):
        report.report(write_records(tmp_path / "runs.jsonl", [record]))


def test_report_without_runs_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no runs"):
        report.report(write_records(tmp_path / "runs.jsonl", []))


def test_report_command_missing_file_fails(tmp_path):
    assert report.main([str(tmp_path / "out.md"), str(tmp_path / "absent.jsonl")]) == 1
    assert not (tmp_path / "out.md").exists()


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_printed_figures():
    text = ("period ss low_range=0.0 tcyc=6.5n thigh=1.5n vdd=1.62: errors=0, access_ns=1.6323, "
            "wordline_margin_ns=-0.023862, unassigned_pj=2.6e-13\nNot a sign-off.\n")
    assert run.printed_figures(text, "period", "ss") == {
        "errors": 0.0, "access_ns": 1.6323, "wordline_margin_ns": -0.023862, "unassigned_pj": 2.6e-13}


def test_printed_message_is_no_figure():
    text = ("period ss low_range=1.0 tcyc=7n thigh=2n vdd=1.4: the post of bench period exited with 1: "
            "measure.py period: no read wordline rose (56 bit errors)\n")
    assert run.printed_figures(text, "period", "ss") == {}
    assert run.printed_figures("", "period", "ss") == {}
    assert not run.period_clean({"exit": 1, "figures": {}})


# ----------------------------------------------------------------------------
# Whole search with a stand-in simulator
# ----------------------------------------------------------------------------

class FakeProcess:
    def __init__(self):
        self.calls = []

    def run(self, command, **options):
        self.calls.append(command)
        return subprocess.CompletedProcess(command, 0, stdout="abc1234\n", stderr="")


def test_period_search_submits_its_corner_checks(tmp_path, monkeypatch):
    # a run passes from 2 ns of clock high and 1 ns of clock low at every corner
    def simulate(job, bench, corner, settings, source):
        high = float(settings["thigh"][:-1])
        low = float(settings["tcyc"][:-1]) - high
        passed = high >= 2.0 and low >= 1.0
        record = {"job": job, "bench": bench, "corner": corner, "settings": settings, "exit": 0,
                  "figures": {"errors": 0 if passed else 5, "wordline_margin_ns": 0.1,
                              "write_lift_max_v": 0.001}}
        calls.append((corner, high, low))
        return record

    calls = []
    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(run, "subprocess", FakeProcess())
    monkeypatch.setattr(run, "OUT", tmp_path)
    monkeypatch.setattr(run, "LOG", tmp_path / "runs.jsonl")
    assert run.main(["period", "--vdd", "1.62"]) == 0

    records = [json.loads(line) for line in (tmp_path / "runs.jsonl").read_text().splitlines()]
    bounds = {record["parameter"]: record for record in records if record["kind"] == "bound"}
    assert bounds["thigh"]["failing"] < 2.0 <= bounds["thigh"]["passing"]
    assert bounds["tlow"]["failing"] < 1.0 <= bounds["tlow"]["passing"]
    checks = [record for record in records if record["kind"] == "check"]
    assert sorted(check["corner"] for check in checks) == sorted(run.OTHER_CORNERS)
    assert all(check["passing"] for check in checks)
    assert checks[0]["thigh"] == pytest.approx(bounds["thigh"]["passing"] + 0.25)
    assert checks[0]["tlow"] == pytest.approx(bounds["tlow"]["passing"] + 0.25)
