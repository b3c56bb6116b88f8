"""Long records through the model"""
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
POINTS = 200
FULL_SCALE = 1.1
OUTPUTS = ["records_transfer.dat", "records_line.dat", "records_step.dat"]
DECK = """railsense model records: {corner}
.include "railsense.model"
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 DC 1.1 PWL(0 0.44 100u 0.44 101u 2.2 150u 2.2 151u 0.44 250u 0.44)
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Nmodel rsp rsn out vdd 0 railsense_fit
Cout  out 0 2p
.control
set num_threads=1
pre_osdi railsense.osdi
echo "records: {corner}, transfer 0 to 2.5 A"
dc Iload 0 2.5 {step}
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata records_transfer.dat vout
echo "records: {corner}, rail 4.5 to 9 V at 1.1 A"
dc Vrail 4.5 9 0.05
let vout = v(out)
wrdata records_line.dat vout
echo "records: {corner}, step 0.44 -> 2.2 -> 0.44 A"
tran 20n 250u
let vout = v(out)
wrdata records_step.dat vout
.endc
.end
"""


def progress(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


def corner_values(folder):
    """Rail and supply of a corner, from the header that signoff wrote for the model bench."""
    header = folder / "header.spice"
    if not header.is_file():
        raise SystemExit(f"records: no {header}")
    values = {}
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and "=" in words[1]:
            name, _, value = words[1].partition("=")
            values[name] = float(value)
    if "vrail" not in values or "vdd" not in values:
        raise SystemExit(f"records: {header} names no vrail or vdd")
    return values


def settling(time, vout, start, end):
    """Time from the edge's start until the output stays within 1 % of the 0.88 V step of its final value."""
    chosen = (time >= start) & (time <= end)
    final = vout[chosen][-1]
    outside = np.nonzero(np.abs(vout[chosen] - final) > 0.01 * 0.88)[0]
    if len(outside) == 0:
        raise SystemExit("records: the step did not move the output")
    return 1e6 * (time[chosen][outside[-1]] - start)


def line_change(rail, vout):
    """Output change from 4.5 to 9 V of rail, in mV, with its sign."""
    if len(rail) < 2 or abs(rail[0] - 4.5) > 1e-6 or abs(rail[-1] - 9.0) > 1e-6 or np.any(np.diff(rail) <= 0):
        raise SystemExit("records: the line sweep does not run from 4.5 to 9 V")
    return 1e3 * (vout[-1] - vout[0])


def run_corner(folder, corner):
    """The model's records at one corner, and the channel's from the model bench's comparison run."""
    values = corner_values(folder)
    for name in ("railsense.model", "railsense.osdi"):
        if not (folder / name).is_file():
            raise SystemExit(f"records: no {folder / name}")
    try:
        channel = bench.compare(folder)
    except bench.BenchError as error:
        raise SystemExit(f"records: {error}") from None

    # Sweep the model in ngspice
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    deck = folder / "records.sp"
    deck.write_text(DECK.format(corner=corner, vrail=values["vrail"], vdd=values["vdd"], step=2.5 / (POINTS - 1)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or bench.ERROR.search(done.stdout + done.stderr):
        raise SystemExit(f"records: the model run at {corner} failed; see {deck}")
    try:
        transfer, line, step = (fit.read_table(str(folder / name), ["vout"]) for name in OUTPUTS)
    except fit.FitError as error:
        raise SystemExit(f"records: {error}") from None

    # Reduce the sweeps
    current, vout = transfer["time"], transfer["vout"]
    if len(current) != POINTS:
        raise SystemExit(f"records: {corner} transfer has {len(current)} points, not {POINTS}")
    figures = transfer_figures(current, vout)
    figures["line_mv"] = line_change(line["time"], line["vout"])
    figures["settle_up_us"] = settling(step["time"], step["vout"], 100e-6, 150e-6)
    figures["settle_down_us"] = settling(step["time"], step["vout"], 151e-6, 250e-6)
    figures["channel_nonlin_pct"] = channel["channel_nonlin_pct"]
    figures["channel_line_mv"] = channel["channel_line_mv"]
    return figures


def transfer_figures(current, vout):
    """Endpoint gain, nonlinearity and worst errors over the range, and the two ends of the sweep."""
    inside = (current >= 0.44 - 1e-9) & (current <= 2.2 + 1e-9)
    if inside.sum() < 2 or current[0] > 0.44 or current[-1] < 2.2:
        raise SystemExit("records: the transfer does not span 0.44..2.2 A")
    ends = np.interp([0.44, 2.2], current, vout)
    slope = (ends[1] - ends[0]) / (2.2 - 0.44)
    straight = ends[0] + slope * (current - 0.44)
    return {
        "gain_err_pct": 100 * (slope / 0.5 - 1),
        "nonlin_pct": 100 * np.max(np.abs(vout - straight)[inside]) / FULL_SCALE,
        "worst_err_pct": 100 * np.max(np.abs(vout - 0.5 * current)[inside]) / FULL_SCALE,
        "worst_err_full_pct": 100 * np.max(np.abs(vout - 0.5 * current)) / FULL_SCALE,
        "out_zero_mv": 1e3 * vout[0],
        "out_top_v": vout[-1],
    }


def main(argv):
    if len(argv) != 3:
        print("usage: records.py MODEL_RUNS OUTPUT.md", file=sys.stderr)
        return 2
    runs, output = Path(argv[1]), Path(argv[2])
    table = {}
    for corner in CORNERS:
        progress(f"{corner}: transfer, line and step runs")
        table[corner] = run_corner(runs / corner, corner)
    # Label, key, unit, limit text, largest |figure| allowed (None: no limit)
    rows = [
        ("gain error, endpoints 0.44 and 2.2 A", "gain_err_pct", "%", "+-2 %", 2.0),
        ("nonlinearity, 0.44..2.2 A", "nonlin_pct", "% FS", "0.5 % FS", 0.5),
        ("channel's nonlinearity, nine currents 0.44..2.2 A", "channel_nonlin_pct", "% FS", "0.5 % FS", 0.5),
        ("worst error, 0.44..2.2 A", "worst_err_pct", "% FS", "3.0 % FS", 3.0),
        ("worst error, 0..2.5 A", "worst_err_full_pct", "% FS", "none", None),
        ("output at 0 A", "out_zero_mv", "mV", "none", None),
        ("output at 2.5 A", "out_top_v", "V", "none", None),
        ("line change 4.5 -> 9 V at 1.1 A", "line_mv", "mV", "11 mV", 11.0),
        ("channel's line change 4.5 -> 9 V at 1.1 A", "channel_line_mv", "mV", "11 mV", 11.0),
        ("settling 0.44 -> 2.2 A, 1 %", "settle_up_us", "us", "10 us", 10.0),
        ("settling 2.2 -> 0.44 A, 1 %", "settle_down_us", "us", "20 us (project row)", 20.0),
    ]
    lines = [
        "# Model records",
        "",
        "Generated by `make records` (model/records.py); do not edit. The figures come from the Verilog-A",
        "model with the parameters that the model bench fitted from block runs at each corner",
        "(`signoff sim signoff/railsense.toml model`, sense stage and array extracted, the rest schematic).",
        f"The model is swept in ngspice: the load from 0 to 2.5 A at {POINTS} points, the rail from 4.5 to 9 V",
        "at 1.1 A, and a load step 0.44 -> 2.2 -> 0.44 A. The channel's rows come from the same bench's",
        "comparison run, which takes the transistor channel through the transfer bench's nine currents and",
        "the rail steps at the same corner, so that you can read the model's nonlinearity and line change",
        "beside the channel's.",
        "",
        "The model's transfer is a parabola about 1.1 A, so its nonlinearity is a symmetric bow, while the",
        "channel's bow can lean toward one end of the range. The model does not hold the channel's",
        "zero-current limit cycle or its start-up, so its output at 0 A is only the fitted offset and bow",
        "against the buffer's lower reach. A figure outside its limit is marked missed; the channel's",
        "sign-off figures are in the datasheet.",
        "",
        "| figure | unit | limit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for label, key, unit, limit, bound in rows:
        cells = [f"{table[c][key]:.4g}" + (" (missed)" if bound is not None and abs(table[c][key]) > bound else "")
                 for c in CORNERS]
        lines.append(f"| {label} | {unit} | {limit} | " + " | ".join(cells) + " |")
    output.write_text("\n".join(lines) + "\n")
    for corner in CORNERS:
        print(f"{corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in table[corner].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
