"""Known answers for the model records' figures, and their planted faults"""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from planted import planted_copy
from test_model_va import compile_model

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "records.py"
COMPARE = ROOT / "tests" / "cases" / "model_compare" / "equal" / "compare.dat"
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

CURRENT = np.round(np.arange(0, 2.5001, 0.01), 10)
RAIL = np.round(np.arange(4.5, 9.0001, 0.05), 10)

# A card at 0.5 V/A with no offset, a rail term of -1 mV/V and a bow of 0.1 % FS at 1.32 A
CARD = {"gain": 20.0, "vos": 0.0, "bow": 1e-3 * 1.1 / (0.022 ** 2), "kline": -1e-3, "vrail0": 6.75,
        "fsense": 100e3, "fmirror": 1e6, "fbuffer": 1e6, "vomin": 0.005, "vhead": 0.05}


def load(path):
    """records.py, or a planted copy of it with the real fit.py and bench.py beside it."""
    for name in ("fit.py", "bench.py"):
        if not (path.parent / name).is_file():
            shutil.copy(ROOT / "model" / name, path.parent / name)
    spec = importlib.util.spec_from_file_location(f"records_{abs(hash(str(path)))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    print("records: compiling the model", file=sys.stderr)
    return compile_model(ROOT / "model" / "railsense.va", tmp_path_factory.mktemp("records_model"))


def corner_folder(folder, osdi, leave_out=()):
    """A model bench run folder for one corner, with the chosen card, less the files named."""
    folder.mkdir(parents=True, exist_ok=True)
    files = {
        "header.spice": "* tt\n.param vdd=1.8\n.param vrail=6.75\n",
        "railsense.model": ".model railsense_fit railsense "
                           + " ".join(f"{key}={value:.9g}" for key, value in CARD.items()) + "\n",
        "compare.dat": COMPARE.read_text(),
    }
    for name, text in files.items():
        if name not in leave_out:
            (folder / name).write_text(text)
    if "railsense.osdi" not in leave_out:
        (folder / "railsense.osdi").symlink_to(osdi)
    return folder


# Each check takes the module under test and a scratch folder, and asserts its known answer

def check_gain(module, scratch, osdi):
    for slope, gain_err in ((0.505, 1.0), (0.495, -1.0)):
        figures = module.transfer_figures(CURRENT, slope * CURRENT)
        assert figures["gain_err_pct"] == pytest.approx(gain_err, abs=1e-9)
        assert figures["nonlin_pct"] == pytest.approx(0.0, abs=1e-9)
        assert figures["worst_err_pct"] == pytest.approx(1.0, abs=1e-9)
        assert figures["worst_err_full_pct"] == pytest.approx(100 * 0.005 * 2.5 / 1.1, abs=1e-9)


def check_bow(module, scratch, osdi):
    # 5 mV/A^2 (I - 0.44)(2.2 - I) peaks at 1.32 A with 3.872 mV, 0.352 % FS
    vout = 0.5 * CURRENT + 0.005 * (CURRENT - 0.44) * (2.2 - CURRENT)
    figures = module.transfer_figures(CURRENT, vout)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0.352, abs=1e-9)
    assert figures["out_zero_mv"] == pytest.approx(1e3 * 0.005 * -0.44 * 2.2, abs=1e-9)


def check_sag(module, scratch, osdi):
    # The same bow below the endpoint line
    vout = 0.5 * CURRENT - 0.005 * (CURRENT - 0.44) * (2.2 - CURRENT)
    figures = module.transfer_figures(CURRENT, vout)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0.352, abs=1e-9)
    assert figures["worst_err_pct"] == pytest.approx(0.352, abs=1e-9)
    assert figures["out_zero_mv"] == pytest.approx(1e3 * 0.005 * 0.44 * 2.2, abs=1e-9)


def check_worst_at_low_end(module, scratch, osdi):
    # Error 5 mV - 2 mV/A I: 4.12 mV at 0.44 A, 0.6 mV at 2.2 A, 5 mV at 0 A
    vout = 0.5 * CURRENT + 0.005 - 0.002 * CURRENT
    figures = module.transfer_figures(CURRENT, vout)
    assert figures["gain_err_pct"] == pytest.approx(-0.4, abs=1e-9)
    assert figures["worst_err_pct"] == pytest.approx(100 * 0.00412 / 1.1, abs=1e-9)
    assert figures["worst_err_full_pct"] == pytest.approx(100 * 0.005 / 1.1, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0.0, abs=1e-9)


def check_short_sweep_fails(module, scratch, osdi):
    with pytest.raises(SystemExit):
        module.transfer_figures(CURRENT[CURRENT <= 2.0], 0.5 * CURRENT[CURRENT <= 2.0])


def check_line_sign(module, scratch, osdi):
    for change in (1.2e-3, -1.2e-3):
        vout = 0.55 + change * (RAIL - 4.5) / 4.5
        assert module.line_change(RAIL, vout) == pytest.approx(1e3 * change, abs=1e-9)
    with pytest.raises(SystemExit):
        module.line_change(RAIL[RAIL <= 8.0], 0.55 + 0 * RAIL[RAIL <= 8.0])


def check_settling(module, scratch, osdi):
    # 1 % of 0.88 V after tau ln(100), up and down
    time = np.arange(0, 250e-6, 10e-9)
    for tau in (1e-6, 3e-6):
        up = np.where(time < 100e-6, 0.22, 1.1 - 0.88 * np.exp(-(time - 100e-6) / tau))
        down = np.where(time < 151e-6, up, 0.22 + (up[time < 151e-6][-1] - 0.22) * np.exp(-(time - 151e-6) / tau))
        expected = 1e6 * tau * math.log(100)
        assert module.settling(time, down, 100e-6, 150e-6) == pytest.approx(expected, abs=0.02)
        assert module.settling(time, down, 151e-6, 250e-6) == pytest.approx(expected, abs=0.02)
    with pytest.raises(SystemExit):
        module.settling(time, np.full_like(time, 0.22), 100e-6, 150e-6)


def check_run_corner(module, scratch, osdi):
    # The bow about 1.1 A tilts the endpoint slope by 0.625 mV/A, the rail term through 20 mOhm by 0.02 mV/A
    figures = module.run_corner(corner_folder(scratch / "complete", osdi), "tt")
    assert figures["gain_err_pct"] == pytest.approx(100 * 0.000645 / 0.5, abs=0.002)
    assert figures["nonlin_pct"] == pytest.approx(0.1, abs=0.002)
    assert figures["line_mv"] == pytest.approx(-4.5, abs=0.01)
    assert figures["channel_nonlin_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["channel_line_mv"] == pytest.approx(1.0, abs=1e-9)


def check_missing_files(module, scratch, osdi):
    for name in ("header.spice", "railsense.model", "railsense.osdi", "compare.dat"):
        print(f"records: run_corner without {name}", file=sys.stderr)
        with pytest.raises(SystemExit):
            module.run_corner(corner_folder(scratch / f"without_{name}", osdi, [name]), "tt")


CHECKS = {name[len("check_"):]: function for name, function in globals().items() if name.startswith("check_")}

# Each planted fault and the checks that must catch it
PLANTED = {
    "model_records_nonlin_no_abs": ["sag"],
    "model_records_worst_at_top": ["worst_at_low_end"],
    "model_records_line_abs": ["line_sign"],
    "model_records_header_default": ["missing_files"],
}


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_known_answer(name, tmp_path, osdi):
    print(f"records: check {name}", file=sys.stderr)
    CHECKS[name](records, tmp_path, osdi)


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(fault, tmp_path, osdi):
    module = load(planted_copy(SCRIPT, fault, tmp_path))
    passed = []
    for name in PLANTED[fault]:
        print(f"records: check {name} on {fault}", file=sys.stderr)
        try:
            CHECKS[name](module, tmp_path / name, osdi)
        except (AssertionError, pytest.fail.Exception):
            continue
        passed.append(name)
    assert not passed, f"{fault} passed {passed}"
