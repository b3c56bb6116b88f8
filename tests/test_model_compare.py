"""Known answers for the model bench's comparison"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_compare"
TOLERANCE = 1e-6

# Slopes from 1.0 to 1.2 A, outputs at 1.1 A
KNOWN = {
    "equal": {"gain_err_pct": 0.0, "out_err_mv": 0.0, "channel_gain_v_per_a": 0.5},
    "model_steeper": {"gain_err_pct": 1.0, "out_err_mv": 0.0, "model_slope_v_per_a": 0.505},
    "channel_steeper": {"gain_err_pct": 100 * (0.5 / 0.505 - 1), "out_err_mv": 0.0},
    "model_offset": {"gain_err_pct": 0.0, "out_err_mv": 2.0},
    "channel_dead": None,
    "wrong_levels": None,
    "missing_file": None,
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answer(name):
    print(f"comparing case {name}", file=sys.stderr)
    if KNOWN[name] is None:
        with pytest.raises(bench.BenchError):
            bench.compare(CASES / name)
        return
    figures = bench.compare(CASES / name)
    for figure, expected in KNOWN[name].items():
        assert figures[figure] == pytest.approx(expected, abs=TOLERANCE), figure
