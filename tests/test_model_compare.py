"""Known answers for the model bench's comparison"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_compare"
TOLERANCE = 1e-6

# Slopes from 1.0 to 1.2 A, outputs at 1.1 A, changes from 4.5 to 9 V, departures from the endpoint line
KNOWN = {
    "equal": {"gain_err_pct": 0.0, "out_err_mv": 0.0, "channel_gain_v_per_a": 0.5, "channel_line_mv": 1.0,
              "model_line_mv": 1.0, "line_err_mv": 0.0, "channel_nonlin_pct": 0.0, "model_nonlin_pct": 0.0,
              "bow_err_pct": 0.0},
    "model_steeper": {"gain_err_pct": 1.0, "out_err_mv": 0.0, "model_slope_v_per_a": 0.505},
    "channel_steeper": {"gain_err_pct": 100 * (0.5 / 0.505 - 1), "out_err_mv": 0.0},
    "model_offset": {"gain_err_pct": 0.0, "out_err_mv": 2.0, "line_err_mv": 0.0},
    "channel_offset": {"gain_err_pct": 0.0, "out_err_mv": -2.0, "line_err_mv": 0.0},
    "line_model_larger": {"line_err_mv": 0.5, "channel_line_mv": 1.0, "model_line_mv": 1.5, "out_err_mv": 0.0},
    "line_channel_larger": {"line_err_mv": -0.5, "channel_line_mv": 1.5, "model_line_mv": 1.0},
    "line_model_sign": {"line_err_mv": -2.2, "channel_line_mv": 1.1, "model_line_mv": -1.1},
    "bow_channel": {"channel_nonlin_pct": 0.352, "model_nonlin_pct": 0.0, "bow_err_pct": 0.352},
    "bow_model": {"channel_nonlin_pct": 0.0, "model_nonlin_pct": 0.352, "bow_err_pct": 0.352},
    "bow_opposite": {"channel_nonlin_pct": 0.352, "model_nonlin_pct": 0.352, "bow_err_pct": 0.704},
    "bump_low_end": {"channel_nonlin_pct": 0.3 / 11, "model_nonlin_pct": 0.1 / 11, "bow_err_pct": 0.3 / 11},
    "bump_high_end": {"channel_nonlin_pct": 0.1 / 11, "model_nonlin_pct": 0.3 / 11, "bow_err_pct": 0.3 / 11},
    "channel_dead": None,
    "model_dead": None,
    "wrong_levels": None,
    "wrong_rails": None,
    "nan_value": None,
    "garbled": None,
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


def test_every_case_is_listed():
    folders = sorted(path.name for path in CASES.iterdir() if path.is_dir())
    assert folders == sorted(KNOWN)
