"""Device stress figures"""
import io
import os
import re
import sys

import numpy as np

CLASSES = {"hv": re.compile(r"g5v0d10v5", re.I), "lv": re.compile(r"01v8", re.I)}
GROUND = {"0", "gnd"}


def fail(reason):
    print(f"stress_figures: {reason}", file=sys.stderr)
    sys.exit(1)


def read_lines(path, seen=()):
    """Card lines of a netlist file with continuations joined, comments and .control blocks out,
    and the project's .include files read in (the kit's model files are not)."""
    if not os.path.isfile(path):
        fail(f"no netlist file {path}")
    with open(path, errors="replace") as f:
        raw = [line.rstrip("\n") for line in f]
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, control = [], False
    for line in joined:
        line = re.sub(r"\s(\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        m = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if m:
            name = os.path.expandvars(m[1])
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            if "/libs.tech/" in name or "/sky130_fd_pr/" in name or name in seen:
                continue  # the kit's device models: no devices of the design in them
            out += read_lines(name, (*seen, path))
        else:
            out.append(line)
    return out


def parse(lines):
    """Top-level cards and {subckt name: (ports, cards)}."""
    top, subckts, stack = [], {}, []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif key == ".ends":
            if not stack:
                fail(f"an .ends without .subckt: {line}")
            name, ports, cards = stack.pop()
            subckts.setdefault(name, (ports, cards))  # ngspice keeps a subcircuit's first definition
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        fail(f"subckt {stack[-1][0]} has no .ends")
    return top, subckts


def nodes_and_name(line):
    """An X card's nodes and its subcircuit's name (the last word before any parameter)."""
    words = re.split(r"(?i)\s+params:", line)[0].split()
    plain = [w for w in words[1:] if "=" not in w]
    return [w.lower() for w in plain[:-1]], plain[-1].lower() if plain else ""


def device_class(name):
    """hv, lv, or None for a model or subcircuit name."""
    for kind, pattern in CLASSES.items():
        if pattern.search(name):
            return kind
    return None


def devices(top, subckts):
    """(class, instance path, model name, [d, g, s] full node names) of every HV or 1.8 V device under the top level."""
    found = []

    def walk(cards, prefix, where):
        def full(node):
            if node in GROUND:
                return "0"
            return where.get(node, prefix + node)

        for line in cards:
            kind = line[0].lower()
            if kind == "x":
                nodes, name = nodes_and_name(line)
                inst = prefix + line.split()[0].lower()
                kind_of = device_class(name)
                if kind_of:
                    if len(nodes) < 3:
                        fail(f"{inst} ({name}) has fewer than three terminals")
                    found.append((kind_of, inst, name, [full(n) for n in nodes[:3]]))
                elif name in subckts:
                    ports, inner = subckts[name]
                    if len(ports) != len(nodes):
                        fail(f"{inst} gives {name} {len(nodes)} nodes for {len(ports)} ports")
                    walk(inner, inst + ".", {p: full(n) for p, n in zip(ports, nodes)})
            elif kind == "m":
                words = [w for w in line.split() if "=" not in w]
                if len(words) >= 6 and device_class(words[5]):
                    found.append((device_class(words[5]), prefix + words[0].lower(), words[5].lower(),
                                  [full(n.lower()) for n in words[1:4]]))

    walk(top, "", {})
    return found


def read_wave(path):
    if not os.path.isfile(path):
        fail(f"no wave file {path}")
    with open(path, errors="replace") as f:
        names = f.readline().split()
        body = f.read()
    if not names:
        fail(f"{path} is empty or its first line is blank")

    # Fail on a header alone here, because numpy only warns on it
    if not body.strip():
        fail(f"{path} has a header and no values")
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        fail(f"{path} is not numeric: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        fail(f"{path} has {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a NaN or an infinite value")
    cols = {}
    for k, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        cols.setdefault(name, data[:, k])
    return cols


def main(stems):
    # Check the command line
    if not stems or not all(re.fullmatch(r"\w+", s) for s in stems):
        print("usage: stress_figures.py STEM [STEM ...]", file=sys.stderr)
        sys.exit(2)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")

    # Find the devices in the simulated netlist
    top, subckts = parse(read_lines(os.path.join(run_dir, "run.sp")))
    found = devices(top, subckts)
    for kind, label in (("hv", "g5v0d10v5"), ("lv", "01v8")):
        if not any(f[0] == kind for f in found):
            fail(f"no {label} device in the simulated netlist")
    is_n = {}
    for _, inst, model, _ in found:
        if ("nfet" in model) == ("pfet" in model):
            fail(f"{inst}: can't tell nfet from pfet by its model name {model}")
        is_n[inst] = "nfet" in model
    hv_count = sum(f[0] == "hv" for f in found)
    print(f"stress_figures: {hv_count} HV and {len(found) - hv_count} 1.8 V devices", file=sys.stderr)

    # Take each device's worst |Vgs| and |Vds| over every wave
    worst = {(kind, term): (0.0, "") for kind in CLASSES for term in ("gs", "ds")}
    for stem in stems:
        print(f"stress_figures: reading {stem}.dat", file=sys.stderr, flush=True)
        cols = read_wave(os.path.join(run_dir, stem + ".dat"))
        zero = np.zeros_like(next(iter(cols.values())))
        for kind, inst, model, terms in found:
            missing = [n for n in terms if n != "0" and n not in cols]
            if missing:
                fail(f"{stem}.dat has no node {missing[0]} ({inst})")
            d, g, s = (zero if n == "0" else cols[n] for n in terms)
            # An extractor may swap drain and source, so take the physical source at each instant.
            source = np.minimum(d, s) if is_n[inst] else np.maximum(d, s)
            for term, value in (("gs", np.max(np.abs(g - source))), ("ds", np.max(np.abs(d - s)))):
                if value > worst[kind, term][0]:
                    worst[kind, term] = (float(value), f"{inst} in {stem}")

    # Print the worst devices as comments, then the figures
    for (kind, term), (value, where) in worst.items():
        print(f"# worst {kind} |V{term}| {value:.4f} V: {where}")
    print(f"vgs_max_v = {worst['hv', 'gs'][0]:.4f}")
    print(f"vds_max_v = {worst['hv', 'ds'][0]:.4f}")
    print(f"lv_vgs_max_v = {worst['lv', 'gs'][0]:.4f}")
    print(f"lv_vds_max_v = {worst['lv', 'ds'][0]:.4f}")
    print(f"hv_devices = {sum(f[0] == 'hv' for f in found)}")
    print(f"lv_devices = {sum(f[0] == 'lv' for f in found)}")


if __name__ == "__main__":
    main(sys.argv[1:])
