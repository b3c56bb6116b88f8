"""Known answers for the matched metal cover of layout/cover.py"""
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from planted import planted_copy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "cover.py"
SPEC = importlib.util.spec_from_file_location("cover", SCRIPT)
cover = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cover)

DIFF, POLY, POLY_RESISTOR = (65, 20), (66, 20), (66, 13)
MET1, MET2, MET3 = (68, 20), (69, 20), (70, 20)
PAIR = [("pair", {"A": ["XA"], "B": ["XB"]})]

# Two 2 x 4 um gates side by side, each with a metal1 strip along its left edge that reaches 0.1 um
# over its channel
GATES = {"XA": (0.0, 0.0, 2.0, 4.0), "XB": (5.0, 0.0, 7.0, 4.0)}


def strip(gate):
    return (gate[0] - 0.3, gate[1], gate[0] + 0.1, gate[3])


def write_leaf(folder, units, metal, name="leaf", body=False):
    """a one-cell GDS of gates (or resistor bodies) and metal, with its unit records beside it"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    listing = {}
    for unit, box in units.items():
        layers = (POLY_RESISTOR, POLY) if body else (POLY, DIFF)
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.shapes(layout.layer(*MET1)).insert(db.DBox(*strip(box)))
        listing[f"unit:{unit}"] = {"layer": list(layers[0]), "boxes": [list(box)]}
        listing[f"unit:{unit}.own"] = {"layer": list(MET1), "boxes": [list(strip(box))]}
    for layer, boxes in metal.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.terminals.json").write_text(json.dumps(listing))


def figure(folder, sets=PAIR):
    return cover.leaf_cover("leaf", folder=str(folder), sets=sets)["pair"]


def test_half_covered_against_bare(tmp_path):
    print("XA half under metal3, XB bare")
    write_leaf(tmp_path, GATES, {MET3: [(1.0, -1.0, 2.5, 5.0)]})
    assert figure(tmp_path) == pytest.approx(50.0)


def test_resistor_bodies(tmp_path):
    print("XA's body a quarter under metal2, XB's bare")
    write_leaf(tmp_path, GATES, {MET2: [(-1.0, 3.0, 3.0, 6.0)]}, body=True)
    assert figure(tmp_path) == pytest.approx(25.0)


def test_own_strip_is_not_counted(tmp_path):
    print("each unit's own metal1 strip over its channel edge, and another net's metal1 over XA")
    write_leaf(tmp_path, GATES, {})
    assert figure(tmp_path) == pytest.approx(0.0)
    write_leaf(tmp_path, GATES, {MET1: [(1.5, -1.0, 1.7, 5.0)]})
    assert figure(tmp_path) == pytest.approx(10.0)


def test_layers_overlap_once(tmp_path):
    print("metal2 and metal3 over the same half of XA")
    write_leaf(tmp_path, GATES, {MET2: [(1.0, 0.0, 2.0, 4.0)], MET3: [(1.0, 0.0, 2.0, 4.0)]})
    assert figure(tmp_path) == pytest.approx(50.0)


def test_units_sum_over_a_device(tmp_path):
    print("A of two units, one half covered; B of one bare unit")
    units = dict(GATES, XA2=(10.0, 0.0, 12.0, 4.0))
    write_leaf(tmp_path, units, {MET3: [(11.0, 0.0, 12.0, 4.0)]})
    assert figure(tmp_path, [("pair", {"A": ["XA", "XA2"], "B": ["XB"]})]) == pytest.approx(25.0)


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A"), ("B", "A", "C")])
def test_worst_difference_in_any_order(order, tmp_path):
    print(f"XA 30 % covered, XB 10 %, XC 20 %; devices in the order {order}")
    units = dict(GATES, XC=(10.0, 0.0, 12.0, 4.0))
    write_leaf(tmp_path, units, {MET3: [(0.0, 0.0, 2.0, 1.2), (5.0, 0.0, 7.0, 0.4), (10.0, 0.0, 12.0, 0.8)]})
    devices = {name: [f"X{name}"] for name in order}
    assert figure(tmp_path, [("pair", devices)]) == pytest.approx(20.0)


def test_spread_in_either_order():
    print("spread of two fractions, high first and low first")
    assert cover.spread({"A": 7.5, "B": 2.5}) == pytest.approx(5.0)
    assert cover.spread({"B": 2.5, "A": 7.5}) == pytest.approx(5.0)


def test_missing_device_fails(tmp_path, capsys):
    print("the set names XB, the leaf records only XA")
    write_leaf(tmp_path, {"XA": GATES["XA"]}, {})
    with pytest.raises(SystemExit) as stop:
        figure(tmp_path)
    assert stop.value.code == 1
    assert "no unit XB" in capsys.readouterr().err


def test_empty_device_fails(tmp_path, capsys):
    print("XB's recorded box over no gate")
    write_leaf(tmp_path, GATES, {})
    listing = json.loads((tmp_path / "leaf.terminals.json").read_text())
    listing["unit:XB"]["boxes"] = [[20.0, 0.0, 22.0, 4.0]]
    (tmp_path / "leaf.terminals.json").write_text(json.dumps(listing))
    with pytest.raises(SystemExit):
        figure(tmp_path)
    assert "XB has no gate or body area" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    print("no GDS in the folder")
    with pytest.raises(SystemExit) as stop:
        figure(tmp_path)
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "leaf.gds is missing" in message
    assert len(message.strip().splitlines()) == 1


def test_unknown_leaf_fails_on_the_command_line():
    print("cover.py on a leaf with no matched sets")
    run = subprocess.run([sys.executable, str(SCRIPT), "nothing", "--figures"], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.strip() == "cover: no matched sets listed for nothing"


SCHEMATIC = """* leaf
.subckt leaf d1 d2 g s top bottom vss
XA d1 g s vss sky130_fd_pr__nfet_01v8 w=4 l=16
XB d2 g s vss sky130_fd_pr__nfet_01v8 w=4 l=16
XR1 top k1 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XR2 k1 bottom vss sky130_fd_pr__res_high_po w=2.85 l=20.7
.ends leaf
"""
EXTRACTED = """* leaf, extracted
.subckt leaf d1 d2 g s top bottom vss
X0 s g d2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=4 l=16
X1 d1 g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=4 l=16
X2 net_7 bottom vss sky130_fd_pr__res_high_po_2p85 l=20.7
X3 top net_7 vss sky130_fd_pr__res_high_po_2p85 l=20.7
.ends leaf
"""
HELD = [("pair", {"A": ["XA"], "B": ["XB"]}), ("chain", {"R": ["XR1", "XR2"]})]


def hold(folder, extracted):
    (folder / "schematic.spice").write_text(SCHEMATIC)
    (folder / "extracted.spice").write_text(extracted)
    cover.hold_to_extraction("leaf", str(folder / "extracted.spice"), str(folder / "schematic.spice"), HELD)


def test_units_held_to_the_extraction(tmp_path):
    print("an extraction with sources and drains swapped and the chain's inner node unnamed")
    hold(tmp_path, EXTRACTED)


@pytest.mark.parametrize("drawn, slip, message", [
    ("X0 s g d2", "X0 s g d1", "holds 2 devices of A"),
    ("ps=8 w=4 l=16\nX2", "ps=8 w=2 l=16\nX2", "holds 0 devices of A"),
    ("X2 net_7 bottom", "X2 net_7 s", "holds 0 devices of R"),
])
def test_extraction_without_a_unit_fails(drawn, slip, message, tmp_path, capsys):
    print(f"the extraction with '{drawn}' drawn as '{slip}'")
    broken = EXTRACTED.replace(drawn, slip)
    assert broken != EXTRACTED
    with pytest.raises(SystemExit):
        hold(tmp_path, broken)
    assert message in capsys.readouterr().err


def test_clamp_riser_over_hp2_is_caught(tmp_path):
    print("sense_core drawn with the planted clamp riser, then its metal cover")
    script = planted_copy(ROOT / "layout" / "sense_core.py", "layout_clamp_riser_over_hp2", tmp_path)
    for name in ("units.py", "cover.py"):
        shutil.copy(ROOT / "layout" / name, script.parent / name)
    draw = "from sense_core import sense_core; leaf = sense_core(); leaf.write('../build/gds/sense_core.gds')"
    run = subprocess.run([sys.executable, "-c", draw], cwd=script.parent, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run([sys.executable, "cover.py", "sense_core"], cwd=script.parent, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^  (\w+): .*; largest difference ([\d.]+) %$", run.stdout, re.MULTILINE))
    print(f"offset pair {figures['offset_pair']} %, mirror {figures['mirror']} %")
    assert float(figures["offset_pair"]) > 1.0
    assert float(figures["mirror"]) <= 1.0


def write_floor_plan(folder, metal, name="plan"):
    """a floor plan placing one leaf of two gates, with metal of its own"""
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    for box in GATES.values():
        for layer in (POLY, DIFF):
            leaf.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        leaf.shapes(layout.layer(*MET3)).insert(db.DBox(*box))
    plan = layout.create_cell(name)
    plan.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(10.0, 0.0)))
    for layer, boxes in metal.items():
        for box in boxes:
            plan.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(folder / f"{name}.gds"))


def test_floor_plan_route_over_half_a_gate(tmp_path):
    print("a floor plan's metal2 over half of XA as placed, the leaf's own metal3 not counted")
    write_floor_plan(tmp_path, {MET2: [(11.0, -1.0, 12.5, 5.0)]})
    assert cover.floor_plan_cover("plan", folder=str(tmp_path)) == pytest.approx(4.0)


def test_floor_plan_routes_beside_the_leaf(tmp_path):
    print("a floor plan's metal beside the leaf")
    write_floor_plan(tmp_path, {MET1: [(0.0, 0.0, 9.0, 4.0)], MET2: [(10.0, 5.0, 17.0, 6.0)]})
    assert cover.floor_plan_cover("plan", folder=str(tmp_path)) == pytest.approx(0.0)


def test_floor_plan_missing_fails(tmp_path):
    print("no floor plan GDS")
    with pytest.raises(SystemExit):
        cover.floor_plan_cover("plan", folder=str(tmp_path))


def test_floor_plan_without_leaves_fails(tmp_path):
    print("a floor plan that places nothing")
    layout = db.Layout()
    layout.create_cell("plan").shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "plan.gds"))
    with pytest.raises(SystemExit):
        cover.floor_plan_cover("plan", folder=str(tmp_path))
