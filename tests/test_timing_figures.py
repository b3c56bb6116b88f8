"""Known answers for timing_figures.py and its planted faults"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from planted import failure_problems, planted_copy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "timing_figures.py"
CASES = ROOT / "tests" / "cases" / "timing"
WORKERS = min(6, os.cpu_count() or 1)  # cases run side by side, each a subprocess
TOL = 5e-4  # us; the script prints 4 decimals, the sampled exponentials sit within 1e-4 us


def exp_settle(tau_us, run_after_us, span, band):
    """Time for span * (1 - exp(-t/tau)) to stay within band of its value at the end of the run."""
    tail = span * math.exp(-run_after_us / tau_us)
    return tau_us * math.log(span / (band + tail))


def settle_exp(tau_us):  # a 0.88 V step at t_event, run 30 us after it; band 1 % of the step
    tail = 0.88 * math.exp(-30 / tau_us)
    return exp_settle(tau_us, 30, 0.88, 0.01 * (0.88 - tail))


# case: (arguments, answer), None for a failure with no figure printed. The waves are piecewise linear,
# exact under linear interpolation, or exponentials sampled at tau/80 up to 6 tau. The band is 1 % of the
# step (settle) or 11 mV (startup).
KNOWN = {
    # up: tau 1 us, 0.22 -> 1.1 V; down: tau 2 us, 1.1 -> 0.22 V; answers ~ tau * ln(100)
    "settle_exp": (["settle", "up_exp", "down_exp"],
                   {"settle_us": settle_exp(1.0), "settle_down_us": settle_exp(2.0)}),
    # up rings: 1.12 V at 11 us, 1.09 V at 13 us (10 mV out, band 8.8 mV), 1.10 V at 15 us:
    # it enters the band at 10.97 us but stays within only from 13 + 2 * 0.12 = 13.24 us.
    # down: 0.20 V at 11 us, 0.235 V at 13 us (15 mV out), 0.22 V at 15 us: 13 + 2 * 6.2/15 us
    "settle_ring": (["settle", "up_ring", "down_ring"],
                    {"settle_us": 3.24, "settle_down_us": 3.0 + 2 * 6.2 / 15}),
    # up stuck at 0.22 V: no step, so the run's length 40 - 10 us
    "settle_stuck": (["settle", "up_stuck", "down_exp"],
                     {"settle_us": 30.0, "settle_down_us": settle_exp(2.0)}),
    # up never settles: 0.9 V at 11 us, then a drift of 0.2 V over 29 us to 1.1 V at 40 us;
    # within 8.8 mV of 1.1 V only from 40 - 0.0088 * 29 / 0.2 = 38.724 us.
    # down stops at 0.32 V: a step of 0.78 V, under 90 % of 0.88 V, so its run's length 50 - 10 us
    "settle_drift_and_short": (["settle", "up_drift", "down_short"],
                               {"settle_us": 28.724, "settle_down_us": 40.0}),
    # output at 0 V before the step (0.22 V expected): the channel does not run
    "settle_dead": (["settle", "up_dead", "down_exp"], None),
    "settle_nan": (["settle", "up_nan", "down_exp"], None),
    "settle_three_columns": (["settle", "up_3col", "down_exp"], None),
    "settle_no_t_event": (["settle", "up_no_t_event", "down_exp"], None),
    "settle_five_points": (["settle", "up_five_points", "down_exp"], None),
    "settle_missing_file": (["settle", "up_exp", "no_such_wave"], None),
    "settle_one_stem": (["settle", "up_exp"], None),
    # ramp at 5 us. lo (0.22 V): 0.30 V at 12 us (80 mV out), 0.21 V at 14 us (10 mV, inside
    # 11 mV): stays within from 12 + 2 * 69/90 us. hi (1.1 V): 1.1 * (1 - exp(-(t - 6 us)/3 us)),
    # run to 50 us: 1 us + tau * ln(1.1 / (11 mV + tail))
    "startup_two_loads": (["startup", "ramp_lo", "ramp_hi"],
                          {"startup_us": 1 + exp_settle(3.0, 44, 1.1, 0.011),
                           "startup_ramp_lo_us": 7 + 2 * 69 / 90,
                           "startup_ramp_hi_us": 1 + exp_settle(3.0, 44, 1.1, 0.011)}),
    # stuck at 0 V, 0.22 V expected: the run's length 50 - 5 us
    "startup_dead": (["startup", "ramp_dead"], {"startup_us": 45.0, "startup_ramp_dead_us": 45.0}),
    # off: final 1.065 V, 3.2 % FS from 1.1 V, so the run's length 40 - 5 us.
    # near: final 1.07 V, 2.7 % FS, is judged: 1.2 V at 8 us, 1.07 V at 10 us: 8 + 2 * 119/130 us
    "startup_final_off_and_near": (["startup", "ramp_off", "ramp_near"],
                                   {"startup_us": 35.0, "startup_ramp_off_us": 35.0,
                                    "startup_ramp_near_us": 3 + 2 * 119 / 130}),
    "startup_missing_file": (["startup", "ramp_lo", "no_such_wave"], None),
    "startup_no_stem": (["startup"], None),
    "startup_bad_stem": (["startup", "../ramp_lo"], None),
}

# Each planted fault and the cases that must catch it (the patch's header says why).
PLANTED = {
    "timing_swapped_sign": ["settle_exp", "settle_ring"],
    "timing_doubled_gain": ["settle_exp", "startup_two_loads"],
    "timing_missing_netlist": ["settle_missing_file", "startup_missing_file"],
}


def problems(script, case):
    """What is wrong with script's answer to case; an empty list when it is right."""
    args, expected = KNOWN[case]
    env = dict(os.environ, SIGNOFF_DIR=str(CASES), OPENBLAS_NUM_THREADS="1")
    r = subprocess.run([sys.executable, str(script), *args], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    lines = [line for line in r.stdout.splitlines() if line.strip()]
    if expected is None:
        return failure_problems(r.returncode, lines, r.stderr, "timing_figures")
    if r.returncode != 0:
        return [f"exit {r.returncode}: {r.stderr.strip()}"]
    figures = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if not sep:
            return [f"stray output line {line!r}"]
        figures[name] = float(value)
    found = [f"unexpected figure {name}" for name in figures if name not in expected]
    for name, want in expected.items():
        if name not in figures:
            found.append(f"{name} missing")
        elif abs(figures[name] - want) > TOL:
            found.append(f"{name} = {figures[name]}, expected {want:.6f}")
    return found


def all_problems(script):
    """problems() of every case, run side by side: {case: [...]}."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(KNOWN, pool.map(lambda case: problems(script, case), KNOWN)))


@pytest.fixture(scope="module")
def clean():
    return all_problems(SCRIPT)


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_answer(case, clean):
    assert clean[case] == []


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_fails_the_known_answers(fault, tmp_path):
    copy = planted_copy(SCRIPT, fault, tmp_path)
    caught = [case for case, found in all_problems(copy).items() if found]
    missed = [case for case in PLANTED[fault] if case not in caught]
    assert caught and not missed, f"{fault}: caught by {caught}, not by {missed}"
