"""Known answers for benches/stress_figures.py.

Each case in tests/cases/stress/CASE holds a netlist (run.sp) and a hand-written wave file
(wave.dat, in the deck's `wrdata ... all` format). Case "known": XN1 (nfet, d=rsp g=g s=0) and XP1
(pfet written drain-source reversed, d=rsp g=c s=0; its physical source is the higher end, rsp;
taken as written, its |Vgs| would read max |c| = 7.0):
  XN1 |Vgs| = max |g| = 3.2, |Vds| = max |rsp| = 9.0
  XP1 |Vgs| = max |c - rsp| = 2.5 (at 1 us), |Vds| = 9.0
so vgs_max_v = 3.2, vds_max_v = 9.0, hv_devices = 2; its 1.8 V device XL1 (d=rsp g=c s=0) gives
lv_vgs_max_v = max |c| = 7.0 and lv_vds_max_v = 9.0.
Case "lv" (and "lv_swapped", the same devices listed in the other order): XL1 (nfet_01v8, d=n2 g=n3
s=0) has |Vgs| 1.5 and |Vds| 2.3; XL2 (pfet_01v8_lvt, d=0 g=0 s=n1) has |Vgs| = |Vds| = 2.1, so the
worst |Vgs| is XL2's 2.1 and the worst |Vds| XL1's 2.3; HV XH1 (d=n1 g=n2 s=0): 2.3 and 2.1.
A case whose answer is None must exit non-zero with no figure printed.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stress_figures.py"
CASES = ROOT / "tests" / "cases" / "stress"
TOL = 1e-4

KNOWN = {
    "known": {"vgs_max_v": 3.2, "vds_max_v": 9.0, "hv_devices": 2,
              "lv_vgs_max_v": 7.0, "lv_vds_max_v": 9.0, "lv_devices": 1},
    "lv": {"vgs_max_v": 2.3, "vds_max_v": 2.1, "hv_devices": 1,
           "lv_vgs_max_v": 2.1, "lv_vds_max_v": 2.3, "lv_devices": 2},
    "lv_swapped": {"vgs_max_v": 2.3, "vds_max_v": 2.1, "hv_devices": 1,
                   "lv_vgs_max_v": 2.1, "lv_vds_max_v": 2.3, "lv_devices": 2},
    "missing_node": None,  # the wave lacks node c: no figure
    "no_hv": None,  # no g5v0d10v5 device: no figure
    "no_lv": None,  # no 01v8 device: no figure
}


def run(case, tmp_path):
    shutil.copy(CASES / case / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / case / "wave.dat", tmp_path / "wave.dat")
    print(f"case {case}")
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT), "wave"], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_answer(case, tmp_path):
    r = run(case, tmp_path)
    figures = {}
    for line in r.stdout.splitlines():
        if not line.startswith("#") and "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    want = KNOWN[case]
    if want is None:
        assert r.returncode != 0 and not figures, r.stdout
        return
    assert r.returncode == 0, r.stderr
    for name, value in want.items():
        assert abs(figures[name] - value) < TOL, f"{name} = {figures.get(name)}, expected {value}"
