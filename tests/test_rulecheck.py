"""Own rule check tests."""
import math
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

from linret.checks import rules
from linret.checks.rules import RuleCheckError, check_file

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import rulecheck  # noqa: E402

SCRIPT = Path(rulecheck.__file__)
GRID = 5            # nm, every coordinate lies on it
TIE = 300           # nm, height of a ptap strip
STRIP = 300         # nm, width of an N+ strip


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def draw(grid, path, shapes, cell="top"):
    """A GDS file of one cell; each shape is (layer, purpose, x0, y0, x1, y1) in nm."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for layer, purpose, *box in shapes:
        assert all(v % GRID == 0 for v in box), box
        number, datatype = grid.layer(layer, purpose)
        x0, y0, x1, y1 = (v / 1000 for v in box)
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def ptap(x0, y0, x1, y1):
    return [("Activ", "drawing", x0, y0, x1, y1), ("pSD", "drawing", x0 - 100, y0 - 100, x1 + 100, y1 + 100)]


def nplus(x0, y0, x1, y1):
    return [("Activ", "drawing", x0, y0, x1, y1)]


def figures(grid, tmp_path, shapes, name="case"):
    reports = check_file(draw(grid, tmp_path / f"{name}.gds", shapes))
    assert len(reports) == 1
    return {figure.rule: figure for figure in reports[0].figures}


def lu_b(grid, tmp_path, shapes):
    return figures(grid, tmp_path, shapes)["LU.b"]


def strip_reaching(reach):
    """An N+ strip above a ptap whose far end lies `reach` nm from the tie."""
    return ptap(0, 0, 1000, TIE) + nplus(0, TIE + 500, STRIP, TIE + reach)


# LU.b, the reach of N+ Activ to a tie

@pytest.mark.parametrize("reach, passed", [(19900, True), (20000, True), (20005, False), (20100, False)])
def test_a_strip_passes_up_to_its_far_end_at_the_limit(grid, tmp_path, reach, passed):
    figure = lu_b(grid, tmp_path, strip_reaching(reach))
    print(f"far end {reach} nm: {rules.figure_line(figure)}")
    assert figure.value_nm == pytest.approx(reach, abs=1)
    assert figure.passed is passed
    assert figure.where_nm[1] == pytest.approx(TIE + reach, abs=1)


def test_the_strip_of_the_lu_b_tool_row_fails_at_its_far_end(grid, tmp_path):
    # An N+ strip 41.8 um long whose far end lies 42.0 um from its only ptap
    shapes = ptap(0, 0, 1000, TIE) + nplus(0, TIE + 200, 500, TIE + 42000)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert not figure.passed
    assert figure.value_nm == pytest.approx(42000, abs=1)
    assert figure.where_nm[1] == pytest.approx(TIE + 42000, abs=1)
    assert "FAIL" in rules.figure_line(figure)


def test_a_pmos_only_cell_has_no_n_plus_activ(grid, tmp_path):
    shapes = [("NWell", "drawing", 0, 0, 6000, 4000)]
    shapes += [("Activ", "drawing", 1000, 1000, 3000, 2000), ("pSD", "drawing", 800, 800, 3200, 2200)]
    shapes += [("Activ", "drawing", 4000, 1000, 5000, 3000)]     # the ntap, bare Activ in the NWell
    figure = lu_b(grid, tmp_path, shapes)
    assert figure.passed and figure.note == "no N+ Activ" and figure.value_nm is None
    assert "no N+ Activ" in rules.figure_line(figure)


def test_an_nmos_cell_without_a_tie_fails(grid, tmp_path):
    figure = lu_b(grid, tmp_path, nplus(0, 0, 1000, 2000))
    assert not figure.passed and figure.note == "N+ Activ, no pSD tie"
    assert "FAIL" in rules.figure_line(figure)


def test_bare_activ_is_n_plus_and_nsd_is_not_read(grid, tmp_path):
    bare = lu_b(grid, tmp_path, strip_reaching(8000))
    covered = lu_b(grid, tmp_path, strip_reaching(8000) + [("nSD", "drawing", -200, 600, 600, 8500)])
    assert bare.value_nm == pytest.approx(8000, abs=1) and bare.passed
    assert covered.value_nm == bare.value_nm


def test_activ_under_nsd_block_is_not_n_plus(grid, tmp_path):
    figure = lu_b(grid, tmp_path, strip_reaching(30000) + [("nSD", "block", -200, 600, 600, 30500)])
    assert figure.note == "no N+ Activ" and figure.passed


@pytest.mark.parametrize("left, right", [(12000, 15000), (15000, 12000)])
def test_the_farther_of_two_strips_is_reported_at_its_far_end(grid, tmp_path, left, right):
    shapes = ptap(0, 0, 5000, TIE) + nplus(0, TIE + 500, STRIP, TIE + left)
    shapes += nplus(5000 - STRIP, TIE + 500, 5000, TIE + right)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert figure.value_nm == pytest.approx(max(left, right), abs=1)
    x0 = 0 if left > right else 5000 - STRIP
    assert x0 <= figure.where_nm[0] <= x0 + STRIP
    assert figure.where_nm[1] == pytest.approx(TIE + max(left, right), abs=1)


def test_a_tie_inside_an_nwell_does_not_count(grid, tmp_path):
    near = ptap(0, 30000, 1000, 30000 + TIE) + [("NWell", "drawing", -1000, 29000, 2000, 31500)]
    figure = lu_b(grid, tmp_path, strip_reaching(25000) + near)
    assert not figure.passed and figure.value_nm == pytest.approx(25000, abs=1)
    alone = lu_b(grid, tmp_path, nplus(0, 600, STRIP, 5000) + near)
    assert not alone.passed and alone.note == "N+ Activ, no pSD tie"


def test_a_tie_under_pwell_block_does_not_count(grid, tmp_path):
    near = ptap(0, 30000, 1000, 30000 + TIE) + [("PWell", "block", -1000, 29000, 2000, 31500)]
    figure = lu_b(grid, tmp_path, strip_reaching(25000) + near)
    assert not figure.passed and figure.value_nm == pytest.approx(25000, abs=1)


@pytest.mark.parametrize("dx, dy, passed", [(9000, 12000, True), (14500, 14500, False)])
def test_a_diagonal_reach_is_measured_corner_to_corner(grid, tmp_path, dx, dy, passed):
    # Each axis alone stays under 20 um; the Euclidean reach of the far corner decides
    shapes = ptap(0, 0, TIE, TIE) + nplus(TIE + 1000, TIE + 1000, TIE + dx, TIE + dy)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert figure.value_nm == pytest.approx(math.hypot(dx, dy), abs=1)
    assert figure.where_nm == pytest.approx((TIE + dx, TIE + dy), abs=1)
    assert figure.passed is passed


def test_the_worst_point_midway_between_two_ties_is_found(grid, tmp_path):
    shapes = ptap(0, 0, 1000, TIE) + ptap(0, 30300, 1000, 30300 + TIE) + nplus(0, 600, 1000, 30000)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert figure.value_nm == pytest.approx(15000, abs=1)
    assert figure.upper_nm - figure.value_nm < 1
    assert figure.where_nm[1] == pytest.approx(15300, abs=1)


def test_the_worst_point_inside_a_ring_tie_is_its_middle(grid, tmp_path):
    ring = ptap(0, 0, 6000, TIE) + ptap(0, 9700, 6000, 10000)
    ring += ptap(0, 0, TIE, 10000) + ptap(5700, 0, 6000, 10000)
    figure = lu_b(grid, tmp_path, ring + nplus(1000, 1000, 5000, 9000))
    assert figure.passed and figure.value_nm == pytest.approx(2700, abs=1)
    assert figure.where_nm[0] == pytest.approx(3000, abs=1)


def test_a_reach_just_past_the_limit_between_two_ties_fails(grid, tmp_path):
    # The worst point lies on no corner, 2.5 nm past the limit
    shapes = ptap(0, 0, 1000, TIE) + ptap(0, 40305, 1000, 40305 + TIE) + nplus(0, 600, 1000, 40000)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert not figure.passed and figure.value_nm > 20000
    assert figure.value_nm == pytest.approx(20002.5, abs=1)


def test_an_undecided_figure_fails(grid, tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "NODE_BUDGET", 1)
    shapes = ptap(0, 0, 1000, TIE) + ptap(0, 40305, 1000, 40305 + TIE) + nplus(0, 600, 1000, 40000)
    figure = lu_b(grid, tmp_path, shapes)
    print(rules.figure_line(figure))
    assert not figure.passed and "undecided" in figure.note
    assert figure.value_nm <= 20000 < figure.upper_nm


@pytest.mark.parametrize("rows, columns, span", [(16, 16, False), (32, 32, False), (32, 32, True)])
def test_an_array_of_cells_is_measured_within_a_count_of_pieces(grid, tmp_path, monkeypatch, rows, columns, span):
    # With span, each strip reaches across the midline to the next row's tie, so its worst points lie on no corner
    shapes = []
    for row in range(rows + span):
        for column in range(columns):
            x, y = column * 2100, row * 6300
            shapes += ptap(x + 270, y + 270, x + 1830, y + 570)
            if row == rows:
                continue
            if span:
                shapes += nplus(x + 300, y + 1000, x + 1800, y + 5900)
            else:
                shapes += nplus(x + 710, y + 1050, x + 1710, y + 3930) + nplus(x + 340, y + 4140, x + 640, y + 5720)
    path = draw(grid, tmp_path / "array.gds", shapes)
    # Bound the search by a count of pieces, four times the N+ pieces drawn
    monkeypatch.setattr(rules, "NODE_BUDGET", 4 * rows * columns * (1 if span else 2))
    start = time.perf_counter()
    figure = {f.rule: f for f in check_file(path)[0].figures}["LU.b"]
    seconds = time.perf_counter() - start
    ties = (rows + span) * columns
    print(f"{rows} x {columns} cells, {ties} ties: {rules.figure_line(figure)} in {seconds:.2f} s")
    expected = 3000 if span else 5720 - 570
    assert figure.passed and figure.value_nm == pytest.approx(expected, abs=1)
    assert figure.upper_nm - figure.value_nm < rules.TOLERANCE_NM


# Space beside a wide line

# rule: (metal, space, width, run) in nm
WIDE = {
    "M1.e": ("Metal1", 220, 300, 1000),
    "M1.f": ("Metal1", 600, 10000, 10000),
    "M2.e": ("Metal2", 240, 390, 1000),
    "M2.f": ("Metal2", 600, 10000, 10000),
    "M5.e": ("Metal5", 240, 390, 1000),
    "TM2.bR": ("TopMetal2", 5000, 5000, 50000),
}


def beside(metal, space, width, run, neighbour=200):
    """A line `width` wide and a narrow neighbour `space` above it over a parallel run `run`."""
    length = run + 4000
    return [(metal, "drawing", 0, 0, length, width),
            (metal, "drawing", 2000, width + space, 2000 + run, width + space + neighbour)]


@pytest.mark.parametrize("rule", sorted(WIDE))
@pytest.mark.parametrize("change, passed, note", [
    ("space at the limit", True, ""),
    ("space 5 nm under", False, ""),
    ("width at the limit", True, "no wide line"),
    ("width 5 nm over", False, ""),
    ("run at the limit", True, "nothing within"),
    ("run 5 nm over", False, ""),
])
def test_each_wide_rule_just_inside_and_just_past(grid, tmp_path, rule, change, passed, note):
    metal, space, width, run = WIDE[rule]
    s, w, r = space - 5, width + 5, run + 5
    if change == "space at the limit":
        s = space
    elif change == "width at the limit":
        w = width
    elif change == "run at the limit":
        r = run
    figure = figures(grid, tmp_path, beside(metal, s, w, r))[rule]
    print(f"{rule} {change}: {rules.figure_line(figure)}")
    assert figure.passed is passed
    assert figure.note.startswith(note)
    if not note:
        assert figure.value_nm == s and figure.where_nm[1] == pytest.approx(w + s / 2, abs=1)


def test_the_strap_fails_m2f_while_m2e_passes(grid, tmp_path):
    # A 12 um strap with a line 0.5 um away over 15 um, and a 0.5 um line 0.3 um from another over 2 um
    shapes = [("Metal2", "drawing", 0, 0, 15000, 12000), ("Metal2", "drawing", 0, 12500, 15000, 12800),
              ("Metal2", "drawing", 20000, 0, 22000, 500), ("Metal2", "drawing", 20000, 800, 22000, 1000)]
    found = figures(grid, tmp_path, shapes)
    for rule in ("M2.e", "M2.f"):
        print(rules.figure_line(found[rule]))
    assert found["M2.f"].value_nm == 500 and not found["M2.f"].passed
    assert found["M2.e"].value_nm == 300 and found["M2.e"].passed


@pytest.mark.parametrize("below, above", [(230, 260), (260, 230)])
def test_the_least_of_two_spaces_is_reported(grid, tmp_path, below, above):
    shapes = [("Metal1", "drawing", 0, 0, 5000, 500),
              ("Metal1", "drawing", 1000, -below - 200, 4000, -below),
              ("Metal1", "drawing", 1000, 500 + above, 4000, 500 + above + 200)]
    figure = figures(grid, tmp_path, shapes)["M1.e"]
    assert figure.value_nm == 230 and figure.passed
    y = -below / 2 if below < above else 500 + above / 2
    assert figure.where_nm[1] == pytest.approx(y, abs=1)


@pytest.mark.parametrize("narrow, wide", [(230, 260), (260, 230)])
def test_the_least_of_a_space_to_a_narrow_line_and_one_to_a_wide_line_is_reported(grid, tmp_path, narrow, wide):
    shapes = [("Metal1", "drawing", 0, 0, 5000, 500),
              ("Metal1", "drawing", 1000, -narrow - 200, 4000, -narrow),
              ("Metal1", "drawing", 1000, 500 + wide, 4000, 1000 + wide)]
    figure = figures(grid, tmp_path, shapes)["M1.e"]
    assert figure.value_nm == 230
    y = -narrow / 2 if narrow < wide else 500 + wide / 2
    assert figure.where_nm[1] == pytest.approx(y, abs=1)


@pytest.mark.parametrize("space, passed", [(220, True), (215, False)])
def test_two_wide_lines_face_each_other(grid, tmp_path, space, passed):
    shapes = [("Metal1", "drawing", 0, 0, 3000, 500), ("Metal1", "drawing", 0, 500 + space, 3000, 1000 + space)]
    figure = figures(grid, tmp_path, shapes)["M1.e"]
    assert figure.value_nm == space and figure.passed is passed


def test_a_notch_of_one_polygon_counts_as_other_metal(grid, tmp_path):
    # A wide arm and a narrow arm of one U-shaped polygon, 0.2 um apart
    shapes = [("Metal1", "drawing", 0, 0, 500, 3000), ("Metal1", "drawing", 0, 0, 1000, 500),
              ("Metal1", "drawing", 700, 0, 900, 3000)]
    figure = figures(grid, tmp_path, shapes)["M1.e"]
    assert figure.value_nm == 200 and not figure.passed


def test_every_rule_prints_one_line_and_a_clean_cell_passes(grid, tmp_path):
    reports = check_file(draw(grid, tmp_path / "clean.gds", strip_reaching(5000)))
    lines = rules.report_lines(reports[0], 0.25)
    print("\n".join(lines))
    assert lines[0] == f"{tmp_path / 'clean.gds'}  top  0.250 s"
    assert [line.split()[0] for line in lines[1:]] == ["LU.b"] + [name for name, _, _ in rules.WIDE_RULES]
    assert all(line.split()[-1] == "pass" or "pass  worst point" in line for line in lines[1:])
    assert not reports[0].failed


def test_every_top_cell_is_checked(grid, tmp_path):
    path = tmp_path / "two.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, reach in (("near", 5000), ("far", 25000)):
        cell = library.new_cell(name)
        for layer, purpose, *box in strip_reaching(reach):
            number, datatype = grid.layer(layer, purpose)
            cell.add(gdstk.rectangle(*[(box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000)],
                                     layer=number, datatype=datatype))
    library.write_gds(str(path))
    found = {report.cell: report for report in check_file(path)}
    assert set(found) == {"near", "far"}
    assert not found["near"].failed and [f.rule for f in found["far"].failed] == ["LU.b"]


# Bad input

def test_a_missing_empty_or_garbled_gds_fails_naming_the_file(tmp_path, layout_bytes):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"not a stream at all")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(layout_bytes[:len(layout_bytes) // 2])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(b"PK\x03\x04 a zip file")
    for path, says in ((tmp_path / "missing.gds", "does not exist"), (empty, "is empty"),
                       (garbled, "is not a readable GDS file"), (truncated, "is not a readable GDS file"),
                       (noise, "is not a GDS file")):
        with pytest.raises(RuleCheckError, match=says) as caught:
            check_file(path)
        print(caught.value)
        assert str(path) in str(caught.value) and "\n" not in str(caught.value)


def test_a_gds_of_no_cell_fails(tmp_path):
    path = tmp_path / "bare.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(RuleCheckError, match="holds no cell"):
        check_file(path)


@pytest.fixture
def layout_bytes(grid, tmp_path):
    return draw(grid, tmp_path / "source.gds", strip_reaching(5000)).read_bytes()


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled"])
def test_the_command_fails_on_a_bad_gds_in_one_line(grid, tmp_path, kind):
    good = draw(grid, tmp_path / "good.gds", strip_reaching(5000))
    bad = tmp_path / f"{kind}.gds"
    if kind == "empty":
        bad.write_bytes(b"")
    elif kind == "garbled":
        bad.write_bytes(b"\x00\x06\x00\x02\x00\x58garbage")
    result = run(good, bad)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and str(bad) in result.stderr
    assert result.stdout.splitlines()[-1] == "rulecheck: FAIL, 2 files, 1 file unreadable"


# The command

def test_the_command_passes_a_clean_set(grid, tmp_path, capsys):
    paths = [draw(grid, tmp_path / f"clean{i}.gds", strip_reaching(reach)) for i, reach in enumerate((5000, 19900))]
    assert rulecheck.main([str(p) for p in paths]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines()[-1] == "rulecheck: 2 files, 0 past a limit"
    assert out.count(" s\n") == 2


def test_the_command_fails_when_one_file_fails(grid, tmp_path):
    clean = draw(grid, tmp_path / "clean.gds", strip_reaching(5000))
    far = draw(grid, tmp_path / "far.gds", strip_reaching(20100) + beside("Metal2", 235, 395, 1005))
    result = run(clean, far)
    print(result.stdout)
    assert result.returncode == 1 and result.stderr == ""
    assert result.stdout.splitlines()[-1] == "rulecheck: FAIL, 2 files, 2 figures past a limit in 1 file"
    failing = [line.split()[0] for line in result.stdout.splitlines()[:-1] if " FAIL" in line]
    assert failing == ["LU.b", "M2.e"]


def test_the_command_reads_every_built_gds_by_default(grid, tmp_path, monkeypatch, capsys):
    built = tmp_path / "build" / "gds"
    built.mkdir(parents=True)
    for name in ("b", "a"):
        draw(grid, built / f"{name}.gds", strip_reaching(5000), cell=name)
    (built / "a.manifest.json").write_text("{}")
    monkeypatch.setattr(rulecheck, "BUILT", built)
    monkeypatch.chdir(tmp_path)
    assert rulecheck.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    heads = [line for line in out if not line.startswith(" ")]
    assert [h.split()[:2] for h in heads[:-1]] == [["build/gds/a.gds", "a"], ["build/gds/b.gds", "b"]]


def test_the_command_fails_with_no_gds_to_read(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rulecheck, "BUILT", tmp_path / "build" / "gds")
    monkeypatch.chdir(tmp_path)
    assert rulecheck.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1 and "no GDS file in build/gds" in captured.err
