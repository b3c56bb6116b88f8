"""Model bench: block runs, fit, model against the channel"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
OSDI = ROOT / "build" / "model" / "railsense.osdi"
BLOCKS = ["sense", "mirror", "buffer"]
IP_TOP = ROOT / "ip" / "railsense.spice"
LIVE_WINDOW = 0.05 * 1.1
FULL_SCALE = 1.1
TRANSFER = [0.44, 0.66, 0.88, 1.1, 1.32, 1.54, 1.76, 1.98, 2.2]
LEVELS = [0.44, 0.66, 0.88, 1.0, 1.1, 1.2, 1.32, 1.54, 1.76, 1.98, 2.2, 1.1, 1.1]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{key}", "") for key in ("DIR", "HEADER", "NETLIST"))
    if not folder or not Path(folder).is_dir():
        raise BenchError("no $SIGNOFF_DIR: this bench runs under signoff")
    absent = [name for name, path in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist))
              if not path or not Path(path).is_file()]
    if absent:
        raise BenchError(f"{', '.join(absent)} missing")
    return Path(folder), Path(header), Path(netlist)


def write_deck(folder, name, header, netlist, extra=""):
    """A deck for one run: the corner's header, the bench's cells, the level above, then the body."""
    body = (MODEL / f"{name}_run.sp").read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(f"railsense model bench: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n"
                    f".include \"{IP_TOP}\"\n{extra}{body}\n.end\n")
    return deck


def simulate(folder, deck):
    """Run one deck in ngspice, one thread; raise on any error line or a missing output."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=1800)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {log}")
    return text


def compare(folder):
    """The model against the channel: slope and output at 1.1 A, line change, departure from the endpoint line."""
    try:
        table = fit.read_table(str(folder / "compare.dat"), ["rail", "channel", "model"])
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    level, rail, channel, model = (table[name] for name in ("time", "rail", "channel", "model"))
    if len(level) != len(LEVELS) or np.max(np.abs(level - LEVELS)) > 1e-6:
        raise BenchError(f"compare.dat: expected the levels {', '.join(f'{value:g}' for value in LEVELS)} A")
    if np.ptp(rail[:-2]) > 1e-3 or abs(rail[-2] - 4.5) > 1e-3 or abs(rail[-1] - 9.0) > 1e-3:
        raise BenchError("compare.dat: expected the staircase at one rail, then 4.5 and 9 V")

    # Live check at 1.1 A
    middle = LEVELS.index(1.1)
    for name, values in (("channel", channel), ("model", model)):
        if abs(values[middle] - 0.5 * 1.1) > LIVE_WINDOW:
            raise BenchError(f"the {name} does not run: {values[middle]:.4f} V at 1.1 A")

    # Slopes from 1.0 to 1.2 A
    below, above = LEVELS.index(1.0), LEVELS.index(1.2)
    channel_slope = (channel[above] - channel[below]) / (level[above] - level[below])
    model_slope = (model[above] - model[below]) / (level[above] - level[below])

    # Departure from the endpoint line over the transfer bench's nine currents
    nine = [LEVELS.index(value) for value in TRANSFER]
    current = np.array(TRANSFER)
    departure = {}
    for name, values in (("channel", channel), ("model", model)):
        chosen = values[nine]
        chord = chosen[0] + (chosen[-1] - chosen[0]) * (current - current[0]) / (current[-1] - current[0])
        departure[name] = chosen - chord

    return {
        "gain_err_pct": 100 * (model_slope / channel_slope - 1),
        "channel_gain_v_per_a": channel_slope,
        "model_slope_v_per_a": model_slope,
        "out_err_mv": 1e3 * (model[middle] - channel[middle]),
        "channel_line_mv": 1e3 * (channel[-1] - channel[-2]),
        "model_line_mv": 1e3 * (model[-1] - model[-2]),
        "line_err_mv": 1e3 * ((model[-1] - model[-2]) - (channel[-1] - channel[-2])),
        "channel_nonlin_pct": 100 * np.max(np.abs(departure["channel"])) / FULL_SCALE,
        "model_nonlin_pct": 100 * np.max(np.abs(departure["model"])) / FULL_SCALE,
        "bow_err_pct": 100 * np.max(np.abs(departure["model"] - departure["channel"])) / FULL_SCALE,
    }


def run():
    folder, header, netlist = environment()
    if not OSDI.is_file():
        raise BenchError(f"no compiled model {OSDI}: run make model")
    decks = [write_deck(folder, name, header, netlist) for name in BLOCKS]
    progress(f"running {', '.join(BLOCKS)} block runs at {os.environ.get('SIGNOFF_CORNER', '?')}")
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda deck: simulate(folder, deck), decks))
    progress("fitting")
    try:
        params, sense, mirror, buffer = fit.fit(str(folder))
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    (folder / "railsense.model").write_text(fit.model_card(params))
    link = folder / "railsense.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(OSDI)
    progress("channel and model over the load staircase and the rail steps")
    simulate(folder, write_deck(folder, "compare", header, netlist, '.include "railsense.model"\n'))
    values = fit.figures(params, sense, mirror, buffer) | compare(folder)
    for name, value in values.items():
        print(f"{name} = {value:.6f}")


def main():
    try:
        run()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
