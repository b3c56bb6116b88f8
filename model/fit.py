"""Model parameters from block runs"""
import math
import os
import sys

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import minimize_scalar

R_SHUNT = 0.025
VSH_REF = 1.1 * R_SHUNT
HOLD = 10e-6
WINDOW = 5e-6
BOW_SPAN = (2.2 - 0.44) * R_SHUNT


class FitError(Exception):
    pass


def progress(text):
    print(f"fit: {text}", file=sys.stderr)


def read_table(path, names):
    """Columns of an ngspice wrdata file by name; lines starting with # are comments."""
    if not os.path.isfile(path):
        raise FitError(f"no data file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 3:
        raise FitError(f"{path} holds no data")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise FitError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError(f"{path} has ragged lines")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds NaN or infinite values")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, data[:, index])
    columns["time"] = data[:, 0]
    return columns


def plateaus(time, *inputs):
    """Intervals of at least HOLD where every input is flat: (start, end) pairs in time order."""
    flat = np.ones(len(time) - 1, dtype=bool)
    for signal in inputs:
        scale = max(np.ptp(signal), 1e-30)
        flat &= np.abs(np.diff(signal)) <= 1e-4 * scale
    found, start = [], None
    for index, still in enumerate(flat):
        if still and start is None:
            start = index
        if (not still or index == len(flat) - 1) and start is not None:
            end = index + 1 if still else index
            if time[end] - time[start] >= HOLD:
                found.append((time[start], time[end]))
            start = None
    return found


def level(time, signal, end):
    """Mean of a signal over the last WINDOW before end."""
    chosen = (time >= end - WINDOW) & (time <= end)
    if chosen.sum() < 2:
        raise FitError("a plateau has too few points to average")
    return float(np.trapezoid(signal[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def lag(time, drive, tau):
    """A first-order lag of a piecewise-linear drive, settled at the first point."""
    out = np.empty_like(drive)
    out[0] = drive[0]
    for n in range(len(time) - 1):
        step = time[n + 1] - time[n]
        slope = (drive[n + 1] - drive[n]) / step if step > 0 else 0.0
        decay = math.exp(-step / tau)
        out[n + 1] = drive[n + 1] - slope * tau + (out[n] - drive[n] + slope * tau) * decay
    return out


def time_constant(time, drive, response):
    """The lag tau that best maps drive to response, with gain and offset fitted alongside."""
    def misfit(log_tau):
        shaped = lag(time, drive, math.exp(log_tau))
        basis = np.column_stack([shaped, np.ones_like(shaped)])
        coefficients, *_ = np.linalg.lstsq(basis, response, rcond=None)
        return float(np.sum((basis @ coefficients - response) ** 2))

    low, high = math.log(20e-9), math.log(200e-6)
    grid = np.linspace(low, high, 40)
    best = grid[int(np.argmin([misfit(value) for value in grid]))]
    result = minimize_scalar(misfit, bounds=(max(low, best - 0.3), min(high, best + 0.3)), method="bounded",
                             options={"xatol": 1e-4})
    return math.exp(result.x)


def edges(time, steps, drive, response, small=0.25):
    """(drive level, tau) for each step of under `small` relative size between consecutive plateaus."""
    found = []
    for (_, first_end), (_, second_end) in zip(steps, steps[1:]):
        before, after = level(time, drive, first_end), level(time, drive, second_end)
        if before <= 0 or abs(after - before) > small * abs(before) or after == before:
            continue
        chosen = (time >= first_end - WINDOW) & (time <= second_end)
        tau = time_constant(time[chosen], drive[chosen], response[chosen])
        found.append((0.5 * (before + after), tau))
    return found


def straight_line(x, y, what):
    """Slope and intercept by least squares over at least two distinct x."""
    x, y = np.asarray(x), np.asarray(y)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise FitError(f"{what}: fewer than two distinct levels")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def parabola(x, y, what):
    """Least-squares parabola over at least three distinct x, as a polynomial in x itself; it must rise."""
    x, y = np.asarray(x), np.asarray(y)
    if len(np.unique(np.round(x / max(np.ptp(x), 1e-30), 6))) < 3:
        raise FitError(f"{what}: fewer than three distinct levels")
    shape = Polynomial.fit(x, y, 2).convert()

    # Refuse a flat block as well as a falling one: rounding alone gives a slope of either sign
    rise = shape(x.max()) - shape(x.min())
    if np.any(shape.deriv()(x) <= 0) or rise < 0.1 * np.max(np.abs(y)):
        raise FitError(f"{what}: the output does not rise with the input")
    return shape


def power_law(points, reference, what):
    """Pole frequency at `reference` and its exponent, from (level, tau) pairs."""
    if not points:
        raise FitError(f"{what}: no step to fit a pole on")
    levels = np.array([point[0] for point in points])
    poles = np.array([1 / (2 * math.pi * point[1]) for point in points])
    if len(points) == 1 or np.ptp(levels) <= 0:
        return float(poles.mean()), 0.0
    exponent, intercept = np.polyfit(np.log(levels / reference), np.log(poles), 1)
    return float(math.exp(intercept)), float(exponent)


def fit_sense(folder):
    """I4 against the shunt voltage (a parabola) and the rail; the loop's pole against the shunt voltage."""
    data = read_table(os.path.join(folder, "sense.dat"), ["vsh", "vrail", "i4", "irsp", "irsn"])
    time = data["time"]
    steps = plateaus(time, data["vsh"], data["vrail"])
    if len(steps) < 4:
        raise FitError(f"sense.dat: {len(steps)} plateaus, too few")
    levels = [{name: level(time, data[name], end) for name in ("vsh", "vrail", "i4", "irsp", "irsn")}
              for _, end in steps]
    rail = levels[0]["vrail"]
    nominal = [item for item in levels if abs(item["vrail"] - rail) < 1e-3]
    shape = parabola([item["vsh"] for item in nominal], [item["i4"] for item in nominal], "sense.dat, I4")
    gm = float(shape.deriv()(VSH_REF))
    middle = min(levels, key=lambda item: abs(item["vsh"] - VSH_REF))["vsh"]
    line = [item for item in levels if abs(item["vsh"] - middle) < 1e-6]
    line_gm, _ = straight_line([item["vrail"] for item in line], [item["i4"] for item in line], "line sensitivity")
    rsp = straight_line([item["vsh"] for item in nominal], [item["irsp"] for item in nominal], "rail current")
    rsn = straight_line([item["vsh"] for item in nominal], [item["irsn"] for item in nominal], "RSN current")
    flat_rail = [step for step, item in zip(steps, levels) if abs(item["vrail"] - rail) < 1e-3]
    poles = edges(time, flat_rail, data["vsh"], data["i4"])
    return {"shape": shape, "gm": gm, "line_gm": line_gm, "vrail": rail, "poles": poles, "irsp": rsp, "irsn": rsn}


def fit_mirror(folder):
    """Output voltage on R_L against I4 (a parabola), the mirror's supply current, and its pole against I4."""
    data = read_table(os.path.join(folder, "mirror.dat"), ["iin", "vload", "idd"])
    time = data["time"]
    steps = plateaus(time, data["iin"])
    if len(steps) < 3:
        raise FitError(f"mirror.dat: {len(steps)} plateaus, too few")
    iin = [level(time, data["iin"], end) for _, end in steps]
    vload = [level(time, data["vload"], end) for _, end in steps]
    idd = [level(time, data["idd"], end) for _, end in steps]
    shape = parabola(iin, vload, "mirror.dat, VLOAD")
    supply = straight_line(iin, idd, "mirror supply current")
    return {"shape": shape, "idd": supply, "poles": edges(time, steps, data["iin"], data["vload"])}


def fit_buffer(folder):
    """Transfer over the input range (a parabola), the output's reach, the supply current, the closed-loop pole."""
    data = read_table(os.path.join(folder, "buffer.dat"), ["vin", "vout", "idd", "vdd"])
    time = data["time"]
    steps = plateaus(time, data["vin"])
    if len(steps) < 4:
        raise FitError(f"buffer.dat: {len(steps)} plateaus, too few")
    found = [{name: level(time, data[name], end) for name in ("vin", "vout", "idd", "vdd")} for _, end in steps]
    inside = [item for item in found if 0.05 <= item["vin"] <= 0.7]
    shape = parabola([item["vin"] for item in inside], [item["vout"] for item in inside], "buffer.dat, output")
    lowest = min(found, key=lambda item: item["vin"])
    highest = max(found, key=lambda item: item["vin"])
    if lowest["vin"] > 0.01 or highest["vin"] < 0.8:
        raise FitError("buffer.dat: no plateau at either end of the input range")
    response = read_table(os.path.join(folder, "buffer_ac.dat"), ["mag"])
    frequency, magnitude = response["time"], response["mag"]
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("buffer_ac.dat: no -3 dB point in the sweep")
    k = below[0]
    ratio = (math.log(magnitude[0] / math.sqrt(2)) - math.log(magnitude[k - 1])) / (
        math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    pole = math.exp(math.log(frequency[k - 1]) + ratio * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return {"shape": shape, "vomin": lowest["vout"], "vhead": highest["vdd"] - highest["vout"],
            "idd": float(np.mean([item["idd"] for item in inside])), "pole": pole}


def compose(sense, mirror, buffer):
    """The channel's parameters: out = gain (vsh + vos) + bow (vsh - vshref)^2 + kline (vrail - vrail0), three lags."""
    transfer = buffer["shape"](mirror["shape"](sense["shape"]))
    gain = float(transfer.deriv()(VSH_REF))
    i4 = float(sense["shape"](VSH_REF))
    vload = float(mirror["shape"](i4))
    fsense, nsense = power_law(sense["poles"], VSH_REF, "sense pole")
    mirror_points = [(VSH_REF + (current - i4) / sense["gm"], tau) for current, tau in mirror["poles"]]
    fmirror, nmirror = power_law(mirror_points, VSH_REF, "mirror pole")
    idd_slope, idd_zero = mirror["idd"]
    return {
        "gain": gain,
        "vos": float(transfer(VSH_REF)) / gain - VSH_REF,
        "bow": float(transfer.deriv(2)(VSH_REF)) / 2,
        "kline": sense["line_gm"] * float(mirror["shape"].deriv()(i4)) * float(buffer["shape"].deriv()(vload)),
        "vrail0": sense["vrail"],
        "fsense": fsense,
        "nsense": nsense,
        "fmirror": fmirror,
        "nmirror": nmirror,
        "vshref": VSH_REF,
        "fbuffer": buffer["pole"],
        "vomin": buffer["vomin"],
        "vhead": buffer["vhead"],
        "irsp0": sense["irsp"][1],
        "grsp": sense["irsp"][0],
        "irsn0": sense["irsn"][1],
        "grsn": sense["irsn"][0],
        "idd0": buffer["idd"] + idd_zero + idd_slope * (i4 - sense["gm"] * VSH_REF),
        "gdd": idd_slope * sense["gm"],
    }


def fit(folder):
    progress(f"reading block runs in {folder}")
    sense = fit_sense(folder)
    progress("sense stage fitted")
    mirror = fit_mirror(folder)
    progress("output mirror fitted")
    buffer = fit_buffer(folder)
    progress("buffer fitted")
    return compose(sense, mirror, buffer), sense, mirror, buffer


def model_card(params, name="railsense_fit"):
    words = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f"* Fitted by model/fit.py from this run's block simulations\n.model {name} railsense {words}\n"


def figures(params, sense, mirror, buffer):
    """The fitted parameters as figures, in the units the rows use."""
    i4 = float(sense["shape"](VSH_REF))
    vload = float(mirror["shape"](i4))
    return {
        "model_gain_v_per_a": params["gain"] * R_SHUNT,
        "model_gain_err_pct": 100 * (params["gain"] * R_SHUNT / 0.5 - 1),
        "model_vos_mv": 1e3 * params["vos"],
        "model_bow_mv": -1e3 * params["bow"] * (BOW_SPAN / 2) ** 2,
        "model_kline_mv_per_v": 1e3 * params["kline"],
        "model_fsense_khz": 1e-3 * params["fsense"],
        "model_nsense": params["nsense"],
        "model_fmirror_khz": 1e-3 * params["fmirror"],
        "model_nmirror": params["nmirror"],
        "model_fbuffer_khz": 1e-3 * params["fbuffer"],
        "sense_gm_ua_per_mv": 1e3 * sense["gm"],
        "mirror_rm_kohm": 1e-3 * float(mirror["shape"].deriv()(i4)),
        "buffer_gain": float(buffer["shape"].deriv()(vload)),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: fit.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = argv[1]
    try:
        params, sense, mirror, buffer = fit(folder)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "railsense.model"), "w") as handle:
        handle.write(model_card(params))
    for name, value in figures(params, sense, mirror, buffer).items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
