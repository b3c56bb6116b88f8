"""Known answers for psrr_figures.py and its planted faults"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from planted import failure_problems, figure_problems, planted_copy, printed_figures, problems_by_case

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "psrr_figures.py"
CASES = ROOT / "tests" / "cases" / "psrr"
TOL = 0.006  # dB; the script prints 2 decimals
FIGURES = tuple(f"psrr_{supply}_{tag}_db" for supply in ("vdd", "rail") for tag in ("10k", "100k", "1m"))


def db(magnitude):
    return -20 * math.log10(magnitude)


def same(vdd, rail):
    return {f"psrr_{supply}_{tag}_db": value for supply, value in (("vdd", vdd), ("rail", rail))
            for tag in ("10k", "100k", "1m")}


# case: answer, None for a failure with no figure printed (tests/cases/psrr/make_cases.py writes them)
KNOWN = {
    # VDD loads at 0.01, 0.02, 0.005 V/V and the rail's at 0.1, 0.05, 0.2: the worst is the middle load
    # on VDD and the last on the rail
    "flat": same(db(0.02), db(0.2)),
    # On VDD 0.44 A falls from 0.03 to 0.001 and 2.2 A rises the other way, so the worst is 0.44 A at
    # 10 kHz and 2.2 A at 1 MHz; the rail has the two swapped
    "worst_moves": {"psrr_vdd_10k_db": db(0.03), "psrr_vdd_100k_db": db(0.01), "psrr_vdd_1m_db": db(0.03),
                    "psrr_rail_10k_db": db(0.03), "psrr_rail_100k_db": db(0.01), "psrr_rail_1m_db": db(0.03)},
    # 0.01 at 10 kHz and 0.1 at 1 MHz with no point between: 0.055 at 100 kHz
    "interpolated": {f"psrr_{supply}_{tag}_db": value for supply in ("vdd", "rail")
                     for tag, value in (("10k", db(0.01)), ("100k", db(0.055)), ("1m", db(0.1)))},
    "missing_file": None,
    "no_header": None,
    "garbled": None,
    "nan_value": None,
    "zero_magnitude": None,
    "short_sweep": None,  # VDD's 1.1 A curve stops at 500 kHz
}

# Each planted fault and the cases that must catch it (the patch's header says why).
PLANTED = {
    "psrr_best_load": ["flat", "worst_moves"],
    "psrr_sign": ["flat"],
    "psrr_nan_kept": ["nan_value"],
}


def run(script, case, scratch):
    """Runs script on a copy of a case as the sign-off tool does; returns (exit code, stdout, stderr)."""
    run_dir = scratch / "runs" / case
    shutil.copytree(CASES / case, run_dir)
    env = {"SIGNOFF_DIR": str(run_dir), "PATH": "/usr/bin:/bin"}
    r = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    return r.returncode, r.stdout, r.stderr


def problems(script, case, scratch):
    """What is wrong with script's answer to case; an empty list when it is right."""
    code, out, err = run(script, case, scratch)
    lines = [line for line in out.splitlines() if line.strip()]
    expected = KNOWN[case]
    if expected is None:
        return failure_problems(code, lines, err, "psrr_figures")
    if code != 0:
        return [f"exit {code}: {err.strip()}"]
    figures, stray = printed_figures(lines)
    if stray is not None:
        return [f"stray output line {stray!r}"]
    return figure_problems(figures, expected, FIGURES, TOL)


def all_problems(script, scratch):
    return problems_by_case(problems, script, list(KNOWN), scratch)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return all_problems(SCRIPT, tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_answer(case, clean):
    print(f"case {case}")
    assert clean[case] == []


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_fails_the_known_answers(fault, tmp_path):
    print(f"fault {fault}")
    copy = planted_copy(SCRIPT, fault, tmp_path)
    caught = [case for case, found in all_problems(copy, tmp_path).items() if found]
    missed = [case for case in PLANTED[fault] if case not in caught]
    assert caught and not missed, f"{fault}: caught by {caught}, not by {missed}"
