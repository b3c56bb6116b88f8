"""Planted faults for the script tests"""
import shutil
import subprocess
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
