"""Known answers for the model records' figures"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

CURRENT = np.round(np.arange(0, 2.5001, 0.01), 10)


@pytest.mark.parametrize("slope, gain_err, worst", [(0.505, 1.0, 1.0), (0.495, -1.0, 1.0)])
def test_gain(slope, gain_err, worst):
    print(f"transfer of slope {slope}", file=sys.stderr)
    figures = records.transfer_figures(CURRENT, slope * CURRENT)
    assert figures["gain_err_pct"] == pytest.approx(gain_err, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["worst_err_pct"] == pytest.approx(worst, abs=1e-9)
    assert figures["worst_err_full_pct"] == pytest.approx(100 * 0.005 * 2.5 / 1.1, abs=1e-9)


def test_bow():
    # 5 mV/A^2 (I - 0.44)(2.2 - I) peaks at 1.32 A with 3.872 mV, 0.352 % FS
    vout = 0.5 * CURRENT + 0.005 * (CURRENT - 0.44) * (2.2 - CURRENT)
    figures = records.transfer_figures(CURRENT, vout)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0.352, abs=1e-9)
    assert figures["out_zero_mv"] == pytest.approx(1e3 * 0.005 * -0.44 * 2.2, abs=1e-9)


def test_short_sweep_fails():
    with pytest.raises(SystemExit):
        records.transfer_figures(CURRENT[CURRENT <= 2.0], 0.5 * CURRENT[CURRENT <= 2.0])


@pytest.mark.parametrize("tau", [1e-6, 3e-6])
def test_settling(tau):
    # 1 % of 0.88 V after tau ln(100), up and down
    time = np.arange(0, 250e-6, 10e-9)
    up = np.where(time < 100e-6, 0.22, 1.1 - 0.88 * np.exp(-(time - 100e-6) / tau))
    down = np.where(time < 151e-6, up, 0.22 + (up[time < 151e-6][-1] - 0.22) * np.exp(-(time - 151e-6) / tau))
    expected = 1e6 * tau * math.log(100)
    assert records.settling(time, down, 100e-6, 150e-6) == pytest.approx(expected, abs=0.02)
    assert records.settling(time, down, 151e-6, 250e-6) == pytest.approx(expected, abs=0.02)


def test_flat_step_fails():
    time = np.arange(0, 250e-6, 10e-9)
    with pytest.raises(SystemExit):
        records.settling(time, np.full_like(time, 0.22), 100e-6, 150e-6)
