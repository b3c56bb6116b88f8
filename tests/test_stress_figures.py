"""Known answers for stress_figures.py"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stress_figures.py"
CASES = ROOT / "tests" / "cases" / "stress"
TOL = 1e-4

# An answer of None must fail with no figure printed.
KNOWN = {
    # |Vgs|, |Vds| in V: XN1 (nfet) 3.2, 9.0. XP1 (pfet) is written drain-source reversed, so its source
    # is the higher end, rsp: 2.5, 9.0 (|Vgs| 7.0 taken as written). The 1.8 V XL1: 7.0, 9.0.
    "known": {"vgs_max_v": 3.2, "vds_max_v": 9.0, "hv_devices": 2,
              "lv_vgs_max_v": 7.0, "lv_vds_max_v": 9.0, "lv_devices": 1},
    # |Vgs|, |Vds| in V: XL1 (nfet_01v8) 1.5, 2.3, XL2 (pfet_01v8_lvt) 2.1, 2.1, HV XH1 2.3, 2.1
    "lv": {"vgs_max_v": 2.3, "vds_max_v": 2.1, "hv_devices": 1,
           "lv_vgs_max_v": 2.1, "lv_vds_max_v": 2.3, "lv_devices": 2},
    # lv with the devices listed in the other order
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
