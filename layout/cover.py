# Matched metal cover

import json
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

DIFF = (65, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}

# Matched sets of each leaf: the figure's name and each device's units, as the leaf script records them
SETS = {
    "sense_core": [
        ("offset_pair", {"HP2": ["XHP2a", "XHP2b"], "HP3": ["XHP3a", "XHP3b"]}),
        ("mirror", {"MN1": ["XMN1a", "XMN1b", "XMN1c", "XMN1d"], "MN2": ["XMN2"], "MN3": ["XMN3"]}),
    ],
    "sense_hp": [
        ("hp", {"HP1": ["XHP1a", "XHP1b", "XHP1c", "XHP1d"], "HP4": ["XHP4a", "XHP4b", "XHP4c", "XHP4d"]}),
    ],
    "rarray": [
        ("rarray", {"R_K": [f"XRK{k}" for k in range(1, 5)], "R_L": [f"XRL{k}" for k in range(1, 11)]}),
    ],
}


# Floor plans whose own routes must keep off every leaf's devices
FLOOR_PLANS = ["core", "core_open"]


def fail(message):
    print(f"cover: {message}", file=sys.stderr)
    sys.exit(1)


class Drawn:
    """one leaf's GDS, flattened, with the unit records its layout script wrote beside it"""

    def __init__(self, name, folder=GDS):
        gds = os.path.join(folder, f"{name}.gds")
        listing = os.path.join(folder, f"{name}.terminals.json")
        for path in (gds, listing):
            if not os.path.exists(path):
                fail(f"{path} is missing: run make layout")
        self.name = name
        self.layout = db.Layout()
        self.layout.read(gds)
        self.cell = self.layout.top_cell()
        self.listing = json.load(open(listing))
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def boxes(self, key):
        entry = self.listing.get(key, {"boxes": []})
        region = db.Region()
        for box in entry["boxes"]:
            region.insert(db.DBox(*box).to_itype(self.layout.dbu))
        return region

    def um2(self, region):
        return region.area() * self.layout.dbu ** 2

    def unit(self, name):
        """gate or body area of one unit and the metal over it, in um2: each layer's and all layers' together"""
        key = f"unit:{name}"
        if key not in self.listing:
            fail(f"{self.name}: no unit {name} in the leaf's records")
        layer = tuple(self.listing[key]["layer"])
        if layer == POLY:
            device = self.region(POLY) & self.region(DIFF)
        elif layer == POLY_RESISTOR:
            device = self.region(POLY_RESISTOR) & self.region(POLY)
        else:
            fail(f"{self.name}: unit {name} is recorded on {layer[0]}/{layer[1]}, neither a gate nor a body")
        device &= self.boxes(key)
        area = self.um2(device)
        if area <= 0:
            fail(f"{self.name}: unit {name} has no gate or body area under its recorded box")

        # Count metal2 and up over the gate or body, and metal1 there but the unit's own strips, heads and gate pad
        own = self.boxes(f"{key}.own")
        covered = {}
        union = db.Region()
        for label, metal in METALS.items():
            over = self.region(metal) & device
            if label == "met1":
                over -= own
            covered[label] = self.um2(over)
            union += over
        return area, covered, self.um2(union.merged())


def floor_plan_cover(name, folder=GDS):
    """um2 of the floor plan's own metal, outside its leaves, over any gate or resistor body of a leaf"""
    gds = os.path.join(folder, f"{name}.gds")
    if not os.path.exists(gds):
        fail(f"{gds} is missing: run make layout")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if not any(True for _ in top.each_inst()):
        fail(f"{name}: the floor plan places no leaf")

    def region(layer, own_only=False):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.shapes(index) if own_only else top.begin_shapes_rec(index))

    devices = (region(POLY) & region(DIFF)) + (region(POLY_RESISTOR) & region(POLY))
    over = db.Region()
    for metal in METALS.values():
        over += region(metal, own_only=True) & devices
    area = over.merged().area() * layout.dbu ** 2
    print(f"cover: {name}: the floor plan's own metal over gates and resistor bodies {area:.3f} um2")
    return area


def spread(fractions):
    """largest difference in % between two devices of a set"""
    values = list(fractions.values())
    return max(abs(a - b) for a in values for b in values)


def leaf_cover(name, folder=GDS, sets=None):
    """prints each matched set's table for one leaf; returns each set's figure"""
    drawn = Drawn(name, folder)
    figures = {}
    for figure, devices in SETS[name] if sets is None else sets:
        print(f"cover: {name}: {figure}, metal over each gate or body")
        header = "".join(f"{label:>9s}" for label in METALS)
        print(f"  {'unit':8s} {'um2':>9s}{header} {'covered':>9s} {'%':>8s}")
        fractions = {}
        for device, units in devices.items():
            if not units:
                fail(f"{name}: device {device} of {figure} has no units")
            total, layers, union = 0.0, dict.fromkeys(METALS, 0.0), 0.0
            for unit in units:
                area, covered, over = drawn.unit(unit)
                row = "".join(f"{covered[label]:9.3f}" for label in METALS)
                print(f"  {unit:8s} {area:9.3f}{row} {over:9.3f} {100 * over / area:8.3f}")
                total += area
                union += over
                for label in METALS:
                    layers[label] += covered[label]
            fractions[device] = 100 * union / total
            row = "".join(f"{layers[label]:9.3f}" for label in METALS)
            print(f"  {device:8s} {total:9.3f}{row} {union:9.3f} {fractions[device]:8.3f}")
        figures[figure] = spread(fractions)
        shares = ", ".join(f"{device} {value:.3f} %" for device, value in fractions.items())
        print(f"  {figure}: {shares}; largest difference {figures[figure]:.3f} %")
    return figures


def subcircuit(path, name):
    """each device instance of one subcircuit: name, model, nets and sizes"""
    devices, ports, inside = [], None, False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = set(words[2:]) if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                k = models[0]
                sizes = dict(word.split("=", 1) for word in words[k + 1:] if "=" in word)
                devices.append((words[0], words[k], words[1:k], sizes))
    if ports is None:
        fail(f"{path} holds no subcircuit {name}")
    return devices, ports


def chain_ends(chains, ports):
    """the ports that each poly resistor's chain of units reaches through nets that are not ports"""
    ends = {}
    for start in chains:
        if start in ends:
            continue
        members, todo = {start}, [start]
        while todo:
            inner = set(chains[todo.pop()]) - ports
            for other, nets in chains.items():
                if other not in members and inner & set(nets):
                    members.add(other)
                    todo.append(other)
        reached = frozenset(net for member in members for net in chains[member] if net in ports)
        ends.update(dict.fromkeys(members, reached))
    return ends


def signatures(devices, ports):
    """a key a device: a MOS by its size, gate, body and the pair of its other nets; a poly resistor by its
    length and the ports its chain reaches, as an extraction names no inner node of a chain"""
    chains = {name: nets[:2] for name, model, nets, _ in devices if "res_high_po" in model}
    ends = chain_ends(chains, ports)
    keys = {}
    for name, model, nets, sizes in devices:
        length = round(float(sizes.get("l", 0)), 3)
        if name in chains:
            keys[name] = ("res_high_po", length, ends[name], nets[2])
        elif "fet" in model:
            width = round(float(sizes.get("w", 0)), 3)
            keys[name] = (model, width, length, nets[1], nets[3], frozenset((nets[0], nets[2])))
    return keys


def hold_to_extraction(name, netlist, schematic=None, sets=None):
    """fails unless the extracted leaf holds as many devices of each set's device as the layout records units"""
    schematic = schematic or os.path.join(ROOT, "ip", f"{name}.spice")
    drawn = signatures(*subcircuit(schematic, name))
    extracted = list(signatures(*subcircuit(netlist, name)).values())
    for figure, devices in SETS[name] if sets is None else sets:
        for device, units in devices.items():
            keys = set()
            for unit in units:
                if unit not in drawn:
                    fail(f"{name}: {os.path.relpath(schematic, ROOT)} holds no unit {unit} of {device}")
                keys.add(drawn[unit])
            found = sum(1 for key in extracted if key in keys)
            if found != len(units):
                fail(f"{name}: the extraction holds {found} devices of {device}, the layout records {len(units)}")
        print(f"cover: {name}: {figure}: each device's units are in the extraction")


def main(argv):
    names = [a for a in argv if not a.startswith("-")] or list(SETS) + list(FLOOR_PLANS)
    figures = {}
    for name in names:
        if name in FLOOR_PLANS:
            figures[name] = floor_plan_cover(name)
        elif name in SETS:
            figures.update(leaf_cover(name))
        else:
            fail(f"no matched sets listed for {name}")

    # Hold the measured units to the leaves that signoff extracted from the same GDS
    if "--figures" in argv:
        netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not os.path.isfile(netlist):
            fail("--figures needs $SIGNOFF_NETLIST, the extracted leaves these figures speak for")
        for name in names:
            if name in FLOOR_PLANS:
                subcircuit(netlist, name)
            else:
                hold_to_extraction(name, netlist)
        for figure, value in figures.items():
            unit = "um2" if figure in FLOOR_PLANS else "pct"
            print(f"{figure}_cover_{unit} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
