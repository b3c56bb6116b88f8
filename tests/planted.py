"""Planted faults and known answers for the script tests"""
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def planted_copy(script, fault, scratch):
    """A copy of a project script, at its own path in a scratch root, with tests/faults/<fault>.patch applied.
    The patch's first line must say it is a deliberate test bug."""
    head = (FAULTS / f"{fault}.patch").read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower(), f"{fault}.patch does not open with 'deliberate test bug'"
    root = Path(scratch) / "copy"
    copy = root / Path(script).resolve().relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    shutil.copy(script, copy)
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / f"{fault}.patch")],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, f"{fault}.patch does not apply: {r.stdout}{r.stderr}"
    assert copy.read_text() != script.read_text()
    return copy


def figure_problems(figures, expected, required, tolerance):
    """What is wrong with printed figures against their known answers, and which required ones are missing"""
    found = []
    for name, want in expected.items():
        if name not in figures:
            found.append(f"{name} missing")
        elif abs(figures[name] - want) > tolerance:
            found.append(f"{name} = {figures[name]}, expected {want}")
    for name in required:
        if name not in figures and name not in expected:
            found.append(f"{name} missing")
    return found


def failure_problems(code, lines, err, script_name, progress=False):
    """What is wrong with a run that had to fail: exit 0, a figure printed, or a reason on stderr that is
    not one line of the script's own; with progress, the script's progress lines may come before it"""
    found = []
    if code == 0:
        found.append("exit 0 where a failure was due")
    if lines:
        found.append(f"printed {lines!r} where no figure was due")
    reasons = err.strip().splitlines()
    own = all(line.startswith(f"{script_name}: ") for line in reasons)
    if not reasons or not own or (not progress and len(reasons) != 1):
        found.append(f"reason is not one line of the script's own: {err!r}")
    return found


def problems_by_case(problems, script, cases, scratch):
    """problems(script, case, scratch) of every case, run side by side: {case: [...]}"""
    with ThreadPoolExecutor(min(6, os.cpu_count() or 1)) as pool:
        found = pool.map(lambda case: problems(script, case, scratch), cases)
        return dict(zip(cases, found))


def printed_figures(lines, comments=False):
    """{name: value} of 'name = value' lines, and the first line that is neither (None when all are);
    with comments, lines starting with # are passed over"""
    figures = {}
    for line in lines:
        if comments and line.startswith("#"):
            continue
        name, sep, value = line.partition(" = ")
        if not sep:
            return figures, line
        figures[name] = float(value)
    return figures, None
