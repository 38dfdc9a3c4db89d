"""Canvas: integer nm on the 5 nm grid, upright boxes, one cell per name."""
import pytest

from linret.cell import Canvas, DrawError


@pytest.mark.parametrize("box, shown", [
    ((0.0, 0, 100, 100), "0.0"),       # a float: not converted through nm()
    ((0, 0, 452, 100), "452"),         # 452 nm: off the 5 nm grid
    ((100, 0, 0, 100), "inverted"),
    ((0, 100, 100, 100), "inverted"),  # zero height
])
def test_bad_box_fails_naming_cell(box, shown):
    with pytest.raises(DrawError, match=shown) as err:
        Canvas("probe").rect("Metal1", *box)
    assert str(err.value).startswith("probe:")


def test_off_grid_label_and_polygon_fail():
    with pytest.raises(DrawError, match="452"):
        Canvas("probe").label("A", "Metal1", 452, 0)
    with pytest.raises(DrawError, match="452"):
        Canvas("probe").polygon("Metal1", [(0, 0), (452, 0), (0, 100)])


def _leaf(width):
    leaf = Canvas("leaf")
    leaf.rect("Metal1", 0, 0, width, 100)
    return leaf.finish(width, 100, [])


def test_two_different_cells_of_one_name_fail():
    parent = Canvas("parent")
    parent.place(_leaf(100), 0, 0)
    with pytest.raises(DrawError, match="parent: two different cells are named leaf"):
        parent.place(_leaf(200), 500, 0)


def test_same_cell_placed_twice_passes():
    leaf = _leaf(100)
    parent = Canvas("parent")
    parent.place(leaf, 0, 0)
    parent.place(leaf, 500, 0)
    assert parent.finish(600, 100, []).children == [leaf]
