"""Known answers for stress_figures.py and its planted faults"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from planted import failure_problems, figure_problems, planted_copy, printed_figures, problems_by_case

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stress_figures.py"
CASES = ROOT / "tests" / "cases" / "stress"
TOL = 1e-4  # V; the script prints 4 decimals
FIGURES = ("vgs_max_v", "vds_max_v", "lv_vgs_max_v", "lv_vds_max_v", "hv_devices", "lv_devices")

# case: (wave stems, answer), None for a failure with no figure printed. An nfet's source is the
# lower of its drain and source at each instant, a pfet's the higher.
KNOWN = {
    # |Vgs|, |Vds| in V: XN1 (nfet) 3.2, 9.0. XP1 (pfet) is written drain-source reversed, so its source
    # is the higher end, rsp: 2.5, 9.0 (|Vgs| 7.0 taken as written). The 1.8 V XL1: 7.0, 9.0.
    "known": (["wave"], {"vgs_max_v": 3.2, "vds_max_v": 9.0, "hv_devices": 2,
                         "lv_vgs_max_v": 7.0, "lv_vds_max_v": 9.0, "lv_devices": 1}),
    # |Vgs|, |Vds| in V: XL1 (nfet_01v8) 1.5, 2.3, XL2 (pfet_01v8_lvt) 2.1, 2.1, HV XH1 2.3, 2.1
    "lv": (["wave"], {"vgs_max_v": 2.3, "vds_max_v": 2.1, "hv_devices": 1,
                      "lv_vgs_max_v": 2.1, "lv_vds_max_v": 2.3, "lv_devices": 2}),
    # lv with the devices listed in the other order
    "lv_swapped": (["wave"], {"vgs_max_v": 2.3, "vds_max_v": 2.1, "hv_devices": 1,
                              "lv_vgs_max_v": 2.1, "lv_vds_max_v": 2.3, "lv_devices": 2}),
    # The netlist of known with rsp >= 0 throughout, so |Vgs| is |g| for XN1, |c - rsp| for XP1 and
    # |c| for XL1, and |Vds| is rsp for all three. High wave, (rsp, g, c) = (8.5, 4.1, 6.0) at 1 us
    # and (7.0, 1.0, 1.2) at 2 us: HV |Vgs| max(4.1, 1.0, 2.5, 5.8) = 5.8 (XP1), |Vds| 8.5, LV
    # |Vgs| 6.0. Low wave, (6.0, 3.3, 4.4) and (5.0, 0.5, 0.9): HV |Vgs| max(3.3, 0.5, 1.6, 4.1)
    # = 4.1, |Vds| 6.0, LV |Vgs| 4.4. Here wave1 is the high wave
    "two_waves_worst_first": (["wave1", "wave2"], {"vgs_max_v": 5.8, "vds_max_v": 8.5, "hv_devices": 2,
                                                   "lv_vgs_max_v": 6.0, "lv_vds_max_v": 8.5,
                                                   "lv_devices": 1}),
    # the same two waves, the high one second
    "two_waves_worst_second": (["wave1", "wave2"], {"vgs_max_v": 5.8, "vds_max_v": 8.5, "hv_devices": 2,
                                                    "lv_vgs_max_v": 6.0, "lv_vds_max_v": 8.5,
                                                    "lv_devices": 1}),
    "missing_node": (["wave"], None),  # the wave lacks node c
    "no_hv": (["wave"], None),  # no g5v0d10v5 device
    "no_lv": (["wave"], None),  # no 01v8 device
    # unreadable waves: no file at all, a NaN, a line of text, zero bytes, a header alone
    "absent_wave": (["wave"], None),
    "wave_nan": (["wave"], None),
    "wave_text": (["wave"], None),
    "wave_empty": (["wave"], None),
    "wave_header_only": (["wave"], None),
}

# Each planted fault and the cases that must catch it (the patch's header says why).
PLANTED = {
    "stress_absent_wave_skipped": ["absent_wave"],
    "stress_nan_kept": ["wave_nan"],
    "stress_first_wave_only": ["two_waves_worst_second"],
    "stress_last_wave_only": ["two_waves_worst_first"],
}


def run(script, case, scratch):
    """Runs script on a copy of a case as the sign-off tool does; returns (exit code, stdout, stderr)."""
    run_dir = scratch / "runs" / case
    shutil.copytree(CASES / case, run_dir)
    env = {"SIGNOFF_DIR": str(run_dir), "PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "1"}
    r = subprocess.run([sys.executable, str(script), *KNOWN[case][0]], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout, r.stderr


def problems(script, case, scratch):
    """What is wrong with script's answer to case; an empty list when it is right."""
    code, out, err = run(script, case, scratch)
    lines = [line for line in out.splitlines() if line.strip()]
    expected = KNOWN[case][1]
    if expected is None:
        # Progress lines come first, so only the last line is the reason
        return failure_problems(code, lines, err, "stress_figures", progress=True)
    if code != 0:
        return [f"exit {code}: {err.strip()}"]
    figures, stray = printed_figures(lines, comments=True)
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
