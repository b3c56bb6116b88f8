"""The Verilog-A model against its own equations"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from planted import planted_copy

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "railsense.va"
VSHREF = 0.0275

# A card whose every term moves the output by millivolts, with signs chosen to tell each term from its mirror
STATIC_CARD = {"gain": 18.0, "vos": -1.5e-3, "bow": 40.0, "kline": 4e-3, "vrail0": 6.0, "vshref": VSHREF,
               "fsense": 1e6, "fmirror": 1e6, "fbuffer": 1e6, "vomin": 0.02, "vhead": 0.3, "vround": 1e-6,
               "irsp0": 1e-6, "grsp": 2e-4, "irsn0": 3e-8, "grsn": 5e-5, "idd0": 2e-5, "gdd": 3e-4}

# (shunt V, rail V, VDD V), and the output that the card's equations give
STATIC_POINTS = [
    ((0.0275, 6.0, 1.8), 18 * 0.026),
    ((0.015, 6.0, 1.8), 18 * 0.0135 + 40 * 0.0125 ** 2),
    ((0.05, 6.0, 1.8), 18 * 0.0485 + 40 * 0.0225 ** 2),
    ((0.0275, 9.0, 1.8), 18 * 0.026 + 4e-3 * 3.0),
    ((0.0275, 4.5, 1.8), 18 * 0.026 - 4e-3 * 1.5),
    ((0.0, 6.0, 1.8), 0.02),
    ((0.05, 6.0, 1.0), 1.0 - 0.3),
]
OUTPUT_TOLERANCE = 5e-6
CURRENT_TOLERANCE = 1e-3  # relative

# One slow pole a card, the others at 100 MHz; the shunt voltage steps up to 55 mV and back to 27.5 mV
FAST = 100e6
POLE_CARDS = {
    "sense": {"fsense": 50e3, "nsense": 1.0, "fmirror": FAST, "fbuffer": FAST},
    "mirror": {"fsense": FAST, "fmirror": 100e3, "nmirror": -0.5, "fbuffer": FAST},
    "buffer": {"fsense": FAST, "fmirror": FAST, "fbuffer": 200e3},
}
STEP_UP, STEP_DOWN, EDGE = 10e-6, 60e-6, 10e-9
POLE_TOLERANCE = 0.02  # relative
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small", re.M)


def tool(name):
    """The path of a tool the test needs; a missing tool fails the test."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the model's own test cannot run")
    return path


def compile_model(source, folder):
    """Compile a Verilog-A source with OpenVAF into folder, and return the .osdi."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "railsense.osdi"
    done = subprocess.run([tool("openvaf"), str(source), "-o", str(target)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and target.is_file(), f"openvaf failed on {source}: {done.stdout}{done.stderr}"
    return target


def card_line(values):
    return ".model card railsense " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def simulate(osdi, folder, name, body, control):
    """Run one deck around the model in ngspice; the printed 'name = value' lines as a dict."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"railsense model check: {name}\n{body}\n.control\nset num_threads=1\n"
                    f"pre_osdi {osdi}\n{control}\n.endc\n.end\n")
    done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not ERROR.search(log), f"ngspice failed on {deck}:\n{log}"
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return values


def static_misses(osdi, folder):
    """Operating points against the card's static equations and supply currents."""
    body = "\n".join([
        card_line(STATIC_CARD),
        "Vrail rsp 0 DC 6", "Vsh rsp rsn DC 0.0275", "Vvdd vdd 0 DC 1.8",
        "Vmp rsp rsp_m 0", "Vmn rsn rsn_m 0", "Vmd vdd vdd_m 0",
        "Nmodel rsp_m rsn_m out vdd_m 0 card", "Rout out 0 1meg"])
    control = []
    for k, ((shunt, rail, supply), _) in enumerate(STATIC_POINTS):
        control += [f"alter @vsh[dc] = {shunt}", f"alter @vrail[dc] = {rail}", f"alter @vvdd[dc] = {supply}", "op",
                    "let point = v(out)", f"echo \"out{k} = $&point\"",
                    "let point = i(vmp)", f"echo \"irsp{k} = $&point\"",
                    "let point = i(vmn)", f"echo \"irsn{k} = $&point\"",
                    "let point = i(vmd)", f"echo \"idd{k} = $&point\""]
    print("model check: operating points", file=sys.stderr)
    values = simulate(osdi, folder, "static", body, "\n".join(control))
    found = []
    for k, ((shunt, rail, supply), expected) in enumerate(STATIC_POINTS):
        currents = {"irsp": STATIC_CARD["irsp0"] + STATIC_CARD["grsp"] * shunt,
                    "irsn": STATIC_CARD["irsn0"] + STATIC_CARD["grsn"] * shunt,
                    "idd": STATIC_CARD["idd0"] + STATIC_CARD["gdd"] * shunt}
        got = values.get(f"out{k}")
        if got is None or abs(got - expected) > OUTPUT_TOLERANCE:
            found.append(f"out at {shunt} V, {rail} V rail, {supply} V VDD: {got}, expected {expected:.6f}")
        for name, value in currents.items():
            got = values.get(f"{name}{k}")
            if got is None or abs(got - value) > CURRENT_TOLERANCE * abs(value):
                found.append(f"{name} at {shunt} V: {got}, expected {value:.6g}")
    return found


def settle_time(time, out, start):
    """Time from the middle of the edge at start until the output has moved 1 - 1/e of its step."""
    chosen = time >= start
    before = np.interp(start, time, out)
    final = out[chosen][np.searchsorted(time[chosen], start + 45e-6) - 1]
    target = before + (1 - math.exp(-1)) * (final - before)
    rising = final > before
    moved = np.nonzero((out[chosen] >= target) if rising else (out[chosen] <= target))[0]
    if len(moved) == 0 or moved[0] == 0:
        return None
    k = moved[0]
    t = time[chosen]
    o = out[chosen]
    crossing = t[k - 1] + (target - o[k - 1]) * (t[k] - t[k - 1]) / (o[k] - o[k - 1])
    return crossing - start - EDGE / 2


def pole_misses(osdi, folder, which):
    """The step response's time constant, up and down, against the card's pole and its power law."""
    values = STATIC_CARD | {"vround": 2e-3, "bow": 0.0} | POLE_CARDS[which]
    body = "\n".join([
        card_line(values),
        "Vrail rsp 0 DC 6",
        f"Vsh rsp rsn PWL(0 0.0275 {STEP_UP} 0.0275 {STEP_UP + EDGE} 0.055 {STEP_DOWN} 0.055 "
        f"{STEP_DOWN + EDGE} 0.0275 110u 0.0275)",
        "Vvdd vdd 0 DC 1.8",
        "Nmodel rsp rsn out vdd 0 card", "Rout out 0 1meg"])
    # Cap the time step at 10 ns: with a 5 ns step and no cap, ngspice took 1.4 million points here
    control = "\n".join(["tran 10n 110u 0 10n", "set wr_singlescale", "set wr_vecnames", f"wrdata {which}.dat v(out)"])
    print(f"model check: {which} pole", file=sys.stderr)
    simulate(osdi, folder, which, body, control)
    table = np.loadtxt(folder / f"{which}.dat", skiprows=1)
    time, out = table[:, 0], table[:, 1]
    frequency = values[f"f{which}"]
    exponent = values.get(f"n{which}", 0.0)
    found = []
    for start, shunt in ((STEP_UP, 0.055), (STEP_DOWN, 0.0275)):
        expected = (VSHREF / shunt) ** exponent / (2 * math.pi * frequency)
        got = settle_time(time, out, start)
        if got is None or abs(got - expected) > POLE_TOLERANCE * expected:
            found.append(f"{which} pole after the step to {shunt} V: tau {got}, expected {expected:.4g}")
    return found


def misses(source, folder):
    osdi = compile_model(source, folder)
    found = static_misses(osdi, folder)
    for which in POLE_CARDS:
        found += pole_misses(osdi, folder, which)
    return found


def test_model_follows_its_equations(tmp_path):
    assert not misses(SOURCE, tmp_path)


@pytest.mark.parametrize("fault", ["model_va_offset_sign", "model_va_line_sign", "model_va_bow_sign",
                                   "model_va_pole_exponent", "model_va_buffer_pole"])
def test_planted_fault_is_caught(fault, tmp_path):
    copy = planted_copy(SOURCE, fault, tmp_path)
    print(f"{fault}: checking the planted copy", file=sys.stderr)
    assert misses(copy, tmp_path / "run"), f"{fault} passed every check"


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception):
        compile_model(SOURCE, tmp_path)
