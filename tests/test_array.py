"""Array and placement file tests."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from linret import cli
from linret.cells import bit_array, gc3t
from linret.checks import rules
from linret.placement import PlacementError, read

REPO = Path(__file__).resolve().parent.parent
ARRAY16 = REPO / "tests" / "cases" / "array16.csv"
MIRRORED = REPO / "tests" / "cases" / "array4_mirror.csv"
WIDTH, HEIGHT = 2100, 6300
HEAD = "cell,row,col,x_um,y_um,orient"


def placement(rows, cols, orient=lambda row, col: "R0", cell="gc3t"):
    lines = [HEAD]
    for row in range(rows):
        for col in range(cols):
            lines.append(f"{cell},{row},{col},{col * 2.1:g},{row * 6.3:g},{orient(row, col)}")
    return lines


def write(tmp_path, lines, name="placement.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, argv):
    try:
        code = cli.main(argv)
    except SystemExit as stop:
        code = stop.code
    return code, capsys.readouterr()


def array_argv(path, rows, cols, out):
    return ["array", "--cell", "gc3t", "--rows", str(rows), "--cols", str(cols), "--placement", str(path),
            "--out", str(out)]


# Placement check: each fault gives one line naming the file and line, and writes nothing

def swap(lines, number, text):
    """The lines with file line `number` (1-based) replaced."""
    lines = list(lines)
    lines[number - 1] = text
    return lines


FAULTS = [
    ("duplicate", lambda l: swap(l, 4, "gc3t,0,0,0,0,R0"), "line 4: row 0, col 0 is placed twice (first on line 2)"),
    ("missing", lambda l: l[:-1], "no line places row 3, col 3 (15 of the 16 cells of 4 x 4)"),
    ("extra row", lambda l: l + ["gc3t,4,0,0,25.2,R0"], "line 18: row 4 is outside the array's rows 0 to 3"),
    ("extra col", lambda l: l + ["gc3t,0,4,8.4,0,R0"], "line 18: col 4 is outside the array's columns 0 to 3"),
    ("negative row", lambda l: swap(l, 2, "gc3t,-1,0,0,0,R0"), "line 2: row -1 is outside"),
    ("unknown orientation", lambda l: swap(l, 3, "gc3t,0,1,2.1,0,R45"), "line 3: unknown orientation 'R45'"),
    ("orientation off the tracks", lambda l: swap(l, 3, "gc3t,0,1,2.1,0,MY"),
     "line 3: orientation MY moves gc3t's bit lines off their tracks; gc3t takes R0 or MX"),
    ("row of two orientations", lambda l: swap(l, 4, "gc3t,0,2,4.2,0,MX"),
     "line 4: row 0 takes MX here and R0 on line 2; gc3t's word lines run edge to edge"),
    ("unknown cell", lambda l: swap(l, 5, "gc3x,0,3,6.3,0,R0"), "line 5: unknown cell 'gc3x'"),
    ("another cell", lambda l: swap(l, 5, "wdrv,0,3,6.3,0,R0"), "line 5: cell wdrv is not the array's cell gc3t"),
    ("five fields", lambda l: swap(l, 6, "gc3t,1,0,0,6.3"), "line 6: 5 fields, not the 6 of"),
    ("row not a number", lambda l: swap(l, 6, "gc3t,one,0,0,6.3,R0"), "line 6: row 'one' is not a whole number"),
    ("row a fraction", lambda l: swap(l, 6, "gc3t,1.0,0,0,6.3,R0"), "line 6: row '1.0' is not a whole number"),
    ("x not a number", lambda l: swap(l, 3, "gc3t,0,1,two,0,R0"), "line 3: x_um 'two'"),
    ("x off the grid", lambda l: swap(l, 3, "gc3t,0,1,2.1001,0,R0"), "line 3: x_um '2.1001'"),
    ("x off its slot", lambda l: swap(l, 3, "gc3t,0,1,2.0,0,R0"), "line 3: x_um 2.0 is not col 1's corner 2.1 um"),
    ("y off its slot", lambda l: swap(l, 6, "gc3t,1,0,0,6.2,R0"), "line 6: y_um 6.2 is not row 1's corner 6.3 um"),
    ("overlapping slot", lambda l: swap(l, 6, "gc3t,1,0,0,3.15,R0"), "line 6: y_um 3.15 is not row 1's corner"),
    ("header", lambda l: swap(l, 1, "cell,row,col,x,y,orient"), "line 1: header 'cell,row,col,x,y,orient' is not"),
    ("no header", lambda l: l[1:], "line 1: header 'gc3t,0,0,0,0,R0' is not"),
    ("header only", lambda l: l[:1], "no line places row 0, col 0 (0 of the 16 cells of 4 x 4)"),
    ("empty", lambda l: [], ": empty: no header line"),
    ("comments only", lambda l: ["# nothing placed", ""], ": empty: no header line"),
]


@pytest.mark.parametrize("lines, says", [(f(placement(4, 4)), says) for _, f, says in FAULTS],
                         ids=[name for name, _, _ in FAULTS])
def test_placement_fault_fails_in_one_line_naming_file_and_line(tmp_path, capsys, lines, says):
    path = write(tmp_path, lines)
    out = tmp_path / "out"
    code, got = run(capsys, array_argv(path, 4, 4, out))
    assert code == 1
    assert got.err.count("\n") == 1 and f"{path}" in got.err and says in got.err, got.err
    assert not out.exists()


def test_text_that_is_not_utf8_names_its_line(tmp_path, capsys):
    path = tmp_path / "binary.csv"
    path.write_bytes(f"{HEAD}\ngc3t,0,0,0,0,R0\n".encode() + b"\xff\xfe\x00\x01\n")
    code, got = run(capsys, array_argv(path, 1, 1, tmp_path / "out"))
    assert code == 1 and f"{path}, line 3: not UTF-8 text (byte 0xff)" in got.err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("make, says", [
    (lambda d: d / "absent.csv", "no such placement file"),
    (lambda d: d, "is a folder, not a placement file"),
    (lambda d: d / "file.csv" / "inside.csv", "cannot read the placement file (Not a directory)"),
], ids=["missing", "folder", "through a file"])
def test_a_file_the_shell_cannot_read_fails_in_one_line(tmp_path, capsys, make, says):
    (tmp_path / "file.csv").write_text(HEAD + "\n")
    path = make(tmp_path)
    code, got = run(capsys, array_argv(path, 1, 1, tmp_path / "out"))
    assert code == 1 and got.err.count("\n") == 1 and f"{path}: {says}" in got.err, got.err
    assert not (tmp_path / "out").exists()


def test_a_file_without_read_permission_fails_in_one_line(tmp_path, capsys, monkeypatch):
    path = write(tmp_path, placement(1, 1))

    # Refuse the read as a file without read permission does; the tests may run as root
    def refuse(self):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(Path, "read_bytes", refuse)
    code, got = run(capsys, array_argv(path, 1, 1, tmp_path / "out"))
    assert code == 1 and f"{path}: cannot read the placement file (Permission denied)" in got.err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("argv, says", [
    (["--cell", "gc3x"], "--cell: unknown cell 'gc3x'"),
    (["--cell", "wdrv"], "--cell: wdrv does not tile an array"),
    (["--rows", "0"], "'0' is not 1 or more"),
    (["--cols", "two"], "'two' is not a whole number"),
])
def test_bad_options_fail_in_one_line(tmp_path, capsys, argv, says):
    base = dict(zip(["--cell", "--rows", "--cols"], ["gc3t", "4", "4"]))
    base.update(dict(zip(argv[::2], argv[1::2])))
    path = write(tmp_path, placement(4, 4))
    flat = [x for kv in base.items() for x in kv]
    code, got = run(capsys, ["array", *flat, "--placement", str(path), "--out", str(tmp_path / "out")])
    assert code != 0 and got.err.count("\n") == 1 and says in got.err, got.err
    assert not (tmp_path / "out").exists()


def test_a_file_of_another_size_is_refused(tmp_path, capsys):
    code, got = run(capsys, array_argv(ARRAY16, 16, 8, tmp_path / "out"))
    assert code == 1 and f"{ARRAY16}, line 11: col 8 is outside the array's columns 0 to 7" in got.err


def test_reader_returns_each_line_with_its_slot(grid):
    lines = read(ARRAY16, "gc3t", 16, 16, (WIDTH, HEIGHT), ("R0", "MX"), {"gc3t"})
    assert len(lines) == 256
    assert (lines[0].row, lines[0].col, lines[0].line) == (0, 0, 3)
    assert (lines[-1].row, lines[-1].col, lines[-1].x, lines[-1].y) == (15, 15, 15 * WIDTH, 15 * HEIGHT)


def test_reader_raises_its_own_error(tmp_path):
    with pytest.raises(PlacementError):
        read(write(tmp_path, []), "gc3t", 1, 1, (WIDTH, HEIGHT), ("R0",), {"gc3t"})


# Blocks of equal cells

def slots(rows, cols, orient):
    return [type("P", (), {"row": r, "col": c, "orient": orient(r, c)}) for r in range(rows) for c in range(cols)]


@pytest.mark.parametrize("orient, blocks", [
    (lambda r, c: "R0", [(0, 3, 0, 2, "R0")]),
    (lambda r, c: "MX", [(0, 3, 0, 2, "MX")]),
    (lambda r, c: "MX" if r % 2 else "R0", [(0, 0, 0, 2, "R0"), (1, 1, 0, 2, "MX"), (2, 2, 0, 2, "R0"),
                                           (3, 3, 0, 2, "MX")]),
    (lambda r, c: "MX" if r >= 2 else "R0", [(0, 1, 0, 2, "R0"), (2, 3, 0, 2, "MX")]),
    (lambda r, c: "MX" if c == 1 else "R0", [(0, 3, 0, 0, "R0"), (0, 3, 1, 1, "MX"), (0, 3, 2, 2, "R0")]),
], ids=["all R0", "all MX", "odd rows MX", "top half MX", "middle column MX"])
def test_runs_join_equal_cells_into_blocks(orient, blocks):
    assert sorted(bit_array.runs(slots(4, 3, orient))) == sorted(blocks)


# The built array against cell-by-cell placement

def flat(path, top):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    cell.flatten(True)
    return layout, cell


def one_by_one_layout(bit_gds, rows, cols, orient):
    """The same array with one reference a cell, placed by klayout from the cell's own GDS."""
    layout = kdb.Layout()
    layout.read(str(bit_gds))
    bit = layout.cell("gc3t")
    top = layout.create_cell("expected")
    for row in range(rows):
        for col in range(cols):
            if orient(row, col) == "MX":
                trans = kdb.Trans(kdb.Trans.M0, col * WIDTH, (row + 1) * HEIGHT)
            else:
                trans = kdb.Trans(col * WIDTH, row * HEIGHT)
            top.insert(kdb.CellInstArray(bit.cell_index(), trans))
    top.flatten(True)
    return layout, top


@pytest.mark.parametrize("orient", [lambda r, c: "R0", lambda r, c: "MX" if r % 2 else "R0",
                                    lambda r, c: "MX" if r in (0, 3) else "R0"],
                         ids=["R0", "odd rows MX", "outer rows MX"])
def test_blocks_place_every_cell_in_its_slot(grid, tmp_path, orient):
    rows, cols = 4, 3
    path = write(tmp_path, placement(rows, cols, orient))
    cell = bit_array.build(grid, "gc3t", rows, cols, path)
    cell.write(grid, tmp_path)
    gc3t.build(grid).write(grid, tmp_path / "bit")
    got_layout, got = flat(tmp_path / "gds" / f"{cell.name}.gds", cell.name)
    want_layout, want = one_by_one_layout(tmp_path / "bit" / "gds" / "gc3t.gds", rows, cols, orient)
    for layer, datatype in ((1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (44, 0)):
        a = kdb.Region(got.begin_shapes_rec(got_layout.layer(layer, datatype)))
        b = kdb.Region(want.begin_shapes_rec(want_layout.layer(layer, datatype)))
        # The array adds its straps on Metal2 and above; below Metal2 it must equal the cells alone
        if layer < 10:
            assert (a ^ b).is_empty(), f"layer {layer}/{datatype} differs from the cells placed one by one"
        else:
            assert (b - a).is_empty(), f"layer {layer}/{datatype} lacks shapes of the cells"


def test_array16_is_one_array_reference_of_gc3t(grid):
    cell = bit_array.build(grid, "gc3t", 16, 16, ARRAY16)
    assert cell.name == "gc3t_array16"
    assert (cell.width, cell.height) == (16 * WIDTH, 16 * HEIGHT)
    assert cell.layout_info["blocks"] == [(0, 15, 0, 15, "R0")]
    refs = [i for i in cell.design.instances.values() if i.cellname == "gc3t"]
    assert len(refs) == 1 and refs[0].shape.tolist() == [16, 16] and refs[0].pitch.tolist() == [WIDTH, HEIGHT]


def test_array16_schematic_holds_256_cells_and_its_ports(grid):
    cell = bit_array.build(grid, "gc3t", 16, 16, ARRAY16)
    lines = cell.schematic.splitlines()
    assert lines[0].startswith("* Generated by linret from linret/schematics/gc3t_array.spice")
    instances = [l for l in lines if l.startswith("XR")]
    assert len(instances) == 256
    assert "XR3C5 WBL5 WWL3 RBL5 RWL3 VSS gc3t" in instances
    assert cell.ports == ([f"WWL{k}" for k in range(16)] + [f"RWL{k}" for k in range(16)]
                          + [f"WBL{k}" for k in range(16)] + [f"RBL{k}" for k in range(16)] + ["VSS"])


def test_every_port_is_a_pin_on_its_track(grid):
    cell = bit_array.build(grid, "gc3t", 4, 4, MIRRORED)
    found = {}
    for pin in cell.design.pins.values():
        found.setdefault(pin.netname, []).append((pin.layer[0], [int(v) for v in pin.xy.flatten()]))
    assert set(found) == set(cell.ports)
    # WBL on track 1 and RBL on track 3 of each column, from the bottom edge up one cell
    assert found["WBL2"] == [("Metal2", [2 * WIDTH + 420 - 100, 0, 2 * WIDTH + 420 + 100, HEIGHT])]
    assert found["RBL2"] == [("Metal2", [2 * WIDTH + 1260 - 100, 0, 2 * WIDTH + 1260 + 100, HEIGHT])]
    # Word lines on the right edge; row 1 is mirrored, so its tracks count down from its top
    bit = {p.netname: [int(v) for v in p.xy.flatten()] for p in gc3t.build(grid).design.pins.values()}
    (_, wwl), = found["WWL1"]
    assert wwl[0::2] == [3 * WIDTH + bit["WWL"][0], 3 * WIDTH + bit["WWL"][2]]
    assert wwl[1::2] == [2 * HEIGHT - bit["WWL"][3], 2 * HEIGHT - bit["WWL"][1]]
    (_, rwl0), = found["RWL0"]
    assert rwl0[1::2] == bit["RWL"][1::2]
    # One VSS strap piece a column on Metal4 track 2, a Metal1 pitch inside the array's edges
    assert sorted(box[0] for _, box in found["VSS"]) == [c * WIDTH + 840 - 100 for c in range(4)]
    assert {(layer, box[1], box[3]) for layer, box in found["VSS"]} == {("Metal4", 420, 4 * HEIGHT - 420)}


def test_strap_pieces_serve_four_rows_each_and_never_touch():
    assert bit_array.GROUP == 4
    assert bit_array.segments(16, 15) == [(1, 59), (61, 119), (121, 179), (181, 239)]
    assert bit_array.segments(6, 15) == [(1, 59), (61, 89)]
    assert bit_array.segments(3, 15) == [(1, 44)]
    pieces = bit_array.segments(16, 15)
    assert all(b[0] - a[1] == 2 for a, b in zip(pieces, pieces[1:]))


def test_every_rail_is_on_exactly_one_piece(grid):
    cell = bit_array.build(grid, "gc3t", 16, 16, ARRAY16)
    pieces = cell.layout_info["segments"]
    for rails in cell.layout_info["rails"]:
        assert sorted(sum(first <= n <= last for first, last in pieces) for n in rails) == [1] * 16


def test_vss_straps_reach_every_rail(grid):
    cell = bit_array.build(grid, "gc3t", 4, 4, MIRRORED)
    # A mirrored row's rail lies one pitch under its top edge, an unmirrored one's one pitch over its bottom
    assert cell.layout_info["rails"] == [[1, 29, 31, 59]] * 4
    assert cell.layout_info["straps"] == [2, 7, 12, 17]



def test_no_metal3_of_the_strap_stacks_crosses_a_bit_line(grid):
    cell = bit_array.build(grid, "gc3t", 4, 4, MIRRORED)
    bars = [rect.xy.flatten().tolist() for rect in cell.design.rects.values() if rect.layer[0] == "Metal3"]
    assert len(bars) == sum(len(rails) for rails in cell.layout_info["rails"])
    # WBL on track 1 and RBL on track 3 of each column; a bar lies along its strap on track 2
    lines = [c * WIDTH + track * 420 for c in range(4) for track in (1, 3)]
    for x0, _, x1, _ in bars:
        assert x1 - x0 == 200 and not any(x0 < x + 100 and x - 100 < x1 for x in lines)

# The client's command, as typed, from a copy of the repository's cases

def test_clients_command_runs_as_typed(tmp_path):
    bin_dir = Path(sys.executable).parent
    assert (bin_dir / "linret").is_file(), f"no linret command beside {sys.executable}: run `make venv`"
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ARRAY16, tmp_path / "tests" / "cases")
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    env.pop("PYTHONPATH", None)
    result = subprocess.run("linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv",
                            shell=True, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("gc3t_array16: 33.600 x 100.800 um = 3386.880 um2")
    for path in ("build/gds/gc3t_array16.gds", "build/gds/gc3t_array16.manifest.json",
                 "build/spice/gc3t_array16.spice"):
        assert (tmp_path / path).is_file(), path


def test_placement_files_are_their_generators_output():
    for path, argv in ((ARRAY16, []), (MIRRORED, ["--rows", "4", "--cols", "4", "--mirror"])):
        result = subprocess.run([sys.executable, str(REPO / "flow" / "placement.py"), *argv],
                                capture_output=True, text=True, check=True)
        assert result.stdout == path.read_text(), f"{path.name} differs from flow/placement.py {' '.join(argv)}"


# LU.b of the array against the hand calculation in docs/array.md

def test_rulecheck_finds_the_hand_calculated_worst_point(grid, tmp_path):
    cell = bit_array.build(grid, "gc3t", 16, 16, ARRAY16)
    cell.write(grid, tmp_path)
    figure = {f.rule: f for f in rules.check_file(tmp_path / "gds" / "gc3t_array16.gds")[0].figures}["LU.b"]
    print(rules.figure_line(figure))
    # Top of MW's Activ in row 15 (5.720 um up the cell) less the top of its own ptap's Activ (0.570 um)
    assert figure.passed and figure.value_nm == pytest.approx(5720 - 570, abs=1)
    assert figure.where_nm[1] == pytest.approx(15 * HEIGHT + 5720, abs=1)
    # Anywhere along that edge: MW's Activ spans 0.340 to 0.640 um of its column
    assert 340 <= figure.where_nm[0] % WIDTH <= 640
