"""Known answers for transfer_figures.py and its planted faults"""
import os
import subprocess
import sys
from pathlib import Path

import pytest
from planted import failure_problems, figure_problems, planted_copy, printed_figures, problems_by_case

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "transfer_figures.py"
CASES = ROOT / "tests" / "cases" / "transfer"
TOL = 1e-5  # in the figure's own unit (%, % FS, mV, V/A); the script prints 6 decimals

# Output tables built from a formula, so each figure has an exact answer. I = 0.44 ... 2.2 A,
# ideal 0.5 V/A, FS = 1.1 V. An answer of None must fail with no figure printed.
KNOWN = {
    # V = 0.5 I
    "ideal": {"gain_err_pct": 0.0, "nonlin_pct": 0.0, "offset_mv": 0.0, "worst_err_pct": 0.0,
              "gain_v_per_a": 0.5},
    # V = 0.505 I: +1.0 % gain; worst error 0.005 * 2.2 / 1.1 = 1.0 % FS at 2.2 A
    "gain_plus1pct": {"gain_err_pct": 1.0, "nonlin_pct": 0.0, "offset_mv": 0.0,
                      "worst_err_pct": 1.0, "gain_v_per_a": 0.505},
    # V = 0.5 I + 2 mV * (0.5 / 0.025) = 0.5 I + 40 mV; worst error 40 mV / 1.1 V
    "offset_plus2mv": {"gain_err_pct": 0.0, "nonlin_pct": 0.0, "offset_mv": 2.0,
                       "worst_err_pct": 100 * 0.04 / 1.1, "gain_v_per_a": 0.5},
    # V = 0.5 I + 5 mV/A^2 (I - 0.44)(2.2 - I): ideal endpoints, a bow of 5 mV * 0.88^2 =
    # 3.872 mV at 1.32 A, so 0.352 % FS from both the endpoint line and the ideal line
    "bow": {"gain_err_pct": 0.0, "nonlin_pct": 0.352, "offset_mv": 0.0, "worst_err_pct": 0.352},
    # V = 0.5 I - 5 mV/A^2 (I - 0.44)(2.2 - I): the bow turned into a sag, 3.872 mV low at 1.32 A
    "sag": {"gain_err_pct": 0.0, "nonlin_pct": 0.352, "offset_mv": 0.0, "worst_err_pct": 0.352},
    # u = (I - 0.44) / 1.76, V = 0.5 I + 4.4 mV * 8^8/7^7 * u^7 (1 - u): ideal endpoints and a bow
    # whose peak, at u = 7/8 (1.98 A), is exactly 4.4 mV, so 0.4 % FS. It is under 0.36 mV up to
    # 1.32 A
    "bow_high_end": {"gain_err_pct": 0.0, "nonlin_pct": 0.4, "offset_mv": 0.0, "worst_err_pct": 0.4},
    # the mirror, V = 0.5 I + 4.4 mV * 8^8/7^7 * u (1 - u)^7: 4.4 mV at u = 1/8 (0.66 A), under
    # 0.36 mV from 1.32 A
    "bow_low_end": {"gain_err_pct": 0.0, "nonlin_pct": 0.4, "offset_mv": 0.0, "worst_err_pct": 0.4},
    # V = 0.495 I: -1.0 % gain; worst error 0.005 * 2.2 / 1.1 = 1.0 % FS at 2.2 A
    "gain_minus1pct": {"gain_err_pct": -1.0, "nonlin_pct": 0.0, "offset_mv": 0.0,
                       "worst_err_pct": 1.0, "gain_v_per_a": 0.495},
    # mismatch sample, V = 0.51 I - 7 mV * (0.51 / 0.025): 12 % FS low at 1.1 A, live (inside
    # 25 %), so it prints; worst error |0.0044 - 0.1428| V at 0.44 A
    "mismatch_large_offset": {"gain_err_pct": 2.0, "nonlin_pct": 0.0, "offset_mv": -7.0,
                              "worst_err_pct": 100 * 0.1384 / 1.1, "gain_v_per_a": 0.51},
    # nominal run, output stuck at 1 mV: dead
    "nominal_dead": None,
    # nominal run, V = 0.5 I + 80 mV: 7.3 % FS off at 1.1 A, outside the nominal 5 %
    "nominal_offset_out_of_window": None,
    # mismatch sample, output 0 V: 50 % FS off at 1.1 A, outside 25 %
    "mismatch_dead": None,
    # mismatch sample, output flat at 0.55 V: inside 25 % at 1.1 A but it does not move
    "mismatch_flat": None,
    # unreadable inputs: 8 rows, a NaN, no mm column, no file at all (an empty run folder)
    "eight_rows": None,
    "nan_row": None,
    "no_mm_column": None,
    "missing_file": None,
}

# Each planted fault and the case that must catch it (the patch's header says why).
PLANTED = {
    "transfer_swapped_sign": ["offset_plus2mv", "mismatch_large_offset"],
    "transfer_doubled_gain": ["ideal", "gain_plus1pct", "offset_plus2mv"],
    "transfer_missing_netlist": ["missing_file"],
    "transfer_nonlin_no_abs": ["sag"],
    "transfer_nonlin_first_five": ["bow_high_end"],
    "transfer_nonlin_last_five": ["bow_low_end"],
    "transfer_gain_err_abs": ["gain_minus1pct"],
}


def run(script, case, scratch):
    """Runs script on a case as the sign-off tool does; returns (exit code, stdout, stderr)."""
    run_dir = CASES / case
    if case == "missing_file":
        run_dir = scratch / "empty_run"
        run_dir.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), OPENBLAS_NUM_THREADS="1")
    r = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout, r.stderr


def problems(script, case, scratch):
    """What is wrong with script's answer to case; an empty list when it is right."""
    code, out, err = run(script, case, scratch)
    lines = [line for line in out.splitlines() if line.strip()]
    expected = KNOWN[case]
    if expected is None:
        return failure_problems(code, lines, err, "transfer_figures")
    if code != 0:
        return [f"exit {code}: {err.strip()}"]
    figures, stray = printed_figures(lines)
    if stray is not None:
        return [f"stray output line {stray!r}"]
    return figure_problems(figures, expected, ("gain_err_pct", "nonlin_pct", "offset_mv", "worst_err_pct"), TOL)


def all_problems(script, scratch):
    return problems_by_case(problems, script, list(KNOWN), scratch)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return all_problems(SCRIPT, tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_answer(case, clean):
    assert clean[case] == []


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_fails_the_known_answers(fault, tmp_path):
    copy = planted_copy(SCRIPT, fault, tmp_path)
    caught = [case for case, found in all_problems(copy, tmp_path).items() if found]
    missed = [case for case in PLANTED[fault] if case not in caught]
    assert caught and not missed, f"{fault}: caught by {caught}, not by {missed}"
