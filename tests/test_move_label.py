"""Label move script tests."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

MOVE = Path(__file__).resolve().parent.parent / "flow" / "move_label.py"


def run(*args):
    return subprocess.run([sys.executable, str(MOVE), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def layout(tmp_path):
    """Two levels: the child holds a G label of its own, the top cell G, D and VSS twice."""
    lib = gdstk.Library("probe", unit=1e-6, precision=1e-9)
    child = lib.new_cell("child")
    child.add(gdstk.rectangle((0, 0), (0.3, 0.3), layer=8, datatype=0),
              gdstk.Label("G", (0.1, 0.1), layer=8, texttype=25))
    top = lib.new_cell("top")
    top.add(gdstk.rectangle((0, 0), (1, 2), layer=8, datatype=0),
            gdstk.rectangle((0.5, 1.5), (1, 1.8), layer=8, datatype=2),
            gdstk.Reference(child, (0.2, 0.4)),
            gdstk.Label("G", (0.75, 1.65), layer=8, texttype=25),
            gdstk.Label("D", (0.25, 0.35), layer=8, texttype=25),
            gdstk.Label("VSS", (0.1, 0.05), layer=8, texttype=25),
            gdstk.Label("VSS", (0.9, 0.05), layer=8, texttype=25))
    path = tmp_path / "probe.gds"
    lib.write_gds(str(path))
    return path


def contents(path):
    """Everything gdstk reads, per cell, in a comparable form."""
    lib = gdstk.read_gds(str(path))
    cells = {}
    for cell in lib.cells:
        cells[cell.name] = {
            "polygons": sorted((p.layer, p.datatype, p.points.round(6).tolist()) for p in cell.polygons),
            "labels": sorted((l.text, l.layer, l.texttype, tuple(l.origin), l.anchor, l.rotation,
                              l.magnification, l.x_reflection) for l in cell.labels),
            "references": [(r.cell.name, tuple(r.origin), r.rotation, r.x_reflection) for r in cell.references],
        }
    return lib.unit, lib.precision, cells


def test_move_changes_only_that_label(layout):
    unit, precision, want = contents(layout)
    want["top"]["labels"] = sorted(("G", 8, 28, *l[3:]) if l[0] == "G" else l for l in want["top"]["labels"])
    result = run(layout, "G", "8/28")
    assert result.returncode == 0, result.stderr
    assert contents(layout) == (unit, precision, want)


def test_remove_removes_only_that_label(layout):
    unit, precision, want = contents(layout)
    want["top"]["labels"] = [l for l in want["top"]["labels"] if l[0] != "D"]
    result = run(layout, "D", "--remove")
    assert result.returncode == 0, result.stderr
    assert contents(layout) == (unit, precision, want)
    assert sorted(p.name for p in layout.parent.iterdir()) == ["probe.gds"]


@pytest.mark.parametrize("case, named", [
    ("missing file", "none.gds: no such file"),
    ("garbled file", "bad.gds: unreadable GDS"),
    ("no such label", "no label S in the top cell top"),
    ("two labels", "2 labels VSS in the top cell top"),
    ("pair 8/x", "8/x: not a LAYER/DATATYPE pair"),
    ("pair 8", "8: not a LAYER/DATATYPE pair"),
])
def test_bad_input_is_one_line_and_leaves_the_file(layout, case, named):
    bad = layout.with_name("bad.gds")
    bad.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream" * 4)
    args = {"missing file": (layout.with_name("none.gds"), "G", "8/28"),
            "garbled file": (bad, "G", "8/28"),
            "no such label": (layout, "S", "8/28"),
            "two labels": (layout, "VSS", "8/28"),
            "pair 8/x": (layout, "G", "8/x"),
            "pair 8": (layout, "G", "8")}[case]
    before = {p.name: p.read_bytes() for p in layout.parent.iterdir()}
    result = run(*args)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and named in result.stderr
    assert {p.name: p.read_bytes() for p in layout.parent.iterdir()} == before
