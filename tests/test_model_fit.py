"""Known answers for model/fit.py, and its three planted faults"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from planted import planted_copy
from synthetic_blocks import load_cases, spoil, synthesize

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "fit.py"
CASES = load_cases()
WORKERS = min(6, os.cpu_count() or 1)
TOLERANCE = 1e-3  # relative, or absolute in the figure's unit near zero

# Each planted fault and the cases that must catch it
PLANTED = {
    "model_swapped_sign": ["nominal", "offset_negative"],
    "model_doubled_gain": ["nominal", "gain_low"],
    "model_missing_netlist": ["missing_mirror"],
}


def make_case(name, scratch):
    case = CASES[name]
    folder = Path(scratch) / name
    synthesize(case["blocks"], folder)
    if "spoil" in case:
        spoil(folder, case["spoil"])
    return folder


def run(script, folder):
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def misses(name, code, figures):
    """What a case's answers say is wrong in a run, as text; empty when it holds."""
    answers = CASES[name]["answers"]
    if answers is None:
        return [] if code != 0 and not figures else [f"exit {code} with {len(figures)} figures, expected a failure"]
    if code != 0:
        return [f"exit {code}"]
    found = []
    for figure, expected in answers.items():
        limit = CASES[name].get("tolerance", {}).get(figure, TOLERANCE)
        got = figures.get(figure)
        if got is None or abs(got - expected) > limit * max(1.0, abs(expected)):
            found.append(f"{figure} = {got}, expected {expected}")
    return found


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    scratch = tmp_path_factory.mktemp("model_cases")
    print(f"synthesizing {len(CASES)} model fit cases", file=sys.stderr)
    return {name: make_case(name, scratch) for name in CASES}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer(name, folders):
    code, figures, log = run(SCRIPT, folders[name])
    assert not misses(name, code, figures), log


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(fault, folders, tmp_path):
    copy = planted_copy(SCRIPT, fault, tmp_path)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda name: (name, run(copy, folders[name])), PLANTED[fault]))
    caught = [name for name, (code, figures, _) in results if misses(name, code, figures)]
    assert caught == PLANTED[fault], f"{fault} passed {sorted(set(PLANTED[fault]) - set(caught))}"
