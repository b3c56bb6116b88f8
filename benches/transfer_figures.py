"""Transfer bench figures"""
import math
import os
import sys

import numpy as np

R_SHUNT = 0.025  # Ohm, exact
IDEAL = 0.5  # V/A
FS = 1.1  # V, full scale
CURRENTS = np.linspace(0.44, 2.2, 9)  # A, the bench's nine load currents
I_LIVE = 1.1  # A, the live check's reference point
LIVE_NOMINAL = 0.05  # of FS, nominal run
LIVE_MISMATCH = 0.25  # of FS, mismatch sample: rejects only a dead channel


def fail(reason):
    print(f"transfer_figures: {reason}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    """Columns of an ngspice wrdata file by name (a repeated scale name keeps its first column)."""
    if not os.path.isfile(path):
        fail(f"no data file {path}")
    with open(path) as f:
        lines = [line.split() for line in f if line.strip()]
    if not lines:
        fail(f"{path} is empty")
    names, rows = lines[0], lines[1:]
    data = []
    for n, row in enumerate(rows, start=2):
        if len(row) != len(names):
            fail(f"{path} line {n} has {len(row)} fields, the header {len(names)}")
        try:
            data.append([float(x) for x in row])
        except ValueError:
            fail(f"{path} line {n} is not numeric")
    data = np.array(data, dtype=float).reshape(len(data), len(names))
    cols = {}
    for k, name in enumerate(names):
        cols.setdefault(name, data[:, k])
    return cols


def main():
    # Read the deck's table
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")
    path = os.path.join(run_dir, "transfer.dat")
    cols = read_table(path)

    # Check its columns and rows
    for name in ("i_a", "vout_v", "mm"):
        if name not in cols:
            fail(f"{path} has no column {name}")
    i, v, mm = cols["i_a"], cols["vout_v"], cols["mm"]
    if len(i) != len(CURRENTS):
        fail(f"{path} has {len(i)} rows, expected {len(CURRENTS)}")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(v)) and np.all(np.isfinite(mm))):
        fail(f"{path} holds a NaN or an infinite value")
    if np.max(np.abs(i - CURRENTS)) > 1e-4:
        fail(f"{path} currents are not 0.44, 0.66 ... 2.2 A in order")
    if not (np.all(mm == 0) or np.all(mm == 1)):
        fail(f"{path} column mm is not all 0 or all 1")
    mismatch = bool(mm[0] == 1)

    # Check the channel is live
    k_live = int(np.argmin(np.abs(i - I_LIVE)))
    window = (LIVE_MISMATCH if mismatch else LIVE_NOMINAL) * FS
    miss = v[k_live] - IDEAL * i[k_live]
    if abs(miss) > window:
        fail(f"the channel does not run: {v[k_live]:.4f} V at {i[k_live]:.2f} A, "
             f"more than {window * 1000:.0f} mV from {IDEAL * i[k_live]:.3f} V")

    # Fit the endpoint line
    gain = (v[-1] - v[0]) / (i[-1] - i[0])
    if not gain > 0:
        fail(f"the channel does not run: the output does not rise with the load current "
             f"({gain:.4f} V/A)")
    b = v[0] - gain * i[0]

    # Derive the figures
    figures = {
        "gain_err_pct": (gain / IDEAL - 1) * 100,
        "nonlin_pct": np.max(np.abs(v - (b + gain * i))) / FS * 100,
        "offset_mv": b / (gain / R_SHUNT) * 1000,
        "worst_err_pct": np.max(np.abs(v - IDEAL * i)) / FS * 100,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    figures["gain_v_per_a"] = gain

    # Print them, progress on stderr
    print(f"transfer_figures: live at {I_LIVE} A, {len(i)} levels, printing {len(figures)} figures",
          file=sys.stderr)
    for name, value in figures.items():
        text = f"{value:.6f}"
        print(f"{name} = {text.lstrip('-') if float(text) == 0 else text}")


if __name__ == "__main__":
    main()
