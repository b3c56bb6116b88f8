"""Supply rejection figures from psrr_ac's curves"""
import math
import os
import sys

LOADS = ("0.44", "1.1", "2.2")
FREQS = ((1e4, "10k"), (1e5, "100k"), (1e6, "1m"))
SUPPLIES = ("vdd", "rail")


def fail(reason):
    print(f"psrr_figures: {reason}", file=sys.stderr)
    sys.exit(1)


def read_curve(path):
    """Frequency and OUT per volt of ripple from a wrdata file whose header names frequency and out_mag."""
    if not os.path.isfile(path):
        fail(f"no curve {path}")
    with open(path) as f:
        lines = [line.split() for line in f if line.strip()]
    if not lines or lines[0][:2] != ["frequency", "out_mag"]:
        fail(f"{path} does not start with a header 'frequency out_mag'")
    rows = []
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != len(lines[0]):
            fail(f"{path} line {n} has {len(words)} fields, not {len(lines[0])}")
        try:
            f_hz, magnitude = float(words[0]), float(words[1])
        except ValueError:
            fail(f"{path} line {n} is not numeric")
        if not (math.isfinite(f_hz) and math.isfinite(magnitude) and magnitude > 0):
            fail(f"{path} line {n} holds no finite positive magnitude")
        rows.append((f_hz, magnitude))
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        fail(f"{path} holds no rising sweep of frequencies")
    return rows


def at(curve, f_hz, path):
    """OUT per volt at f_hz, linear in magnitude between the sweep's points on log frequency."""
    for (f0, m0), (f1, m1) in zip(curve, curve[1:]):
        if f0 <= f_hz <= f1:
            w = math.log(f_hz / f0) / math.log(f1 / f0)
            return m0 + w * (m1 - m0)
    fail(f"{path} does not reach {f_hz:g} Hz")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")

    # Take the worst load at each supply and frequency, as a rejection in dB
    figures = {}
    for supply in SUPPLIES:
        paths = [os.path.join(folder, f"psrr_{supply}_{load}") for load in LOADS]
        curves = [read_curve(path) for path in paths]
        for f_hz, tag in FREQS:
            worst = max(at(curve, f_hz, path) for curve, path in zip(curves, paths))
            figures[f"psrr_{supply}_{tag}_db"] = -20 * math.log10(worst)

    # Print only once every curve has been read
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
