# Path resistances inside the drawn leaves

import json
import os
import sys

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PITCH = 0.05

# Conductors in Ohm/sq, as Magic's sky130 extraction takes them. A tap's sheet and its contacts
# depend on its implant, so taps are split by the P+ layer.
PPLUS = (94, 20)
TAP = (65, 44)
CONDUCTORS = {
    "ptap": 197.0,
    "ntap": 120.0,
    "li1": 12.8,
    "met1": 0.125,
    "met2": 0.125,
    "met3": 0.047,
    "met4": 0.047,
}
LAYERS = {(67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4"}
METAL1_RESISTOR = (68, 13)

# Cuts: lower and upper conductor, Ohm a cut
CUTS = {
    (66, 44): [("ptap", "li1", 585.0), ("ntap", "li1", 185.0)],
    (67, 44): [("li1", "met1", 9.3)],
    (68, 44): [("met1", "met2", 4.5)],
    (69, 44): [("met2", "met3", 3.41)],
    (70, 44): [("met3", "met4", 3.41)],
}

# Paths a leaf's signal currents take: name, from, to (terminals written by the layout script, several
# joined by '+'), the resistor whose current the path carries and its value in Ohm (None where the
# path feeds no resistor), and how it moves the channel's gain (GAIN_WEIGHTS).
PATHS = {
    "rarray": [
        ("rsp feed", "pin:rsp", "XRK1.lower+XRK3.lower", "R_K", 2500.0, "rk"),
        ("ka link", "XRK1.upper", "XRK2.upper", "R_K branch", 5000.0, "rk_branch"),
        ("kb link", "XRK3.upper", "XRK4.upper", "R_K branch", 5000.0, "rk_branch"),
        ("va strap", "XRK2.lower+XRK4.lower", "va.junction", "R_K", 2500.0, "rk"),
        ("va sense finger", "va.junction", "pin:va", "R_K at I2", 9 * 2500.0, "vas"),
        ("force, upper", "va.junction", "RVF.upper", None, None, None),
        ("force, lower", "RVF.lower", "pin:vaf", None, None, None),
        ("vload feed", "pin:vload", "XRL1.lower", "R_L", 25000.0, "rl"),
        ("nl1 link", "XRL1.upper", "XRL2.upper", "R_L", 25000.0, "rl"),
        ("nl2 link", "XRL2.lower", "XRL3.lower", "R_L", 25000.0, "rl"),
        ("nl3 link", "XRL3.upper", "XRL4.upper", "R_L", 25000.0, "rl"),
        ("nl4 link", "XRL4.lower", "XRL5.lower", "R_L", 25000.0, "rl"),
        ("nl5 link", "XRL5.upper", "XRL6.upper", "R_L", 25000.0, "rl"),
        ("nl6 link", "XRL6.lower", "XRL7.lower", "R_L", 25000.0, "rl"),
        ("nl7 link", "XRL7.upper", "XRL8.upper", "R_L", 25000.0, "rl"),
        ("nl8 link", "XRL8.lower", "XRL9.lower", "R_L", 25000.0, "rl"),
        ("nl9 link", "XRL9.upper", "XRL10.upper", "R_L", 25000.0, "rl"),
        ("foot", "XRL10.lower", "pin:vlo", "R_L", 25000.0, "foot"),
    ],
    # The Kelvin lines carry I2 = I3 = I_RK / 9, so an Ohm on them weighs as a ninth of an Ohm in series
    # with R_K.
    "sense_core": [
        ("va sense", "pin:va", "HP2.sources", "R_K at I2", 9 * 2500.0, "vas"),
        ("rsn sense", "pin:rsn", "HP3.sources", "R_K at I3", 9 * 2500.0, "rsns"),
        ("dp1 in", "pin:dp1", "XHN1.drains", None, None, None),
        ("dp4 in", "pin:dp4", "XHN4.drains", None, None, None),
        ("iout", "XHN4.sources", "pin:iout", None, None, None),
        ("vss return", "MN.sources", "pin:vss", None, None, None),
        ("g, I2", "XHP2.drains", "XHN2.drains", None, None, None),
        ("d3, I3", "XHP3.drains", "XHN3.drains", None, None, None),
        ("n2, I2", "XHN2.sources", "XMN2.drains", None, None, None),
        ("n3, I3", "XHN3.sources", "XMN3.drains", None, None, None),
        ("m1, I1", "XHN1.sources", "XMN1.drains", None, None, None),
    ],
    "sense_hp": [
        ("va force", "pin:va", "HP.va", None, None, None),
        ("dp1 out", "HP.dp1", "pin:dp1", None, None, None),
        ("dp4 out", "HP.dp4", "pin:dp4", None, None, None),
    ],
}

# Gain change per Ohm of each group, as a fraction. The core's extraction holds the routes between the
# leaves but no resistance inside a leaf, so these paths stay out of every channel run. R_K's branch links
# count half, as the two branches run in parallel; a drop on Va's sense line lowers the gain, one on RSN's
# raises it.
GAIN_WEIGHTS = {
    "rk": -1 / 2500.0,
    "rk_branch": -0.5 / 2500.0,
    "rl": 1 / 25000.0,
    "foot": 1 / 25000.0,
    "vas": -1 / (9 * 2500.0),
    "rsns": 1 / (9 * 2500.0),
}


def fail(message):
    print(f"paths: {message}", file=sys.stderr)
    sys.exit(1)


class Grid:
    """the conductors of one flattened leaf on a square grid, as a resistor network"""

    def __init__(self, path, metal_only=False):
        layout = db.Layout()
        layout.read(path)
        self.cell = layout.top_cell()
        self.layout = layout
        box = self.cell.dbbox()
        self.x0, self.y0 = box.left, box.bottom
        self.nx = int(np.ceil(box.width() / PITCH)) + 1
        self.ny = int(np.ceil(box.height() / PITCH)) + 1

        # Rasterise every conductor
        pplus = self.mask(self.boxes(PPLUS))
        tap = self.mask(self.boxes(TAP))
        self.masks = {"ptap": tap & pplus, "ntap": tap & ~pplus}
        for layer, name in LAYERS.items():
            self.masks[name] = self.mask(self.boxes(layer))
        self.masks["met1"] &= ~self.mask(self.boxes(METAL1_RESISTOR))
        if metal_only:
            for name in ("ptap", "ntap", "li1"):
                self.masks[name][:] = False

        # Number the filled cells
        self.names = list(CONDUCTORS)
        self.index = {}
        count = 0
        for name in self.names:
            ids = np.full(self.masks[name].shape, -1, dtype=np.int64)
            filled = self.masks[name]
            ids[filled] = np.arange(count, count + filled.sum())
            count += int(filled.sum())
            self.index[name] = ids
        self.count = count
        self.matrix = self.network()

    def boxes(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        result = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                shapes.next()
                continue
            if not shape.is_box():
                fail(f"a shape on {layer[0]}/{layer[1]} that is not a box: {shape}")
            result.append(shape.dbox.transformed(shapes.dtrans()))
            shapes.next()
        return result

    def span(self, low, high, origin):
        first = int(np.ceil((low - origin) / PITCH - 0.5 - 1e-6))
        last = int(np.ceil((high - origin) / PITCH - 0.5 - 1e-6))
        return max(first, 0), last

    def mask(self, boxes):
        grid = np.zeros((self.nx, self.ny), dtype=bool)
        for box in boxes:
            i0, i1 = self.span(box.left, box.right, self.x0)
            j0, j1 = self.span(box.bottom, box.top, self.y0)
            grid[i0:i1, j0:j1] = True
        return grid

    def cell_of(self, x, y):
        return int((x - self.x0) / PITCH), int((y - self.y0) / PITCH)

    def network(self):
        rows, cols, values = [], [], []

        def link(a, b, g):
            rows.extend([a, b])
            cols.extend([b, a])
            values.extend([np.full(a.size, -g)] * 2)

        # Join neighbours within each conductor, one square each
        for name in self.names:
            ids = self.index[name]
            g = 1.0 / CONDUCTORS[name]
            for a, b in ((ids[:-1, :], ids[1:, :]), (ids[:, :-1], ids[:, 1:])):
                both = (a >= 0) & (b >= 0)
                link(a[both], b[both], g)

        # Join conductors through each cut, its conductance shared by the cells it covers
        for layer, pairs in CUTS.items():
            for box in self.boxes(layer):
                i0, i1 = self.span(box.left, box.right, self.x0)
                j0, j1 = self.span(box.bottom, box.top, self.y0)
                if i1 <= i0 or j1 <= j0:
                    i0, j0 = self.cell_of(box.center().x, box.center().y)
                    i1, j1 = i0 + 1, j0 + 1
                for lower, upper, ohms in pairs:
                    a = self.index[lower][i0:i1, j0:j1].ravel()
                    b = self.index[upper][i0:i1, j0:j1].ravel()
                    both = (a >= 0) & (b >= 0)
                    if both.any():
                        link(a[both], b[both], 1.0 / ohms / both.sum())
        rows = np.concatenate([np.atleast_1d(r) for r in rows])
        cols = np.concatenate([np.atleast_1d(c) for c in cols])
        values = np.concatenate([np.atleast_1d(v) for v in values])
        off = sparse.coo_matrix((values, (rows, cols)), shape=(self.count, self.count)).tocsr()
        return off - sparse.diags(np.asarray(off.sum(axis=1)).ravel())

    def terminal(self, terminals, names):
        """the filled cells under one or more terminals, each on its own conductor"""
        nodes = []
        for name in names.split("+"):
            if name not in terminals:
                fail(f"no terminal {name} in the leaf's terminal list")
            entry = terminals[name]
            conductor = LAYERS.get(tuple(entry["layer"]))
            for x0, y0, x1, y1 in entry["boxes"]:
                i0, i1 = self.span(x0, x1, self.x0)
                j0, j1 = self.span(y0, y1, self.y0)
                ids = self.index[conductor][i0:i1, j0:j1]
                ids = ids[ids >= 0]
                if ids.size == 0:
                    fail(f"terminal {name} has no {conductor} under a box of it")
                nodes.append(ids)
        return np.unique(np.concatenate(nodes))

    def resistance(self, source, sink):
        """Ohm between two sets of cells, each held at one potential"""
        _, labels = csgraph.connected_components(self.matrix != 0, directed=False)
        if labels[sink[0]] != labels[source[0]]:
            return float("inf")
        keep = np.flatnonzero(labels == labels[source[0]])
        fixed = np.zeros(self.count, dtype=bool)
        fixed[source] = True
        fixed[sink] = True
        free = keep[~fixed[keep]]
        potential = np.zeros(self.count)
        potential[source] = 1.0
        if free.size:
            system = self.matrix[free][:, free].tocsc()
            drive = -self.matrix[free][:, source] @ np.ones(source.size)
            potential[free] = linalg.spsolve(system, drive)
        current = -(self.matrix[sink] @ potential).sum()
        return 1.0 / current if current > 0 else float("inf")


def leaf_paths(name):
    """prints each path of a leaf; returns its figures"""
    gds = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    listing = gds.replace(".gds", ".terminals.json")
    for path in (gds, listing):
        if not os.path.exists(path):
            fail(f"{os.path.relpath(path, ROOT)} is missing: run make layout")
    terminals = json.load(open(listing))
    print(f"paths: {name}: {PITCH * 1000:.0f} nm grid over the drawn conductors (tap, li1, met1..met4)")
    grid = Grid(gds)
    metal = Grid(gds, metal_only=True)
    groups = {}
    figures = {}
    print(f"  {'path':18s} {'from':24s} {'to':24s} {'Ohm':>9s} {'metal only':>10s}  share of the resistor it feeds")
    for path, start, end, fed, value, group in PATHS[name]:
        ohms = grid.resistance(grid.terminal(terminals, start), grid.terminal(terminals, end))
        if not np.isfinite(ohms):
            fail(f"{name}: path {path} is open between {start} and {end}")
        on_metal = metal.resistance(metal.terminal(terminals, start), metal.terminal(terminals, end))
        share = f"{100 * ohms / value:8.4f} % of {fed}" if value else "feeds no resistor"
        # A path that needs li1 or a tap to reach its end is one the extraction cannot see
        warning = "" if on_metal <= 1.05 * ohms else "  NOT ON METAL: it runs through li1 or a tap"
        print(f"  {path:18s} {start:24s} {end:24s} {ohms:9.3f} {on_metal:10.3f}  {share}{warning}")
        figures[path] = ohms
        figures["off_metal"] = figures.get("off_metal", 0) + (1 if warning else 0)
        if group:
            groups[group] = groups.get(group, 0.0) + ohms

    # Sum the gain change of the paths that no channel run holds
    for group, ohms in groups.items():
        print(f"  gain: {group:9s} {ohms:8.3f} Ohm  {100 * GAIN_WEIGHTS[group] * ohms:+8.4f} %")
    figures["paths_gain_pct"] = paths_gain_pct(groups)
    print(f"  gain: the leaf's own paths move the gain by {figures['paths_gain_pct']:+.4f} %")
    return figures


def paths_gain_pct(groups):
    """gain change in % of a leaf's series groups, {group: Ohm}"""
    unknown = sorted(set(groups) - set(GAIN_WEIGHTS))
    if unknown:
        fail(f"no gain weight for {', '.join(unknown)}")
    return 100 * sum(GAIN_WEIGHTS[group] * ohms for group, ohms in groups.items())


def extracted_ports(names):
    """the ports of each leaf in the netlist that signoff extracted from the same GDS"""
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        fail("--figures needs $SIGNOFF_NETLIST, the extracted leaves these figures speak for")
    ports = {}
    for line in open(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            ports[words[1]] = set(words[2:])
    return ports


def main(argv):
    names = [a for a in argv if not a.startswith("-")] or list(PATHS)
    ports = extracted_ports(names) if "--figures" in argv else {}
    for name in names:
        if name not in PATHS:
            fail(f"no paths listed for {name}")
        figures = leaf_paths(name)
        if "--figures" not in argv:
            continue

        # Hold the drawn pins to the extracted leaf's ports
        if name not in ports:
            fail(f"$SIGNOFF_NETLIST holds no subcircuit {name}")
        pins = {end[4:] for _, start, stop, *_ in PATHS[name] for end in (start, stop) if end.startswith("pin:")}
        missing = sorted(pins - ports[name])
        if missing:
            fail(f"{name}: pins {', '.join(missing)} are not ports of the extracted leaf")
        if name == "rarray":
            series = sum(ohms for path, ohms in figures.items() if path.startswith("nl"))
            print(f"foot_ohm = {figures['foot']:.4f}")
            print(f"rl_series_ohm = {series + figures['vload feed'] + figures['foot']:.4f}")
        print(f"{name}_off_metal = {figures.get('off_metal', 0)}")
        print(f"{name}_paths_gain_pct = {figures['paths_gain_pct']:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
