"""GDS writer tests."""
import copy
import os
from pathlib import Path

import gdstk
import pytest
import yaml

from linret import gds
from linret.cell import Canvas
from linret.gds import GdsError, read_back, split_polygon
from linret.grid import TECH_DIR, Grid


def comb(vertices, step=1, height=3):
    """A comb polygon of exactly `vertices` vertices: a zigzag floor and a flat roof."""
    teeth = vertices - 2
    floor = [(i * step, (i % 2) * step) for i in range(teeth)]
    return floor + [((teeth - 1) * step, height * step), (0, height * step)]


def area(points):
    return abs(gdstk.Polygon(points).area())


def test_polygon_of_8190_vertices_stays_whole():
    pieces = split_polygon(comb(8190))
    assert len(pieces) == 1 and len(pieces[0]) == 8190


def test_polygon_of_8191_vertices_is_split_keeping_area():
    points = comb(8191)
    pieces = split_polygon(points)
    assert len(pieces) >= 2
    assert max(len(p) for p in pieces) <= 8190
    assert sum(area(p) for p in pieces) == pytest.approx(area(points), rel=1e-12)


def test_union_of_unequal_extents_is_order_free():
    a, b = (0, 10, 50, 60), (-5, 20, 40, 80)
    assert gds._union(a, b) == gds._union(b, a) == (-5, 10, 50, 80)
    assert gds._union(None, a) == a


def _child():
    c = Canvas("child")
    c.rect("Metal1", 10, 20, 100, 300)
    return c.finish(100, 300, [])


CHILD = _child()


@pytest.fixture
def written(grid, tmp_path):
    """A small two-level library written to tmp_path/gds: (path, manifest)."""
    top = Canvas("top")
    top.rect("Metal1", 0, 0, 200, 200)
    top.place(CHILD, grid.placement, grid.index(1000, 1000))
    manifest = gds.write_views(top.finish(2000, 2000, []), grid, tmp_path)
    return tmp_path / "gds" / "top.gds", manifest


def test_good_write_reads_back_and_leaves_no_temporary_file(written, tmp_path):
    path, manifest = written
    read_back(path, manifest)
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == ["top.gds", "top.manifest.json"]
    assert manifest["backend"]["writer"].startswith("gdstk ")
    assert manifest["cells"]["top"]["references"] == 1


def test_manifest_names_the_backend_of_each_part(written):
    backend = written[1]["backend"]
    assert sorted(backend) == ["grids", "placement", "routing", "shapes from rule values", "writer"]
    assert backend["grids"].startswith("laygo2 0.6.9") and "RoutingGrid" in backend["grids"]


def test_missing_file_fails_read_back(written, tmp_path):
    with pytest.raises(GdsError, match="no such GDS file"):
        read_back(tmp_path / "absent.gds", written[1])


def test_truncated_file_fails_read_back(written, tmp_path):
    path, manifest = written
    half = tmp_path / "half.gds"
    data = path.read_bytes()
    half.write_bytes(data[: len(data) // 2])
    with pytest.raises(GdsError, match="unreadable GDS"):
        read_back(half, manifest)


def test_garbled_file_fails_read_back(written, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(GdsError, match="unreadable GDS"):
        read_back(garbled, written[1])


def _change_shapes(cells):
    cells["child"]["shapes"]["8/0"] += 1


def _change_extent(cells):
    cells["top"]["extent_nm"][2] += 5


def _change_name(cells):
    cells["leaf"] = cells.pop("child")


@pytest.mark.parametrize("change, shown", [
    (_change_shapes, "reads back shapes"), (_change_extent, "reads back extent"), (_change_name, "leaf"),
])
def test_manifest_difference_fails_read_back(written, change, shown):
    path, manifest = written
    wrong = copy.deepcopy(manifest)
    change(wrong["cells"])
    with pytest.raises(GdsError, match=shown):
        read_back(path, wrong)


# Views written together (design review RL6): a failure anywhere leaves none of them.

def _with_schematic(name="pair"):
    c = Canvas(name)
    c.rect("Metal1", 0, 0, 200, 200)
    return c.finish(200, 200, ["A"], schematic=f".subckt {name} A\n.ends {name}\n")


def _written_files(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def test_views_are_written_together(grid, tmp_path):
    gds.write_views(_with_schematic(), grid, tmp_path)
    assert _written_files(tmp_path) == ["gds/pair.gds", "gds/pair.manifest.json", "spice/pair.spice"]


def test_failed_read_back_leaves_no_view(grid, tmp_path, monkeypatch):
    def refuse(path, manifest):
        raise GdsError(f"{path}: refused by the test")
    monkeypatch.setattr(gds, "read_back", refuse)
    with pytest.raises(GdsError, match="refused"):
        gds.write_views(_with_schematic(), grid, tmp_path)
    assert _written_files(tmp_path) == []


def test_failed_schematic_write_leaves_no_view(grid, tmp_path, monkeypatch):
    real = Path.write_text

    def refuse_spice(self, *args, **kwargs):
        if ".spice" in self.name:
            raise OSError(f"{self}: refused by the test")
        return real(self, *args, **kwargs)
    monkeypatch.setattr(Path, "write_text", refuse_spice)
    with pytest.raises(OSError, match="refused"):
        gds.write_views(_with_schematic(), grid, tmp_path)
    assert _written_files(tmp_path) == []


@pytest.mark.parametrize("failing", [1, 2, 3])
def test_failed_rename_leaves_none_of_the_three(grid, tmp_path, monkeypatch, failing):
    gds.write_views(_with_schematic(), grid, tmp_path)     # an earlier build of the same cell
    real, calls = os.replace, []

    def replace(src, dst):
        calls.append(dst)
        if len(calls) == failing:
            raise OSError(f"{dst}: refused by the test")
        real(src, dst)
    monkeypatch.setattr(gds.os, "replace", replace)
    with pytest.raises(OSError, match="refused"):
        gds.write_views(_with_schematic(), grid, tmp_path)
    assert _written_files(tmp_path) == []


def test_layout_only_cell_removes_an_earlier_schematic_of_its_name(grid, tmp_path):
    gds.write_views(_with_schematic(), grid, tmp_path)
    layout_only = Canvas("pair")
    layout_only.rect("Metal1", 0, 0, 300, 200)
    gds.write_views(layout_only.finish(300, 200, []), grid, tmp_path)
    assert _written_files(tmp_path) == ["gds/pair.gds", "gds/pair.manifest.json"]


def test_failed_build_keeps_the_earlier_pair_whole(grid, tmp_path):
    gds.write_views(_with_schematic(), grid, tmp_path)
    before = {p: (tmp_path / p).read_bytes() for p in _written_files(tmp_path)}
    broken = Canvas("pair")
    broken.rect("Metal1", 0, 0, 452, 200)
    with pytest.raises(GdsError, match="452"):
        gds.write_views(broken.finish(452, 200, ["A"], schematic=".subckt pair A\n.ends pair\n"), grid, tmp_path)
    assert {p: (tmp_path / p).read_bytes() for p in _written_files(tmp_path)} == before


# Every coordinate on the manufacturing grid, labels included (RL2).

def _one_label(x, y, purpose="text", layer="Metal1"):
    c = Canvas("labelled")
    c.rect("Metal1", 0, 0, 1000, 1000)
    c.label("A", layer, x, y, purpose=purpose)
    return c.finish(1000, 1000, [])


def test_good_label_passes_on_the_text_pair(grid, tmp_path):
    gds.write_views(_one_label(500, 500), grid, tmp_path)
    label, = gdstk.read_gds(str(tmp_path / "gds" / "labelled.gds")).cells[0].labels
    assert (label.text, label.layer, label.texttype) == ("A", 8, 25)
    assert tuple(round(v * 1000) for v in label.origin) == (500, 500)


@pytest.mark.parametrize("x, y", [(502, 500), (500, 498)])
def test_label_2nm_off_the_grid_fails_naming_cell_and_label(grid, tmp_path, x, y):
    with pytest.raises(GdsError, match=r"cell labelled: label A has coordinate \d+ nm, off the 5 nm grid"):
        gds.write_views(_one_label(x, y), grid, tmp_path)
    assert _written_files(tmp_path) == []


@pytest.mark.parametrize("purpose, shown", [("drawing", r"Metal1/drawing \(8/0\)"), ("pin", r"Metal1/pin \(8/2\)"),
                                            ("noqrc", r"Metal1/noqrc \(8/28\)")])
def test_label_off_the_text_pair_fails_naming_cell_and_label(grid, tmp_path, purpose, shown):
    with pytest.raises(GdsError, match=f"cell labelled: label A is on {shown}; labels go on the text pair"):
        gds.write_views(_one_label(500, 500, purpose), grid, tmp_path)
    assert _written_files(tmp_path) == []


def test_label_on_a_layer_without_text_pair_fails(grid):
    with pytest.raises(GdsError, match="cell labelled: label A is on Activ, which has no text pair"):
        gds.build_library(_one_label(500, 500, layer="Activ"), grid)


@pytest.mark.parametrize("layer, right, shown", [
    ("Metal1", 452, "has coordinate 452 nm, off the 5 nm grid"),
    ("Metal9", 450, "is on Metal9/drawing"),
])
def test_bad_box_stops_build_naming_cell_and_shape(grid, layer, right, shown):
    c = Canvas("stray")
    c.rect(layer, 0, 0, right, 100)
    shape = next(iter(c.design.elements))
    with pytest.raises(GdsError, match=f"cell stray: shape {shape} {shown}"):
        gds.build_library(c.finish(455, 100, []), grid)


def test_reference_off_the_grid_fails(grid):
    c = Canvas("offref")
    inst = CHILD.template().generate(name="I0")
    c.design.place(inst, grid.placement, [0, 0])
    inst.xy = [1002, 0]          # moved past the placement grid, as no linret call does
    c._adopt(CHILD)
    with pytest.raises(GdsError, match="cell offref: reference I0 to child has coordinate 1002 nm"):
        gds.build_library(c.finish(2000, 300, []), grid)


def test_unnamed_polygon_pair_stops_build(grid):
    c = Canvas("stray")
    c.polygon("Metal1", [(0, 0), (100, 0), (0, 100)], purpose="nopurpose")
    with pytest.raises(GdsError, match="cell stray: polygon 0 is on Metal1/nopurpose"):
        gds.build_library(c.finish(100, 100, []), grid)


def test_gds_layer_0_stops_build():
    data = yaml.safe_load((TECH_DIR / "sg13g2_hv.yaml").read_text())
    data["layers"]["Metal1"]["drawing"] = [0, 0]
    c = Canvas("zero")
    c.rect("Metal1", 0, 0, 100, 100)
    with pytest.raises(GdsError, match="cell zero: shape .* is on GDS layer 0"):
        gds.build_library(c.finish(100, 100, []), Grid("t", data))


def test_empty_cell_stops_build(grid):
    with pytest.raises(GdsError, match="cell void is empty"):
        gds.build_library(Canvas("void").finish(0, 0, []), grid)


def test_two_different_cells_of_one_name_stop_build(grid):
    inner = Canvas("inner")
    inner.place(CHILD, grid.placement, [0, 0])
    other = Canvas("child")
    other.rect("Metal1", 0, 0, 500, 500)
    top = Canvas("top")
    top.place(inner.finish(100, 300, []), grid.placement, [0, 0])
    top.place(other.finish(500, 500, []), grid.placement, grid.index(1000, 0))
    with pytest.raises(GdsError, match="two different cells are named child"):
        gds.hierarchy(top.finish(2000, 500, []))


def test_polygon_of_8191_vertices_writes_and_reads_back(grid, tmp_path):
    c = Canvas("comb")
    c.polygon("Metal1", comb(8191, step=10, height=5))
    manifest = gds.write_views(c.finish(81890, 50, []), grid, tmp_path)
    assert manifest["cells"]["comb"]["shapes"]["8/0"] >= 2


@pytest.mark.parametrize("transform", ["R0", "MX", "MY", "R180"])
def test_reflected_array_writes_and_reads_back(grid, tmp_path, transform):
    top = Canvas(f"top_{transform}")
    inst = top.place(CHILD, grid.placement, grid.index(5000, 5000), transform=transform,
                     shape=[3, 2], pitch=[200, 400])
    manifest = gds.write_views(top.finish(6000, 6000, []), grid, tmp_path)
    (x0, y0), (x1, y1) = inst.bbox.tolist()   # laygo2's own footprint of the array
    ex0, ey0, ex1, ey1 = manifest["cells"][f"top_{transform}"]["extent_nm"]
    assert x0 <= ex0 and y0 <= ey0 and ex1 <= x1 and ey1 <= y1
