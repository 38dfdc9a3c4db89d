"""GDS writer: layer pairs, polygon splitting, read-back against the manifest, atomic writes."""
import copy

import gdstk
import pytest
import yaml

import linret.grid
from linret import gds
from linret.cell import Canvas
from linret.gds import GdsError, read_back, split_polygon
from linret.grid import Grid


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
    c.pin("A", "Metal2", 0, 0, 100, 100)
    return c.finish(100, 300, ["A"])


CHILD = _child()


@pytest.fixture
def written(grid, tmp_path):
    """A small two-level library written to tmp_path: (path, manifest)."""
    top = Canvas("top")
    top.rect("Metal1", 0, 0, 200, 200)
    top.place(CHILD, 1000, 1000)
    manifest = gds.write(top.finish(2000, 2000, []), grid, tmp_path)
    return tmp_path / "top.gds", manifest


def test_good_write_reads_back_and_leaves_no_temporary_file(written, tmp_path):
    path, manifest = written
    read_back(path, manifest)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["top.gds", "top.manifest.json"]
    assert manifest["backend"].startswith("laygo2 ")
    assert manifest["cells"]["top"]["references"] == 1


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


def test_failed_write_leaves_no_file(grid, tmp_path, monkeypatch):
    def refuse(path, manifest):
        raise GdsError(f"{path}: refused by the test")
    monkeypatch.setattr(gds, "read_back", refuse)
    with pytest.raises(GdsError, match="refused"):
        gds.write(CHILD, grid, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unnamed_pair_stops_build_naming_cell_and_shape(grid):
    c = Canvas("stray")
    c.rect("Metal9", 0, 0, 100, 100)
    shape = next(iter(c.design.elements))
    with pytest.raises(GdsError, match=f"cell stray: shape {shape} is on Metal9/drawing"):
        gds.build_library(c.finish(100, 100, []), grid)


def test_unnamed_polygon_pair_stops_build(grid):
    c = Canvas("stray")
    c.polygon("Metal1", [(0, 0), (100, 0), (0, 100)], purpose="nopurpose")
    with pytest.raises(GdsError, match="cell stray: polygon 0 is on Metal1/nopurpose"):
        gds.build_library(c.finish(100, 100, []), grid)


def test_gds_layer_0_stops_build():
    data = yaml.safe_load((linret.grid.TECH_DIR / "sg13g2_hv.yaml").read_text())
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
    inner.place(CHILD, 0, 0)
    other = Canvas("child")
    other.rect("Metal1", 0, 0, 500, 500)
    top = Canvas("top")
    top.place(inner.finish(100, 300, []), 0, 0)
    top.place(other.finish(500, 500, []), 1000, 0)
    with pytest.raises(GdsError, match="two different cells are named child"):
        gds.hierarchy(top.finish(2000, 500, []))


def test_polygon_of_8191_vertices_writes_and_reads_back(grid, tmp_path):
    c = Canvas("comb")
    c.polygon("Metal1", comb(8191, step=10, height=5))
    manifest = gds.write(c.finish(81890, 50, []), grid, tmp_path)
    assert manifest["cells"]["comb"]["shapes"]["8/0"] >= 2


@pytest.mark.parametrize("transform", ["R0", "MX", "MY", "R180"])
def test_reflected_array_writes_and_reads_back(grid, tmp_path, transform):
    top = Canvas(f"top_{transform}")
    inst = top.place(CHILD, 5000, 5000, transform=transform, columns=3, rows=2, pitch=(200, 400))
    manifest = gds.write(top.finish(6000, 6000, []), grid, tmp_path)
    (x0, y0), (x1, y1) = inst.bbox.tolist()   # laygo2's own footprint of the array
    ex0, ey0, ex1, ey1 = manifest["cells"][f"top_{transform}"]["extent_nm"]
    assert x0 <= ex0 and y0 <= ey0 and ex1 <= x1 and ey1 <= y1
