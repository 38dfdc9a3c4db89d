"""Centroid check tests."""
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from linret.checks.centroid import CentroidError, GateCentroid, centroid_offset, gate_centroid, main, summary

PITCH = 1000        # nm, gate centre to gate centre in a column
COLUMN = 5000       # nm, column to column
WIDTH = 1000        # nm, Activ width, the gate width
LENGTH = 450        # nm, GatPoly width over Activ, the gate length
GRID = 5            # nm, the manufacturing grid every coordinate lies on
LINE = 300          # Metal3 line and Metal4 join width
LINE_STEP = 600     # between the net lines of a column
UNIT, PRECISION = 1e-6, 1e-9
CELL = "pair"


def rect(cell, grid, layer, x0, y0, x1, y1):
    assert all(v % GRID == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    gds_layer, datatype = grid.layer(layer)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=gds_layer, datatype=datatype))


def square(cell, grid, layer, x, y, side):
    rect(cell, grid, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def label(cell, grid, text, metal, x, y, purpose="text"):
    assert x % GRID == 0 and y % GRID == 0
    gds_layer, texttype = grid.layer(metal, purpose)
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=gds_layer, texttype=texttype))


def floorplan(rows):
    """Columns, each read bottom to top, of a floorplan written row by row, bottom row first:
    'AB/BA' has A then B in column 0 and B then A in column 1."""
    rows = rows.split("/")
    return ["".join(row[c] for row in rows) for c in range(len(rows[0]))]


def line_x(column, slot):
    """x of the Metal3 line of net slot `slot` right of column `column`."""
    return column * COLUMN + WIDTH + 1000 + slot * LINE_STEP


def pair_cell(grid, columns, name=CELL, lengths=None, join=True):
    """A gdstk library holding one cell of gate columns.

    A column is one vertical Activ strip crossed by horizontal GatPoly stripes, gate k
    at y = k * PITCH, column c at x = c * COLUMN. Each gate's GatPoly runs right to a
    Cont, a Metal1 pad and a Via1, then a Metal2 stub to its net's vertical Metal3 line,
    with a Via2 at the crossing. Each net's Metal3 lines are joined across the columns
    by a Metal4 line with a Via3, and a label on the Metal3 text purpose names the net.
    Letter A is net GA, B is GB and any other letter X a net GX; '-' is a gate whose
    GatPoly connects to nothing. `lengths` maps a letter to its gate length in nm
    (LENGTH when absent). With join=False every column's net lines are islands, each
    carrying its own label."""
    lengths = lengths or {}
    lib = gdstk.Library(unit=UNIT, precision=PRECISION)
    cell = lib.new_cell(name)
    letters = sorted({g for column in columns for g in column} - {"-"})
    rows = max(len(column) for column in columns)
    top = {g: rows * PITCH + slot * LINE_STEP for slot, g in enumerate(letters)}
    for c, column in enumerate(columns):
        x0 = c * COLUMN
        rect(cell, grid, "Activ", x0, -PITCH // 2, x0 + WIDTH, (len(column) - 1) * PITCH + PITCH // 2)
        for k, g in enumerate(column):
            y, half = k * PITCH, lengths.get(g, LENGTH) // 2
            pad = x0 + WIDTH + 400
            rect(cell, grid, "GatPoly", x0 - 180, y - half, pad + 200, y + half)
            if g == "-":
                continue
            square(cell, grid, "Cont", pad, y, 160)
            square(cell, grid, "Metal1", pad, y, 300)
            square(cell, grid, "Via1", pad, y, 190)
            x = line_x(c, letters.index(g))
            rect(cell, grid, "Metal2", pad - 150, y - 100, x + 150, y + 100)
            square(cell, grid, "Via2", x, y, 190)
        for slot, g in enumerate(letters):
            x = line_x(c, slot)
            rect(cell, grid, "Metal3", x - LINE // 2, -PITCH // 2, x + LINE // 2, top[g])
            if join:
                square(cell, grid, "Via3", x, top[g] - LINE // 2, 190)
            if c == 0 or not join:
                label(cell, grid, f"G{g}", "Metal3", x, -PITCH // 2 + LINE // 2)
    if join:
        for slot, g in enumerate(letters):
            rect(cell, grid, "Metal4", line_x(0, slot) - LINE // 2, top[g] - LINE,
                 line_x(len(columns) - 1, slot) + LINE // 2, top[g])
    return lib, cell


def write(lib, tmp_path, name="pair.gds"):
    path = tmp_path / name
    lib.write_gds(str(path))
    return path


def drawn(grid, tmp_path, columns, **options):
    return write(pair_cell(grid, columns, **options)[0], tmp_path)


# --- one column ---------------------------------------------------------------------------------

def test_abba_has_no_offset_and_its_centroids_lie_on_the_column_centre(grid, tmp_path):
    """Gates at y = 0, p, 2p, 3p. A at 0 and 3p, B at p and 2p: both centroids at
    (WIDTH / 2, 1.5 p) = (500, 1500) nm. Each net: 2 gates of WIDTH x LENGTH = 2 x 450000 nm2."""
    result = centroid_offset(drawn(grid, tmp_path, ["ABBA"]), CELL)
    assert result.offset_nm == 0.0
    assert result.a == GateCentroid(500.0, 1500.0, 900000.0, 2)
    assert result.b == GateCentroid(500.0, 1500.0, 900000.0, 2)
    assert result.areas_equal


def test_aabb_offset_is_two_pitches(grid, tmp_path):
    """Gates at y = 0, p, 2p, 3p with p = 1000 nm. A at 0 and p: centroid p/2. B at 2p and 3p:
    centroid 2.5p. Same x. Offset 2.5p - 0.5p = 2p = 2000 nm."""
    result = centroid_offset(drawn(grid, tmp_path, ["AABB"]), CELL)
    assert result.offset_nm == pytest.approx(2 * PITCH, abs=1)
    assert (result.a.y_nm, result.b.y_nm) == pytest.approx((0.5 * PITCH, 2.5 * PITCH), abs=1)


@pytest.mark.parametrize("column", ["AABB", "BBAA"])
@pytest.mark.parametrize("nets", [("GA", "GB"), ("GB", "GA")])
def test_aabb_and_bbaa_give_one_offset_in_either_net_order(grid, tmp_path, column, nets):
    """Either order of the column and of the nets: 2p = 2000 nm."""
    result = centroid_offset(drawn(grid, tmp_path, [column]), CELL, *nets)
    assert result.offset_nm == pytest.approx(2 * PITCH, abs=1)


def test_gate_centroid_of_one_net(grid, tmp_path):
    """AABB: A gates at y = 0 and p, centroid (WIDTH / 2, p / 2) = (500, 500) nm, 2 x 450000 nm2."""
    x, y, area, count = gate_centroid(drawn(grid, tmp_path, ["AABB"]), CELL, "GA")
    assert (x, y, area, count) == (500.0, 500.0, 900000.0, 2)


def test_dummies_tied_elsewhere_or_floating_are_not_counted(grid, tmp_path):
    """Gates at y = 0 .. 5p: D (net GD) at 0, A at p and 2p, B at 3p and 4p, a floating gate at 5p.
    A centroid 1.5p, B centroid 3.5p: offset 2p = 2000 nm, 2 gates each.
    Were the dummy at 0 counted with A, A would lie at p and the offset would be 2.5p."""
    result = centroid_offset(drawn(grid, tmp_path, ["DAABB-"]), CELL)
    assert (result.a.count, result.b.count) == (2, 2)
    assert result.offset_nm == pytest.approx(2 * PITCH, abs=1)


def test_unequal_gate_areas_are_reported(grid, tmp_path):
    """ABBA with B gates 500 nm long: still no offset by symmetry, but the areas differ by
    2 x 1000 x (450 - 500) = -100000 nm2 (A less B)."""
    path = drawn(grid, tmp_path, ["ABBA"], lengths={"B": 500})
    result = centroid_offset(path, CELL)
    assert result.offset_nm == pytest.approx(0, abs=1)
    assert not result.areas_equal
    assert result.area_difference_nm2 == -100000.0
    assert "gate areas differ" in summary(result)


# --- two columns --------------------------------------------------------------------------------

def test_ab_ba_has_no_offset(grid, tmp_path):
    """Floorplan, bottom row first: A B / B A. A at (0, 0) and (s, p), B at (s, 0) and (0, p),
    s = COLUMN: both centroids at (s/2, p/2). Offset 0."""
    result = centroid_offset(drawn(grid, tmp_path, floorplan("AB/BA")), CELL)
    assert result.offset_nm == pytest.approx(0, abs=1)
    assert (result.a.count, result.b.count) == (2, 2)


def test_ab_ab_offset_is_the_column_spacing(grid, tmp_path):
    """Floorplan, bottom row first: A B / A B. Column 0 holds both A gates, column 1 both B:
    A centroid (WIDTH / 2, p/2), B centroid (s + WIDTH / 2, p/2). Offset s = COLUMN = 5000 nm."""
    result = centroid_offset(drawn(grid, tmp_path, floorplan("AB/AB")), CELL)
    assert result.offset_nm == pytest.approx(COLUMN, abs=1)


def test_the_cell_is_flattened_and_every_island_of_a_label_counts(grid, tmp_path):
    """One column A B as a child cell with its own labels, placed twice by the top cell: at the
    origin, and mirrored about the x axis at (s, p), where it reads B A. The floorplan is AB/BA:
    offset 0, 2 gates each, although the two columns' Metal3 lines are separate islands."""
    lib, child = pair_cell(grid, ["AB"], name="column", join=False)
    top = lib.new_cell(CELL)
    top.add(gdstk.Reference(child, (0, 0)))
    top.add(gdstk.Reference(child, (COLUMN / 1000, PITCH / 1000), x_reflection=True))
    result = centroid_offset(write(lib, tmp_path), CELL)
    assert result.offset_nm == pytest.approx(0, abs=1)
    assert (result.a.count, result.b.count) == (2, 2)


# --- a check that cannot run --------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(CentroidError, match="absent.gds"):
        centroid_offset(tmp_path / "absent.gds", CELL)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(CentroidError, match="garbled.gds"):
        centroid_offset(path, CELL)


def test_truncated_gds(grid, tmp_path):
    path = drawn(grid, tmp_path, ["ABBA"])
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(CentroidError, match="not a readable GDS file"):
        centroid_offset(path, CELL)


def test_unknown_cell(grid, tmp_path):
    with pytest.raises(CentroidError, match="cell nope is not in .*pair.gds"):
        centroid_offset(drawn(grid, tmp_path, ["ABBA"]), "nope")


def test_unlabelled_net(grid, tmp_path):
    with pytest.raises(CentroidError, match="no label GZ"):
        centroid_offset(drawn(grid, tmp_path, ["ABBA"]), CELL, "GA", "GZ")


def test_labelled_net_without_gates(grid, tmp_path):
    """A Metal3 line labelled GC that reaches no GatPoly."""
    lib, cell = pair_cell(grid, ["ABBA"])
    x = line_x(0, 5)
    rect(cell, grid, "Metal3", x - 150, 0, x + 150, 2000)
    label(cell, grid, "GC", "Metal3", x, 1000)
    with pytest.raises(CentroidError, match="net GC .* reaches no gate"):
        centroid_offset(write(lib, tmp_path), CELL, "GA", "GC")


def test_label_over_no_metal(grid, tmp_path):
    lib, cell = pair_cell(grid, ["ABBA"])
    label(cell, grid, "GC", "Metal3", -5000, -5000)
    with pytest.raises(CentroidError, match=r"label GC at \(-5000, -5000\) nm lies on no Metal3"):
        centroid_offset(write(lib, tmp_path), CELL, "GA", "GC")


def test_one_net_twice(grid, tmp_path):
    with pytest.raises(CentroidError, match="both GA"):
        centroid_offset(drawn(grid, tmp_path, ["ABBA"]), CELL, "GA", "GA")


def test_shorted_nets(grid, tmp_path):
    """A Metal3 bridge between the GA and GB lines of column 0."""
    lib, cell = pair_cell(grid, ["ABBA"])
    rect(cell, grid, "Metal3", line_x(0, 0), -500, line_x(0, 1), -200)
    with pytest.raises(CentroidError, match="GA and GB .* shorted"):
        centroid_offset(write(lib, tmp_path), CELL)


def test_labels_on_the_pin_purpose_name_nets(grid, tmp_path):
    """AABB with its labels moved from Metal3 text (30/25) to Metal3 pin (30/2): offset 2p = 2000 nm."""
    lib, cell = pair_cell(grid, ["AABB"])
    text = grid.layer("Metal3", "text")
    for old in [lb for lb in cell.labels if (lb.layer, lb.texttype) == text]:
        cell.remove(old)
        label(cell, grid, old.text, "Metal3", round(old.origin[0] * 1000), round(old.origin[1] * 1000), "pin")
    assert centroid_offset(write(lib, tmp_path), CELL).offset_nm == pytest.approx(2 * PITCH, abs=1)


# --- command line -------------------------------------------------------------------------------

def test_cli_prints_one_line(grid, tmp_path, capsys):
    path = drawn(grid, tmp_path, ["ABBA"])
    assert main([str(path), CELL]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out == ("pair: centroid offset of GA and GB gates 0.0 nm (GA 2 gates at (500.0, 1500.0) nm, "
                   "GB 2 gates at (500.0, 1500.0) nm); gate area GA and GB equal, 0.9000 um2 each\n")


def test_cli_missing_file_exits_1_with_one_line(tmp_path):
    missing = tmp_path / "absent.gds"
    run = subprocess.run([sys.executable, "-m", "linret.checks.centroid", str(missing), CELL],
                         capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert run.returncode == 1
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("centroid: error: ") and "absent.gds" in lines[0]
