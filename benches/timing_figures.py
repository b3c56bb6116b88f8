"""Settling and start-up figures"""
import math
import os
import re
import sys

import numpy as np

FS = 1.1  # V, full scale
SETTLE_BAND = 0.01  # of the step
SETTLE_MIN_STEP = 0.90  # of the ideal step
STARTUP_BAND = 0.01  # of FS
STARTUP_FINAL = 0.03  # of FS, final value against v_after_ideal
LIVE = 0.05  # of FS, output before the event against v_before_ideal
MIN_POINTS = 10
USAGE = "usage: timing_figures.py settle STEM_UP STEM_DOWN | startup STEM [STEM ...]"


def fail(reason, code=1):
    print(f"timing_figures: {reason}", file=sys.stderr)
    sys.exit(code)


def read_meta(path):
    if not os.path.isfile(path):
        fail(f"no meta file {path}")
    meta = {}
    with open(path) as f:
        for line in f:
            if "=" in line:
                name, _, value = line.partition("=")
                try:
                    meta[name.strip()] = float(value)
                except ValueError:
                    fail(f"{path}: {name.strip()} is not a number")
    for name in ("t_event", "v_before_ideal", "v_after_ideal"):
        if name not in meta:
            fail(f"{path} has no {name}")
        if not math.isfinite(meta[name]):
            fail(f"{path}: {name} is not finite")
    return meta


def read_wave(path):
    if not os.path.isfile(path):
        fail(f"no wave file {path}")
    with open(path) as f:
        lines = [line.split() for line in f if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "time":
        fail(f"{path} does not start with a header `time v(...)` of two columns")
    rows = []
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != 2:
            fail(f"{path} line {n} has {len(row)} fields, not 2")
        try:
            rows.append([float(x) for x in row])
        except ValueError:
            fail(f"{path} line {n} is not numeric")
    if len(rows) < MIN_POINTS:
        fail(f"{path} has {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    t, v = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail(f"{path} holds a NaN or an infinite value")
    if np.any(np.diff(t) < 0):
        fail(f"{path}: time runs backwards")
    return t, v


def load(run_dir, stem):
    t, v = read_wave(os.path.join(run_dir, stem + ".dat"))
    meta = read_meta(os.path.join(run_dir, stem + ".meta"))
    if not t[0] <= meta["t_event"] < t[-1]:
        fail(f"{stem}: t_event {meta['t_event']:.3e} s lies outside the run")
    return t, v, meta


def stays_within(t, v, t_event, final, band):
    """Time after t_event from which |v - final| <= band to the end of the run, in s."""
    dev = v - final
    after = np.nonzero((t >= t_event) & (np.abs(dev) > band))[0]
    if len(after) == 0:
        return 0.0
    k = after[-1]  # last sample outside; k < len(t) - 1, since dev[-1] = 0
    level = math.copysign(band, dev[k])
    t_in = t[k] + (level - dev[k]) / (dev[k + 1] - dev[k]) * (t[k + 1] - t[k])
    return max(t_in - t_event, 0.0)


def settle_time(stem, t, v, meta):
    t_event = meta["t_event"]
    v_pre = float(np.interp(t_event, t, v))
    if abs(v_pre - meta["v_before_ideal"]) > LIVE * FS:
        fail(f"the channel does not run: {stem} is at {v_pre:.4f} V before the step, "
             f"{meta['v_before_ideal']:.3f} V expected")
    final = v[-1]
    step = final - v_pre
    ideal = meta["v_after_ideal"] - meta["v_before_ideal"]
    if ideal == 0:
        fail(f"{stem}: the ideal step is zero")
    if step / ideal < SETTLE_MIN_STEP:
        return t[-1] - t_event
    return stays_within(t, v, t_event, final, SETTLE_BAND * abs(step))


def startup_time(t, v, meta):
    t_event = meta["t_event"]
    final = v[-1]
    if abs(final - meta["v_after_ideal"]) > STARTUP_FINAL * FS:
        return t[-1] - t_event
    return stays_within(t, v, t_event, final, STARTUP_BAND * FS)


def fmt(value):
    text = f"{value:.4f}"
    return text.lstrip("-") if float(text) == 0 else text


def main(argv):
    # Check the command line
    if len(argv) < 2 or argv[0] not in ("settle", "startup"):
        fail(USAGE, 2)
    mode, stems = argv[0], argv[1:]
    if mode == "settle" and len(stems) != 2:
        fail(USAGE, 2)
    for stem in stems:
        if not re.fullmatch(r"[A-Za-z0-9_]+", stem):
            fail(f"stem {stem!r} is not a plain name (letters, digits, _)", 2)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")

    # Read the waves and time them
    waves = [load(run_dir, stem) for stem in stems]
    figures = {}
    if mode == "settle":
        figures["settle_us"] = settle_time(stems[0], *waves[0]) * 1e6
        figures["settle_down_us"] = settle_time(stems[1], *waves[1]) * 1e6
    else:
        each = {f"startup_{stem}_us": startup_time(*w) * 1e6 for stem, w in zip(stems, waves)}
        figures["startup_us"] = max(each.values())
        figures.update(each)
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")

    # Print the figures, progress on stderr
    print(f"timing_figures: {mode} from {', '.join(stems)}, printing {len(figures)} figures", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {fmt(value)}")


if __name__ == "__main__":
    main(sys.argv[1:])
