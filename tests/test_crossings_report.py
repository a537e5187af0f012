# ============================================================================
# test_crossings_report.py : tables of the crossing runs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import report  # noqa: E402

PASSED = ("signoff sim crossings/column.toml precharge --corner fs_hot --out build/x --at vdd=1.40 --at low_range=1\n"
          "  exit 0: precharge fs_hot low_range=1.0 vdd=1.4: recovery_s=5.8e-10, recovery_ns=0.58, bl_start_mv=12.5\n")
KILLED = ("signoff sim crossings/blocks.toml cycles --corner fs_hot --out build/y --at vdd=1.40 --at low_range=1\n"
          "  exit 1: cycles fs_hot low_range=1.0 vdd=1.4: ngspice: exit code -9\n")


def test_figures_in_project_units_only():
    run, = report.parse(PASSED, "case")
    assert run["figures"] == {"recovery_ns": "0.58", "bl_start_mv": "12.5"}
    assert run["settings"] == "vdd=1.40, low_range=1"
    assert run["exit"] == 0


def test_failed_run_keeps_its_message():
    run, = report.parse(KILLED, "case")
    assert run["exit"] == 1 and "exit code -9" in run["message"]
    row = report.table([run])[-1]
    assert "| 1 |" in row and "exit code -9" in row


def test_table_columns_follow_the_runs():
    rows = report.table(report.parse(PASSED + PASSED.replace("0.58", "0.71"), "case"))
    assert rows[0] == "| Crossing | Settings | Exit | recovery_ns | bl_start_mv |"
    assert rows[2].split(" | ")[3] == "0.58" and rows[3].split(" | ")[3] == "0.71"


@pytest.mark.parametrize("text", ["", PASSED.splitlines()[0] + "\n", "garbled\n  exit 0: x\n",
                                  PASSED.replace("recovery_ns=0.58", "recovery_ns")])
def test_garbled_runs_fail(text):
    with pytest.raises(report.ReportError):
        report.parse(text, "case")
