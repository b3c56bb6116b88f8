"""Datasheet curves from a signoff sim run."""
import argparse
import csv
import io
import os
import re
import sys
import tomllib

import numpy as np
from transfer_figures import read_table as read_columns

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
except ImportError:
    sys.exit("plots: matplotlib is missing (make deps installs it)")

CONFIG = "signoff/railsense.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-40, 125)
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLES = {-40: "-", 125: "--"}
FS = 1.1  # V
IDEAL = 0.5  # V/A
SIZE = (6, 3.5)  # in
DPI = 100
MAX_BYTES = 150_000
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(reason):
    print(f"plots: {reason}", file=sys.stderr)
    sys.exit(1)


def say(text):
    print(f"plots: {text}", file=sys.stderr)


def read_table(path, names):
    """Named columns of an ngspice wrdata file, read as the transfer bench's script reads them."""
    columns = read_columns(path)
    missing = [name for name in names if name not in columns]
    if missing:
        fail(f"{path} has no column {', '.join(missing)}")
    return [columns[name] for name in names]


def read_meta(path, name):
    if not os.path.isfile(path):
        fail(f"no meta file {path}")
    with open(path) as f:
        for line in f:
            key, _, value = line.partition("=")
            if key.strip() == name:
                try:
                    return float(value)
                except ValueError:
                    fail(f"{path}: {name} is not a number")
    fail(f"{path} has no {name}")


def run_folder(run, bench, corner, temp=None):
    name = corner if temp is None else f"{corner}_temp_{temp}"
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        fail(f"no run folder {folder}; run the {bench} bench at {name.replace('_temp_', ' temp=')}")
    return folder


def conditions(folder, corner):
    """Corner with the supply and temperature from the first line of the simulated deck."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        fail(f"no deck {path}")
    with open(path) as f:
        first = f.readline()
    found = re.match(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", first)
    if not found:
        fail(f"{path} does not start with '* run at CORNER, VDD V, TEMP C'")
    return f"{corner}, {found[2]} V, {float(found[3]):g} C"


def netlists(folders):
    """Caption naming the extracted and the schematic cells of these runs."""
    extracted, schematic = set(), set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            fail(f"no cell netlist {path}")
        with open(path) as f:
            for line in f:
                found = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
                if found:
                    (extracted if found[2] else schematic).add(found[1])
    if extracted & schematic:
        fail(f"{', '.join(sorted(extracted & schematic))} extracted in some runs only")
    words = []
    if extracted:
        words.append(f"{', '.join(sorted(extracted))} extracted (Magic)")
    if schematic:
        words.append(f"{', '.join(sorted(schematic))} from the schematic")
    return " and ".join(words) or "no cells"


def kind(folders):
    return "extracted core" if "extracted" in netlists(folders) else "schematic"


def title(benches, folders, where):
    return f"signoff sim {CONFIG} {' '.join(benches)}, {kind(list(folders))}, {where}"


def spec_min(row):
    """A row's min from the configuration and the files it includes."""
    pending = [os.path.join(ROOT, CONFIG)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as f:
                config = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"cannot read {path}: {error}")
        for entry in config.get("spec", []):
            if entry.get("name") == row and "min" in entry:
                return entry["min"]
        include = config.get("include", [])
        pending += [os.path.join(ROOT, name) for name in ([include] if isinstance(include, str) else include)]
    fail(f"no spec row {row} with a min in {CONFIG}")


def render(fig, run, caption):
    """PNG bytes of a finished figure, with its caption at the foot."""
    fig.text(0.01, 0.01, f"{caption}; run folder {os.path.relpath(os.path.abspath(run), ROOT)}",
             fontsize=6, color="0.35")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return buffer.getvalue()


def plot_transfer(run):
    say("transfer error at tt, ss_cold, ff_hot")
    folders = [run_folder(run, "transfer", corner) for corner in CORNERS]
    fig, ax = plt.subplots(figsize=SIZE)

    # Plot the error of each corner
    for corner, folder in zip(CORNERS, folders):
        current, vout = read_table(os.path.join(folder, "transfer.dat"), ["i_a", "vout_v"])
        error = (vout - IDEAL * current) * 1000
        ax.plot(current, error, "o-", ms=3, color=COLOURS[corner], label=conditions(folder, corner))

    # Add the axes in mV and % FS
    ax.axhline(0, color="0.6", lw=0.8)
    ax.set_xlabel("load current (A)")
    ax.set_ylabel("Vout - 0.5 V/A x I (mV)")
    percent = ax.secondary_yaxis("right", functions=(lambda mv: mv / (FS * 10), lambda pct: pct * FS * 10))
    percent.set_ylabel("% of 1.1 V full scale")
    ax.grid(True, lw=0.4, alpha=0.5)
    ax.legend(fontsize=7)
    ax.set_title(title(["transfer"], folders, "/".join(CORNERS)), fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return "plot_transfer_error.png", render(fig, run, netlists(folders))


def plot_step(run):
    say("load step at tt, ss_cold, ff_hot, -40 and 125 C")
    folders = {(corner, temp): run_folder(run, "step", corner, temp) for corner in CORNERS for temp in TEMPS}
    fig, (up, down) = plt.subplots(1, 2, sharey=True, figsize=SIZE)

    # Plot the output around each edge
    for (corner, temp), folder in folders.items():
        time, vout, load = read_table(os.path.join(folder, "step_wave.dat"), ["time", "v(out)", "@iload[current]"])
        for ax in (up, down):
            ax.plot(time * 1e6, vout, STYLES[temp], lw=1, color=COLOURS[corner], label=conditions(folder, corner))

    # Draw the ideal output from the load current
    for ax, window in ((up, (95, 135)), (down, (145, 185))):
        ax.plot(time * 1e6, IDEAL * load, ":", lw=1, color="0.3", label="0.5 V/A x load current")
        ax.set_xlim(window)
        ax.set_xlabel("time (us)")
        ax.grid(True, lw=0.4, alpha=0.5)
    up.set_ylabel("output (V)")
    up.set_title("0.44 -> 2.2 A", fontsize=8)
    down.set_title("2.2 -> 0.44 A", fontsize=8)
    down.legend(fontsize=6, loc="upper right")
    fig.suptitle(title(["step"], folders.values(), "/".join(CORNERS) + " at -40 and 125 C"), fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return "plot_step.png", render(fig, run, netlists(folders.values()))


def plot_startup(run):
    say("start-up on the rail ramp at tt, ss_cold, ff_hot")
    folders = [run_folder(run, "ramp", corner) for corner in CORNERS]
    fig, ax = plt.subplots(figsize=SIZE)

    # Plot both loads at each corner
    for corner, folder in zip(CORNERS, folders):
        for stem, style in (("ramp_hi", "-"), ("ramp_lo", "--")):
            time, vout = read_table(os.path.join(folder, stem + ".dat"), ["time", "v(out)"])
            ax.plot(time * 1e6, vout, style, lw=1, color=COLOURS[corner])
            final = read_meta(os.path.join(folder, stem + ".meta"), "v_after_ideal")
            ax.axhline(final, ls=":", lw=0.8, color="0.5")

    # Mark the ramp and label the curves
    ax.axvspan(2, 3, color="0.85", lw=0)
    ax.set_xlim(0, 40)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("output (V)")
    ax.grid(True, lw=0.4, alpha=0.5)
    handles = [Line2D([], [], color=COLOURS[corner], label=conditions(folder, corner)) for corner, folder in zip(CORNERS, folders)]
    handles += [Line2D([], [], color="k", ls="-", label="4.09 Ohm (2.2 A at 9 V)"),
                Line2D([], [], color="k", ls="--", label="20.45 Ohm (0.44 A at 9 V)"),
                Line2D([], [], color="0.5", ls=":", label="0.5 V/A x I at the end"),
                Line2D([], [], color="0.85", lw=6, label="rail 0 -> 9 V")]
    ax.legend(handles=handles, fontsize=6, loc="upper right")
    ax.set_title(title(["ramp"], folders, "/".join(CORNERS)), fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return "plot_startup.png", render(fig, run, netlists(folders))


def read_values(run, rows):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"no values file {path}")
    values = {}
    with open(path, newline="") as f:
        for entry in csv.DictReader(f):
            found = re.fullmatch(r"(\w+) temp=(-?\d+)", entry.get("where", ""))
            if entry.get("row") in rows and found:
                values[entry["row"], found[1], int(found[2])] = float(entry["value"])
    for row in rows:
        for corner in CORNERS:
            for temp in TEMPS:
                if (row, corner, temp) not in values:
                    fail(f"{path} has no {row} at {corner} temp={temp}")
    return values


def plot_phase_margin(run):
    say("phase margins at tt, ss_cold, ff_hot, -40 and 125 C")
    panels = (("buffer_pm", "buffer_ac", "buffer, 2 pF"), ("loop_pm", "loop_ac", "Va = Vb loop"))
    values = read_values(run, [row for row, _, _ in panels])
    folders = {bench: [run_folder(run, bench, corner, temp) for corner in CORNERS for temp in TEMPS]
               for _, bench, _ in panels}
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)

    # Plot each row's margins against its limit
    for ax, (row, bench, name) in zip(axes, panels):
        for offset, temp, marker, colour, side in ((-0.12, -40, "o", "tab:blue", "right"), (0.12, 125, "s", "tab:red", "left")):
            x = np.arange(len(CORNERS)) + offset
            y = [values[row, corner, temp] for corner in CORNERS]
            ax.plot(x, y, marker, color=colour, label=f"{temp} C")
            for xk, yk in zip(x, y):
                shift = -5 if side == "right" else 5
                ax.annotate(f"{yk:.1f}", (xk, yk), textcoords="offset points", xytext=(shift, 0),
                            ha=side, va="center", fontsize=6)
        limit = spec_min(row)
        ax.axhline(limit, ls="--", lw=1, color="0.3")
        ax.text(len(CORNERS) - 0.6, limit + 1, f"row {row}, at least {limit:g}", ha="right", fontsize=6)
        ax.set_xticks(range(len(CORNERS)), CORNERS)
        ax.set_xlim(-0.5, len(CORNERS) - 0.5)
        ax.set_title(f"{name} ({bench}, {kind(folders[bench])})", fontsize=8)
        ax.grid(True, axis="y", lw=0.4, alpha=0.5)
    axes[0].set_ylim(30, 90)
    axes[0].set_ylabel("phase margin (deg)")
    axes[0].legend(fontsize=6, loc="lower left")
    fig.suptitle(f"signoff sim {CONFIG} buffer_ac loop_ac, {'/'.join(CORNERS)} at -40 and 125 C", fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    everything = [folder for each in folders.values() for folder in each]
    return "plot_phase_margin.png", render(fig, run, netlists(everything))


def plot_supply_rejection(run):
    say("supply rejection at tt, ss_cold, ff_hot, 0.44 and 2.2 A")
    folders = [run_folder(run, "psrr_ac", corner) for corner in CORNERS]
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), sharey=True)

    # Plot OUT per volt of ripple, one panel a supply
    for ax, supply, name in zip(axes, ("vdd", "rail"), ("VDD", "the rail (RSP and RSN together)")):
        for corner, folder in zip(CORNERS, folders):
            for load, style in (("0.44", "-"), ("2.2", "--")):
                frequency, out = read_table(os.path.join(folder, f"psrr_{supply}_{load}"), ["frequency", "out_mag"])
                label = f"{conditions(folder, corner)}, {load} A" if supply == "vdd" else None
                ax.semilogx(frequency, 20 * np.log10(out), style, color=COLOURS[corner], lw=1, label=label)
        ax.axhline(20 * np.log10(0.05), color="0.5", lw=0.8, ls=":")
        ax.set_xlabel("ripple frequency (Hz)")
        ax.set_title(f"ripple on {name}", fontsize=8)
        ax.grid(True, which="both", lw=0.4, alpha=0.5)
    axes[0].set_ylabel("OUT per volt of ripple (dB)")
    axes[0].legend(fontsize=6, loc="upper left")
    fig.suptitle(f"signoff sim {CONFIG} psrr_ac, {kind(folders)}; dotted: 5 mV p-p for 100 mV p-p", fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return "plot_supply_rejection.png", render(fig, run, netlists(folders))


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff sim run")
    parser.add_argument("run", help="the folder given to signoff sim --out")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    args = parser.parse_args()
    if not os.path.isdir(os.path.join(args.run, "spec")):
        fail(f"{args.run} holds no spec folder of a signoff sim run")
    os.makedirs(args.out, exist_ok=True)

    # Draw every curve before writing any
    images = [plot(args.run) for plot in (plot_transfer, plot_step, plot_startup, plot_phase_margin,
                                      plot_supply_rejection)]
    for name, data in images:
        if len(data) > MAX_BYTES:
            fail(f"{name} would be {len(data)} bytes, over {MAX_BYTES}")

    # Write the PNGs
    for name, data in images:
        path = os.path.join(args.out, name)
        with open(path, "wb") as f:
            f.write(data)
        say(f"wrote {path} ({len(data) // 1000} kB)")


if __name__ == "__main__":
    main()
