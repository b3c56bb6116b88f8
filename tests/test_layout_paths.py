"""Known answers for the path resistances of layout/paths.py"""
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("paths", ROOT / "layout" / "paths.py")
paths = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(paths)

LI1, MET1, MET2 = (67, 20), (68, 20), (69, 20)
MCON, VIA1 = (67, 44), (68, 44)
RELATIVE = 0.03  # the grid is 50 nm, so ends and cuts land within a cell of their drawn place


def write_gds(folder, shapes, polygon=None):
    """a one-cell GDS from {layer: [(x0, y0, x1, y1) in um, ...]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    if polygon:
        layer, points = polygon
        cell.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    path = folder / "strip.gds"
    layout.write(str(path))
    return str(path)


def terminals(**boxes):
    return {name: {"layer": list(layer), "boxes": [list(box)]} for name, (layer, box) in boxes.items()}


def between(grid, listing, start, end):
    return grid.resistance(grid.terminal(listing, start), grid.terminal(listing, end))


# A 10 x 1 um strip held over 0.1 um at each end: 9.85 squares between the terminals' centres
ENDS = {"a": (0.0, 0.0, 0.1, 1.0), "b": (9.9, 0.0, 10.0, 1.0)}


@pytest.mark.parametrize("layer, sheet", [(MET1, 0.125), (LI1, 12.8)])
def test_strip(layer, sheet, tmp_path):
    print(f"strip on {layer}")
    gds = write_gds(tmp_path, {layer: [(0.0, 0.0, 10.0, 1.0)]})
    listing = terminals(a=(layer, ENDS["a"]), b=(layer, ENDS["b"]))
    ohms = between(paths.Grid(gds), listing, "a", "b")
    assert ohms == pytest.approx(sheet * 9.85, rel=RELATIVE)


def test_two_strips_in_parallel_halve(tmp_path):
    print("two met1 strips side by side, joined at both ends")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 10.0, 1.0), (0.0, 2.0, 10.0, 3.0),
                                      (0.0, 0.0, 0.1, 3.0), (9.9, 0.0, 10.0, 3.0)]})
    listing = terminals(a=(MET1, (0.0, 0.0, 0.1, 3.0)), b=(MET1, (9.9, 0.0, 10.0, 3.0)))
    assert between(paths.Grid(gds), listing, "a", "b") == pytest.approx(0.125 * 9.85 / 2, rel=RELATIVE)


def test_one_via_in_series(tmp_path):
    print("met1 to met2 through one via1 cut")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 5.0, 1.0)], MET2: [(4.5, 0.0, 10.0, 1.0)],
                               VIA1: [(4.6, 0.425, 4.75, 0.575)]})
    listing = terminals(a=(MET1, ENDS["a"]), b=(MET2, ENDS["b"]))
    # met1 from 0.05 to the cut's centre at 4.675, the cut, met2 from 4.675 to 9.95
    want = 0.125 * (4.675 - 0.05) + 4.5 + 0.125 * (9.95 - 4.675)
    assert between(paths.Grid(gds), listing, "a", "b") == pytest.approx(want, rel=RELATIVE)


def test_li1_path_is_not_on_metal(tmp_path):
    print("met1 ends joined by li1 in the middle")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 3.0, 1.0), (7.0, 0.0, 10.0, 1.0)], LI1: [(2.0, 0.0, 8.0, 1.0)],
                               MCON: [(2.4, 0.4, 2.57, 0.57), (7.4, 0.4, 7.57, 0.57)]})
    listing = terminals(a=(MET1, ENDS["a"]), b=(MET1, ENDS["b"]))
    ohms = between(paths.Grid(gds), listing, "a", "b")
    # li1 between the two contacts' centres, 5 squares, and two contacts
    assert ohms == pytest.approx(12.8 * 5.0 + 2 * 9.3, rel=0.1)
    assert between(paths.Grid(gds, metal_only=True), listing, "a", "b") == float("inf")


def test_open_path_reads_infinite(tmp_path):
    print("two met1 strips that do not touch")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 4.0, 1.0), (6.0, 0.0, 10.0, 1.0)]})
    listing = terminals(a=(MET1, ENDS["a"]), b=(MET1, ENDS["b"]))
    assert between(paths.Grid(gds), listing, "a", "b") == float("inf")


def test_terminal_off_its_conductor_fails(tmp_path):
    print("a terminal over no met1")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 10.0, 1.0)]})
    listing = terminals(a=(MET1, ENDS["a"]), b=(MET1, (20.0, 0.0, 21.0, 1.0)))
    with pytest.raises(SystemExit):
        between(paths.Grid(gds), listing, "a", "b")


def test_unknown_terminal_fails(tmp_path):
    print("a terminal the listing does not hold")
    gds = write_gds(tmp_path, {MET1: [(0.0, 0.0, 10.0, 1.0)]})
    with pytest.raises(SystemExit):
        paths.Grid(gds).terminal(terminals(a=(MET1, ENDS["a"])), "b")


def test_shape_that_is_not_a_box_fails(tmp_path):
    print("an L-shaped met1 polygon")
    gds = write_gds(tmp_path, {}, polygon=(MET1, [(0, 0), (10, 0), (10, 1), (1, 1), (1, 5), (0, 5)]))
    with pytest.raises(SystemExit):
        paths.Grid(gds)


def test_paths_gain_known_answer():
    print("25 Ohm in series with R_L, 2.5 Ohm with R_K")
    assert paths.paths_gain_pct({"rl": 25.0}) == pytest.approx(0.1)
    assert paths.paths_gain_pct({"rk": 2.5}) == pytest.approx(-0.1)
    assert paths.paths_gain_pct({"rk_branch": 2.5}) == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [("vas", "rsns"), ("rsns", "vas")])
def test_kelvin_lines_cancel_in_either_order(order):
    print(f"equal Kelvin lines, {order[0]} first")
    assert paths.paths_gain_pct({name: 9.0 for name in order}) == pytest.approx(0.0, abs=1e-12)
    unequal = {order[0]: 9.0, order[1]: 0.0}
    sign = -1 if order[0] == "vas" else 1
    assert paths.paths_gain_pct(unequal) == pytest.approx(sign * 0.04)


def test_paths_gain_unknown_group_fails():
    print("a group with no gain weight")
    with pytest.raises(SystemExit):
        paths.paths_gain_pct({"rl": 1.0, "nowhere": 1.0})
