"""Known answers for model/fit.py, and its planted faults"""
import os
import shutil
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

# Size of each card parameter below which TOLERANCE is taken of this size instead
SCALE = {"gain": 1.0, "vos": 1e-4, "bow": 0.01, "kline": 1e-5, "vrail0": 1.0, "fsense": 1e3, "nsense": 1.0,
         "fmirror": 1e3, "nmirror": 1.0, "vshref": 0.01, "fbuffer": 1e3, "vomin": 1e-3, "vhead": 1e-3,
         "irsp0": 1e-7, "grsp": 1e-5, "irsn0": 1e-9, "grsn": 1e-6, "idd0": 1e-6, "gdd": 1e-5}

# Each planted fault and the cases that must catch it
PLANTED = {
    "model_swapped_sign": ["nominal", "offset_negative"],
    "model_doubled_gain": ["nominal", "gain_low"],
    "model_missing_netlist": ["missing_mirror"],
    "model_card_vrail0_fixed": ["rail_low"],
    "model_card_vhead_sign": ["nominal", "gain_low"],
    "model_card_supply_swapped": ["nominal", "rail_low"],
    "model_card_idd_offset_dropped": ["nominal", "rail_low"],
    "model_card_mirror_level": ["mirror_pole_scaling"],
    "model_card_bow_sign": ["bow_sense", "bow_mirror"],
}


def make_case(name, scratch):
    case = CASES[name]
    folder = Path(scratch) / name
    synthesize(case["blocks"], folder)
    if "spoil" in case:
        spoil(folder, case["spoil"])
    return folder


def run(script, folder, scratch):
    """Fit a copy of a case's block runs: exit code, printed figures, the card's parameters, log."""
    work = Path(scratch) / folder.name
    shutil.copytree(folder, work)
    done = subprocess.run([sys.executable, str(script), str(work)], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, read_card(work / "railsense.model"), done.stderr


def read_card(path):
    """Parameters of the .model line of a card; None when there is no card."""
    if not path.is_file():
        return None
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith(".model")]
    if len(lines) != 1 or lines[0][1:3] != ["railsense_fit", "railsense"]:
        return {}
    card = {}
    for word in lines[0][3:]:
        name, _, value = word.partition("=")
        try:
            card[name] = float(value)
        except ValueError:
            card[name] = None
    return card


def misses(name, code, figures, card):
    """What a case's answers say is wrong in a run, as text; empty when it holds."""
    case = CASES[name]
    if case["answers"] is None:
        if code != 0 and not figures and card is None:
            return []
        return [f"exit {code} with {len(figures)} figures and a card {card is not None}, expected a failure"]
    if code != 0:
        return [f"exit {code}"]
    tolerance = case.get("tolerance", {})
    found = []
    for figure, expected in case["answers"].items():
        limit = tolerance.get(figure, TOLERANCE)
        got = figures.get(figure)
        if got is None or abs(got - expected) > limit * max(1.0, abs(expected)):
            found.append(f"{figure} = {got}, expected {expected}")
    if card is None:
        return found + ["no model card written"]
    if set(card) != set(case["card"]):
        found.append(f"card parameters {sorted(card)}, expected {sorted(case['card'])}")
    for parameter, expected in case["card"].items():
        limit = tolerance.get(parameter, TOLERANCE)
        got = card.get(parameter)
        if got is None or abs(got - expected) > limit * max(SCALE[parameter], abs(expected)):
            found.append(f"card {parameter} = {got}, expected {expected}")
    return found


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    scratch = tmp_path_factory.mktemp("model_cases")
    print(f"synthesizing {len(CASES)} model fit cases", file=sys.stderr)
    return {name: make_case(name, scratch) for name in CASES}


def test_every_valid_case_has_a_full_card():
    for name, case in CASES.items():
        if case["answers"] is not None:
            assert set(case["card"]) == set(SCALE), name


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer(name, folders, tmp_path):
    code, figures, card, log = run(SCRIPT, folders[name], tmp_path)
    assert not misses(name, code, figures, card), log


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(fault, folders, tmp_path):
    copy = planted_copy(SCRIPT, fault, tmp_path)
    print(f"{fault}: fitting {', '.join(PLANTED[fault])} with the planted copy", file=sys.stderr)

    def attempt(name):
        return name, run(copy, folders[name], tmp_path / "runs")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(attempt, PLANTED[fault]))
    caught = [name for name, (code, figures, card, _) in results if misses(name, code, figures, card)]
    assert caught == PLANTED[fault], f"{fault} passed {sorted(set(PLANTED[fault]) - set(caught))}"
