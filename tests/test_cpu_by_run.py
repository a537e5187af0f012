# ============================================================================
# test_cpu_by_run.py : tests of the CPU accounting by run folder
# ============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "characterise"))

import cpu_by_run  # noqa: E402

TICKS = cpu_by_run.TICKS


def stat_line(pid, name, parent, user_ticks, system_ticks):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user_ticks), str(system_ticks)] + ["0"] * 30
    return f"{pid} ({name}) " + " ".join(fields)


# ----------------------------------------------------------------------------
# Stat lines
# ----------------------------------------------------------------------------

def test_stat_line_fields():
    pid, name, parent, cpu = cpu_by_run.parse_stat(stat_line(4321, "ngspice", 4000, 3 * TICKS, TICKS))
    assert (pid, name, parent) == (4321, "ngspice", 4000)
    assert cpu == pytest.approx(4.0)


def test_stat_line_user_and_system_not_swapped_or_dropped():
    assert cpu_by_run.parse_stat(stat_line(1, "a", 0, 5 * TICKS, 0))[3] == pytest.approx(5.0)
    assert cpu_by_run.parse_stat(stat_line(1, "a", 0, 0, 2 * TICKS))[3] == pytest.approx(2.0)


def test_stat_line_name_with_spaces_and_parentheses():
    _, name, parent, _ = cpu_by_run.parse_stat(stat_line(7, "odd (name) x", 3, 0, 0))
    assert name == "odd (name) x" and parent == 3


@pytest.mark.parametrize("text", ["", "garbled", "12 (ngspice) S 1 2 3", "x (ngspice) " + "S 1" + " 0" * 40,
                                  stat_line(1, "a", 0, "zz", 0)])
def test_garbled_stat_line_fails(text):
    with pytest.raises(cpu_by_run.AccountingError):
        cpu_by_run.parse_stat(text)


# ----------------------------------------------------------------------------
# Process tree
# ----------------------------------------------------------------------------

def test_descendants_follow_the_tree_only():
    table = {10: ("make", 1, 0, "/"), 11: ("signoff", 10, 0, "/"), 12: ("ngspice", 11, 0, "/"),
             13: ("ngspice", 11, 0, "/"), 20: ("other", 1, 0, "/"), 21: ("child", 20, 0, "/")}
    assert cpu_by_run.descendants(table, 10) == {11, 12, 13}
    assert cpu_by_run.descendants(table, 20) == {21}
    assert cpu_by_run.descendants(table, 12) == set()


def test_rows_sum_by_name_and_folder(tmp_path):
    seen = {1: ("ngspice", str(tmp_path / "a"), 2.0), 2: ("ngspice", str(tmp_path / "a"), 3.0),
            3: ("ngspice", str(tmp_path / "b"), 1.5), 4: ("python3", str(tmp_path / "a"), 0.5)}
    rows = cpu_by_run.rows_by_folder(seen, tmp_path)
    assert rows == {("ngspice", "a"): (2, 5.0), ("ngspice", "b"): (1, 1.5), ("python3", "a"): (1, 0.5)}


# ----------------------------------------------------------------------------
# A command with known CPU in two folders
# ----------------------------------------------------------------------------

BURN = """
import os, sys, time
os.chdir(sys.argv[1])
while time.process_time() < float(sys.argv[2]):
    pass
time.sleep(0.6)
"""


def burn_command(tmp_path, seconds):
    script = tmp_path / "burn.py"
    script.write_text(BURN)
    calls = [f"{sys.executable} {script} {tmp_path / name} {value}" for name, value in seconds.items()]
    return ["sh", "-c", " & ".join(calls) + " & wait"]


@pytest.mark.parametrize("first, second", [(0.8, 0.3), (0.3, 0.8)])
def test_known_cpu_lands_in_its_folder(tmp_path, first, second):
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
    out = tmp_path / "cpu.tsv"
    command = burn_command(tmp_path, {"first": first, "second": second})
    old = os.getcwd()
    os.chdir(tmp_path)
    try:
        status = cpu_by_run.main(["--out", str(out), "--interval", "0.05", "--"] + command)
    finally:
        os.chdir(old)
    assert status == 0

    rows = {}
    for line in out.read_text().splitlines()[1:]:
        name, folder, _, seconds = line.split("\t")
        rows[(name, folder)] = float(seconds)
    measured = {folder: seconds for (name, folder), seconds in rows.items() if folder in ("first", "second")}
    assert measured["first"] == pytest.approx(first, abs=0.12)
    assert measured["second"] == pytest.approx(second, abs=0.12)
    assert rows[("total", "-")] >= first + second - 0.05
    assert rows[("wall", "-")] > 0.6


def test_missing_command_fails(tmp_path):
    assert cpu_by_run.main(["--out", str(tmp_path / "cpu.tsv"), "--", str(tmp_path / "no-such-command")]) == 1
    assert not (tmp_path / "cpu.tsv").exists()


def test_no_command_is_a_usage_error(tmp_path):
    with pytest.raises(SystemExit):
        cpu_by_run.main(["--out", str(tmp_path / "cpu.tsv")])
