"""Model bench: block runs, fit, model against the channel"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
OSDI = ROOT / "build" / "model" / "railsense.osdi"
BLOCKS = ["sense", "mirror", "buffer"]
IP_TOP = ROOT / "ip" / "railsense.spice"
LIVE_WINDOW = 0.05 * 1.1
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
    """Slopes at 1.1 A of the channel and the model, and their outputs at 1.1 A."""
    try:
        table = fit.read_table(str(folder / "compare.dat"), ["channel", "model"])
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    level, channel, model = table["time"], table["channel"], table["model"]
    if len(level) != 3 or abs(level[1] - 1.1) > 1e-9:
        raise BenchError("compare.dat: expected the levels 1.0, 1.1 and 1.2 A")
    if abs(channel[1] - 0.5 * 1.1) > LIVE_WINDOW:
        raise BenchError(f"the channel does not run: {channel[1]:.4f} V at 1.1 A")
    if abs(model[1] - 0.5 * 1.1) > LIVE_WINDOW:
        raise BenchError(f"the model does not run: {model[1]:.4f} V at 1.1 A")
    channel_slope = (channel[2] - channel[0]) / (level[2] - level[0])
    model_slope = (model[2] - model[0]) / (level[2] - level[0])
    return {
        "gain_err_pct": 100 * (model_slope / channel_slope - 1),
        "channel_gain_v_per_a": channel_slope,
        "model_slope_v_per_a": model_slope,
        "out_err_mv": 1e3 * (model[1] - channel[1]),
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
    progress("channel and model at 1.0, 1.1 and 1.2 A")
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
