# ============================================================================
# test_butterfly.py : tests of the read noise margin on known curves
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import butterfly  # noqa: E402
from test_rawfile import write_raw  # noqa: E402

RAIL = 1.6
LOW = 0.1
STEP = 1e-3
TOLERANCE = 3e-3


# ----------------------------------------------------------------------------
# Inverter curves
# ----------------------------------------------------------------------------

def inverter(trip, low=LOW, high=RAIL, width=STEP):
    """Nearly ideal inverter: high below trip, low above, a 1 mV ramp between."""
    def curve(x):
        return np.interp(x, [0.0, trip - width / 2, trip + width / 2, RAIL], [high, high, low, low])
    return curve


def sweep(left_trip, right_trip, low=LOW):
    """Input grid and both half-cell outputs, as the bench writes them."""
    input_level = np.arange(0.0, RAIL + STEP / 2, STEP)
    left = inverter(left_trip, low)(input_level)
    right = inverter(right_trip, low)(input_level)
    return input_level, left, right


# ----------------------------------------------------------------------------
# Known squares
# ----------------------------------------------------------------------------

def test_symmetric_cell():
    # Step inverters tripping at 0.7 V with a 0.1 V low level leave square
    # lobes of side min(0.7 - 0.1, 1.6 - 0.7).
    lobes = butterfly.lobes(*sweep(0.7, 0.7), RAIL)
    assert lobes[0] == pytest.approx(0.6, abs=TOLERANCE)
    assert lobes[1] == pytest.approx(0.6, abs=TOLERANCE)


def test_lobes_follow_the_stored_state():
    # Left trips at 0.6 V and right at 0.9 V: the q-high lobe spans
    # [0.1, 0.6] by [0.9, 1.6], the q-low lobe [0.6, 1.6] by [0.1, 0.9].
    high, low = butterfly.lobes(*sweep(0.6, 0.9), RAIL)
    assert high == pytest.approx(0.5, abs=TOLERANCE)
    assert low == pytest.approx(0.8, abs=TOLERANCE)


@pytest.mark.parametrize("trips", [(0.6, 0.9), (0.9, 0.6)])
def test_margin_is_the_smaller_lobe_in_both_orders(trips):
    input_level, left, right = sweep(*trips)
    assert butterfly.noise_margin(input_level, left, right, RAIL) == pytest.approx(0.5, abs=TOLERANCE)


def test_read_disturb_shrinks_the_margin():
    # A low level of 0.3 V takes 0.2 V off each lobe.
    margin = butterfly.noise_margin(*sweep(0.7, 0.7, low=0.3), RAIL)
    assert margin == pytest.approx(0.4, abs=TOLERANCE)


def test_closed_lobe_is_negative():
    # The left half trips below the low level, so the q-high lobe has closed.
    high, low = butterfly.lobes(*sweep(0.25, 0.7, low=0.3), RAIL)
    assert high < 0
    assert low > 0.3


def test_smooth_curves_match_a_search():
    # Unequal tanh inverters. A square with lower-left corner (x0, y0) and
    # side s fits the q-high lobe when x0 >= right(y0) and
    # y0 + s <= left(x0 + s); the search tries every y0 with x0 on the curve.
    input_level = np.arange(0.0, RAIL + STEP / 2, STEP)

    def smooth(trip, gain):
        return LOW + (RAIL - LOW) / 2 * (1 - np.tanh(gain * (input_level - trip)))

    left, right = smooth(0.75, 12.0), smooth(0.85, 8.0)
    sides = np.arange(0.0, RAIL, 2e-4)
    best = 0.0
    for corner_y in np.arange(0.0, RAIL, 1e-3):
        corner_x = np.interp(corner_y, input_level, right)
        fits = corner_y + sides <= np.interp(corner_x + sides, input_level, left)
        if fits[0]:
            best = max(best, sides[np.argmin(fits) - 1] if not fits.all() else sides[-1])

    high, low = butterfly.lobes(input_level, left, right, RAIL)
    assert high == pytest.approx(best, abs=2e-3)
    assert 0.2 < best < 0.7
    assert low > high


# ----------------------------------------------------------------------------
# Garbled sweeps
# ----------------------------------------------------------------------------

def test_too_few_points():
    input_level = np.linspace(0.0, RAIL, 20)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level, inverter(0.7)(input_level), inverter(0.7)(input_level), RAIL)


def test_input_must_rise():
    input_level, left, right = sweep(0.7, 0.7)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level[::-1], left, right, RAIL)


def test_sweep_must_span_the_rail():
    input_level, left, right = sweep(0.7, 0.7)
    keep = input_level < 1.2
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level[keep], left[keep], right[keep], RAIL)


def test_lengths_must_match():
    input_level, left, right = sweep(0.7, 0.7)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level, left[:-1], right, RAIL)


@pytest.mark.parametrize("bad", [np.nan, 5.0])
def test_outputs_must_stay_within_the_rails(bad):
    input_level, left, right = sweep(0.7, 0.7)
    right[100] = bad
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level, left, right, RAIL)


def test_rising_half_is_refused():
    input_level, left, right = sweep(0.7, 0.7)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(input_level, left, input_level.copy(), RAIL)


def test_zero_rail_is_refused():
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(*sweep(0.7, 0.7), 0.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def raw_sweep(path, trips=(0.6, 0.9), names=("input", "left", "right", "vdda")):
    input_level, left, right = sweep(*trips)
    vectors = dict(zip(names, (input_level, left, right, np.full_like(input_level, RAIL))))
    return write_raw(path, vectors)


def test_command_prints_millivolts(tmp_path, capsys):
    assert butterfly.main([str(raw_sweep(tmp_path / "butterfly.raw"))]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "rnm_mv"
    assert float(value) == pytest.approx(500.0, abs=1e3 * TOLERANCE)


def test_command_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    raw_sweep(tmp_path / "butterfly.raw", trips=(0.9, 0.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main([]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(500.0, abs=1e3 * TOLERANCE)


def test_command_fails_on_a_missing_file(tmp_path):
    assert butterfly.main([str(tmp_path / "butterfly.raw")]) == 1


def test_command_fails_on_a_missing_vector(tmp_path):
    path = raw_sweep(tmp_path / "butterfly.raw", names=("input", "left", "right", "rail"))
    assert butterfly.main([str(path)]) == 1


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "butterfly.raw"
    path.write_bytes(b"Title: butterfly\nNo. Variables: x\n")
    assert butterfly.main([str(path)]) == 1


def test_command_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert butterfly.main([]) == 1
