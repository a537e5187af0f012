# ============================================================================
# test_makefile.py : simulating targets build their inputs first
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SIMULATING = ("all", "march", "split", "model", "characterise", "crossings", "check")

SIMULATION = re.compile(r"\bsignoff (sim|run)\b|characterise/run\.py|crossings/run\.py")
BUILDS = {
    "sequencer": re.compile(r"\biverilog\b.*\bsequencer_cosim\b"),
    "layout": re.compile(r"layout/draw_core\.py"),
    "generated files": re.compile(r"benches/pattern\.py"),
}


def tracked_copy(destination):
    """The tracked files of the project as a fresh clone has them, no build/."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listing.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    return destination


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target, "SIGNOFF=signoff"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode:
        raise AssertionError(f"make -n {target} failed: {result.stderr.strip()}")
    return result.stdout.splitlines()


def missing_before_simulation(lines):
    """Inputs not built before the first simulating line, or None when nothing simulates."""
    first = next((index for index, line in enumerate(lines) if SIMULATION.search(line)), None)
    if first is None:
        return None
    return [name for name, pattern in BUILDS.items()
            if not any(pattern.search(line) for line in lines[:first])]


@pytest.fixture(scope="module")
def fresh_clone(tmp_path_factory):
    return tracked_copy(tmp_path_factory.mktemp("clone"))


@pytest.mark.parametrize("target", SIMULATING)
def test_target_builds_before_it_simulates(fresh_clone, target):
    assert not (fresh_clone / "build").exists()
    missing = missing_before_simulation(dry_run(fresh_clone, target))
    assert missing is not None, f"make -n {target} runs no simulation"
    assert missing == [], f"make {target} simulates before building {', '.join(missing)}"


# ----------------------------------------------------------------------------
# The order check itself
# ----------------------------------------------------------------------------

BUILD_LINES = ["iverilog -g2012 -s sequencer_cosim -o build/rtl/sequencer.vvp",
               "python3 layout/draw_core.py build/layout",
               "python3 benches/pattern.py"]
SIM_LINE = "signoff sim signoff/sram16x16.toml march --corner tt"


def test_order_check_passes_inputs_built_first():
    assert missing_before_simulation(BUILD_LINES + [SIM_LINE]) == []


def test_order_check_names_input_built_after():
    lines = [BUILD_LINES[0], BUILD_LINES[2], SIM_LINE, BUILD_LINES[1]]
    assert missing_before_simulation(lines) == ["layout"]


def test_order_check_names_every_missing_input():
    assert missing_before_simulation([SIM_LINE]) == ["sequencer", "layout", "generated files"]


def test_order_check_without_simulation():
    assert missing_before_simulation(BUILD_LINES) is None


def test_dry_run_of_unknown_target_fails(fresh_clone):
    with pytest.raises(AssertionError, match="make -n no-such-target failed"):
        dry_run(fresh_clone, "no-such-target")
