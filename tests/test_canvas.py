"""Canvas tests."""
import pytest
from laygo2.object.physical import Pin, Rect, Text

from linret.cell import Canvas, DrawError
from linret.geometry import box_of


@pytest.mark.parametrize("box, shown", [
    ((0.0, 0, 100, 100), "0.0"),       # a float: not converted through nm()
    ((100, 0, 0, 100), "inverted"),
    ((0, 100, 100, 100), "inverted"),  # zero height
])
def test_bad_box_fails_naming_cell(box, shown):
    with pytest.raises(DrawError, match=shown) as err:
        Canvas("probe").rect("Metal1", *box)
    assert str(err.value).startswith("probe:")


def test_float_label_and_polygon_fail():
    with pytest.raises(DrawError, match="450.0"):
        Canvas("probe").label("A", "Metal1", 450.0, 0)
    with pytest.raises(DrawError, match="450.0"):
        Canvas("probe").polygon("Metal1", [(0, 0), (450.0, 0), (0, 100)])


def _leaf(width):
    leaf = Canvas("leaf")
    leaf.rect("Metal1", 0, 0, width, 100)
    return leaf.finish(width, 100, [])


def test_place_puts_the_origin_on_the_grid_index(grid):
    leaf = _leaf(100)
    parent = Canvas("parent")
    inst = parent.place(leaf, grid.placement, grid.index(500, 1000))
    assert inst.xy.tolist() == [500, 1000]


def test_same_cell_placed_twice_is_one_child(grid):
    leaf = _leaf(100)
    parent = Canvas("parent")
    parent.place(leaf, grid.placement, [0, 0])
    parent.place(leaf, grid.placement, grid.index(500, 0))
    assert parent.finish(600, 100, []).children == [leaf]


def test_route_runs_on_the_track_between_crossings(grid):
    c = Canvas("wire")
    wire = c.route(grid.routing_grid("m1m2"), [[0, 1], [3, 1]])
    # Metal1 track 1 lies at 420 nm, 220 nm wide; the wire ends on the crossings.
    assert isinstance(wire, Rect) and wire.layer.tolist() == ["Metal1", "drawing"]
    assert box_of(wire) == (0, 310, 1260, 530)


def test_via_sits_on_the_crossing_and_becomes_a_child(grid):
    c = Canvas("via")
    inst = c.via(grid.routing_grid("m1m2"), [2, 3])
    assert inst.cellname == "via_Via1" and inst.xy.tolist() == [840, 1260]
    assert [child.name for child in c.children] == ["via_Via1"]


def test_pin_draws_wire_pin_box_and_label_at_its_centre(grid):
    c = Canvas("port")
    box = c.pin("A", grid.routing_grid("m1m2"), [[2, 0], [2, 4]])
    assert box == (740, 0, 940, 1680)     # Metal2 track 2 at 840 nm, 200 nm wide
    kinds = {type(e).__name__: e for e in c.design.elements.values()}
    assert isinstance(kinds["Rect"], Rect) and box_of(kinds["Rect"]) == box
    assert isinstance(kinds["Pin"], Pin) and box_of(kinds["Pin"]) == box and kinds["Pin"].netname == "A"
    label = kinds["Text"]
    assert isinstance(label, Text) and label.text == "A" and list(label.layer) == ["Metal2", "text"]
    assert label.xy.tolist()[0] == [840, 840]
