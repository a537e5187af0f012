# ============================================================================
# test_model_plots.py : reading the model's bit-fail curves
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import model_plots  # noqa: E402


def test_curve_keeps_supply_order_and_values():
    supply, fresh = model_plots.read_curve(CASES / "model_curve.csv")
    assert supply == [1.40, 1.30]
    assert fresh == pytest.approx([-169.3691, -159.2143])


@pytest.mark.parametrize("name", ["model_curve_garbled.csv", "model_curve_empty.csv"])
def test_garbled_or_empty_curve_fails(name):
    with pytest.raises(model_plots.CurveError):
        model_plots.read_curve(CASES / name)


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "tt_low_range_1_vdd_1.4"
    folder.mkdir()
    (folder / "model_curve.csv").write_text((CASES / "model_curve.csv").read_text())
    with pytest.raises(model_plots.CurveError, match="corner ss"):
        model_plots.curves(tmp_path)
