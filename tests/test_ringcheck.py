"""Guard ring check tests."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from linret import prim
from linret.checks import rings
from linret.checks.rings import RingCheckError, check_file

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import ringcheck  # noqa: E402

SCRIPT = Path(ringcheck.__file__)
GRID = 5            # nm, every coordinate lies on it
TAP = 300           # nm, width of a ring's Activ
CONT = 160          # nm, contact size
PITCH = 500         # nm, contact pitch along a side


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def draw(grid, path, shapes, cells=("top",)):
    """A GDS file; each shape is (layer, x0, y0, x1, y1) in nm, drawn into every cell named."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in cells:
        cell = library.new_cell(name)
        for layer, *box in shapes:
            assert all(v % GRID == 0 for v in box), box
            number, datatype = grid.layer(layer)
            x0, y0, x1, y1 = (v / 1000 for v in box)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def frame(layer, x0, y0, x1, y1, width, grow=0):
    """Four boxes of a ring of `width` whose outer edge is (x0, y0, x1, y1), grown by `grow` on both sides."""
    a, b, c, d, w, g = x0, y0, x1, y1, width, grow
    return [(layer, a - g, b - g, c + g, b + w + g), (layer, a - g, d - w - g, c + g, d + g),
            (layer, a - g, b + w - g, a + w + g, d - w + g), (layer, c - w - g, b + w - g, c + g, d - w + g)]


def contacts(x0, y0, x1, y1):
    """Contacts along the four sides of a tap ring, 70 nm in from its Activ edges."""
    inset = (TAP - CONT) // 2
    shapes = []
    for x in range(x0 + TAP + 100, x1 - TAP - CONT - 100, PITCH):
        shapes += [("Cont", x, y0 + inset, x + CONT, y0 + inset + CONT),
                   ("Cont", x, y1 - inset - CONT, x + CONT, y1 - inset)]
    for y in range(y0 + TAP + 100, y1 - TAP - CONT - 100, PITCH):
        shapes += [("Cont", x0 + inset, y, x0 + inset + CONT, y + CONT),
                   ("Cont", x1 - inset - CONT, y, x1 - inset, y + CONT)]
    return shapes


def tap_ring(x0, y0, x1, y1, cut=None, bare=False, metal_gap=False):
    """Activ, Metal1 and contacts of a ring.

    `cut` takes a 400 nm gap out of the left side at that height, `bare` leaves out the contacts and
    `metal_gap` opens the right side's Metal1 between two contacts of a ring 6 um tall.
    """
    shapes = frame("Activ", x0, y0, x1, y1, TAP) + frame("Metal1", x0, y0, x1, y1, TAP)
    if not bare:
        shapes += contacts(x0, y0, x1, y1)
    if cut is not None:
        shapes = split_left(shapes, x0, cut)
    if metal_gap:
        # Open the Metal1 on the right side between two contacts
        gap = y0 + 3130
        shapes = [s for s in shapes if not (s[0] == "Metal1" and s[1] == x1 - TAP)]
        shapes += [("Metal1", x1 - TAP, y0 + TAP, x1, gap), ("Metal1", x1 - TAP, gap + 200, x1, y1 - TAP)]
    return shapes


def split_left(shapes, x0, cut):
    """The shapes with a 400 nm gap cut across the ring's left side."""
    kept = []
    for layer, a, b, c, d in shapes:
        if a <= x0 + TAP and c <= x0 + TAP + 100 and b < cut + 200 and d > cut - 200 and layer != "Cont":
            kept += [(layer, a, b, c, cut - 200), (layer, a, cut + 200, c, d)]
        elif not (layer == "Cont" and a < x0 + TAP and cut - 200 < d and b < cut + 200):
            kept.append((layer, a, b, c, d))
    return kept


def ptap_ring(x0, y0, x1, y1, **options):
    ring = tap_ring(x0, y0, x1, y1, **options)
    psd = [("pSD", a, b, c, d) for _, a, b, c, d in frame("Activ", x0, y0, x1, y1, TAP, grow=30)]
    if options.get("cut") is not None:
        psd = split_left(psd, x0 - 30, options["cut"])
    return ring + psd


def ntap_ring(x0, y0, x1, y1, filled=False, **options):
    """An ntap ring in a well grown 620 nm around its Activ: ring-shaped, or filling the ring."""
    well = [("NWell", x0 - 620, y0 - 620, x1 + 620, y1 + 620)] if filled else \
        [("NWell", a, b, c, d) for _, a, b, c, d in frame("Activ", x0, y0, x1, y1, TAP, grow=620)]
    return tap_ring(x0, y0, x1, y1, **options) + well


def nmos(x0, y0, width=1000, length=500, cap=180):
    """N+ Activ `width` tall, crossed by GatPoly `length` long with its end caps."""
    x = x0 + 500
    return [("Activ", x0, y0, x0 + 2 * 500 + length, y0 + width),
            ("GatPoly", x, y0 - cap, x + length, y0 + width + cap)]


def pmos(x0, y0, well=True):
    """P+ Activ under pSD (180 nm enclosure), in a well 620 nm around the pSD when `well`."""
    shapes = [("Activ", x0, y0, x0 + 1500, y0 + 1000), ("pSD", x0 - 180, y0 - 180, x0 + 1680, y0 + 1180),
              ("GatPoly", x0 + 500, y0 - 180, x0 + 1000, y0 + 1180)]
    if well:
        shapes.append(("NWell", x0 - 800, y0 - 800, x0 + 2300, y0 + 1800))
    return shapes


def report(grid, tmp_path, shapes, name="case"):
    found = check_file(draw(grid, tmp_path / f"{name}.gds", shapes))
    print("\n".join(rings.report_lines(found)))
    return found


def space(ring, name):
    return next(s for s in ring.spaces if s.limit.name == name)


# Passing rings

def test_an_nmos_in_a_ptap_ring_passes(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500))
    assert not found.failed
    [ring] = found.rings
    assert (ring.kind, ring.closed, ring.metal_closed, ring.bare_contacts) == ("ptap", True, True, 0)
    assert ring.contacts == 4 * len(range(400, 5440, PITCH)) == 44
    assert ring.box_nm == (0, 0, 6000, 6000) and dict(ring.holds)["N+ Activ"] == 1
    assert space(ring, "N+ Activ").value_nm == 1700 and space(ring, "GatPoly").value_nm == 2020
    assert space(ring, "N-well").value_nm is None
    [region] = found.regions
    assert region.ring == 1 and region.shapes == 1 and region.box_nm == (2000, 2500, 3500, 3500)
    line = rings.ring_line(ring)
    assert line.startswith("  ring 1  ptap  (0.000, 0.000) to (6.000, 6.000) um  closed  44 contacts  Metal1 closed")
    assert "spaces N+ Activ 1.700 >= 0.210, GatPoly 2.020 >= 0.430, N-well none >= 0.620 um  pass" in line


@pytest.mark.parametrize("dev, kind", [("sg13_hv_nmos", "ptap"), ("sg13_hv_pmos", "ntap")])
def test_a_ring_that_linret_draws_passes(grid, tmp_path, dev, kind):
    inner = prim.array(grid, dev, 1.0, 0.5, rows=1, cols=1, dummies=False)
    cell = prim.guard_ring(grid, around=inner, kind=kind)
    cell.write(grid, tmp_path)
    found = check_file(tmp_path / "gds" / f"{cell.name}.gds")
    print("\n".join(rings.report_lines(found)))
    assert not found.failed and found.cell == cell.name
    [ring] = found.rings
    assert ring.closed and ring.metal_closed and ring.contacts > 0
    assert ring.label == ("ptap" if kind == "ptap" else "ntap filled")
    if kind == "ptap":
        assert [r.ring for r in found.regions] == [1] and not found.wells
    else:
        assert [(w.ring, w.how) for w in found.wells] == [(1, "filled")] and not found.regions


def test_an_n_well_in_a_filled_ring_and_one_in_a_separate_ring_pass(grid, tmp_path):
    filled = ntap_ring(0, 0, 5000, 4000, filled=True) + pmos(1500, 1500, well=False)
    separate = ntap_ring(9000, 0, 19000, 9000) + pmos(13000, 4000)
    found = report(grid, tmp_path, filled + separate)
    assert not found.failed
    by_box = {w.box_nm: w for w in found.wells}
    assert (by_box[(-620, -620, 5620, 4620)].how, by_box[(12200, 3200, 15300, 5800)].how) == ("filled", "inside")
    labels = {r.number: r.label for r in found.rings}
    assert labels[by_box[(-620, -620, 5620, 4620)].ring] == "ntap filled"
    assert labels[by_box[(12200, 3200, 15300, 5800)].ring] == "ntap"
    assert [w.how for w in found.wells].count("well of") == 1


def test_a_ptap_ring_nested_in_an_ntap_ring_around_nmos_and_a_well_passes(grid, tmp_path):
    # ntap ring, 1.5 um to the ptap ring, 1.0 um to the well inside it and the NMOS
    outer = ntap_ring(0, 0, 16000, 12000)
    inner = ptap_ring(1800, 1800, 14200, 10200)
    block = nmos(3100, 4000) + pmos(9000, 4000)
    found = report(grid, tmp_path, outer + inner + block)
    assert not found.failed
    ntap, ptap = found.rings
    assert ntap.label == "ntap" and ptap.label == "ptap"
    assert dict(ntap.holds) == {"N+ Activ": 1, "N-well": 1, "ptap": 1}
    assert space(ntap, "ptap").value_nm == 1500 and space(ntap, "N-well").value_nm == 2900
    assert space(ntap, "N+ Activ").value_nm == 2800 and space(ptap, "N-well").value_nm == 1100
    assert [r.ring for r in found.regions] == [ptap.number]
    assert sorted((w.how, w.ring) for w in found.wells) == [("inside", ntap.number), ("well of", ntap.number)]


# Missing, open and uncontacted rings

def test_a_missing_ring_fails(grid, tmp_path):
    found = report(grid, tmp_path, nmos(2000, 2500))
    assert found.failed and not found.rings and found.loose_shapes == 1
    [line] = rings.report_lines(found)[1:]
    assert line == "  N+ Activ  (2.000, 2.500) to (3.500, 3.500) um  in no closed ptap ring  FAIL"


def test_an_open_ring_fails(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 6000, 6000, cut=3000) + nmos(2000, 2500))
    [ring] = found.rings
    assert not ring.closed and ring.problems == ["open"]
    assert dict(ring.holds) == {"N+ Activ": 1} and found.loose_shapes == 1
    assert "  open  " in rings.ring_line(ring) and "around 1 N+ Activ" in rings.ring_line(ring)


def test_a_ring_without_contacts_fails(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 6000, 6000, bare=True) + nmos(2000, 2500))
    [ring] = found.rings
    assert ring.contacts == 0 and ring.problems == ["no contacts"] and found.failed


def test_metal1_not_closed_over_the_ring_fails(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 6000, 6000, metal_gap=True) + nmos(2000, 2500))
    [ring] = found.rings
    assert ring.problems == ["Metal1 not closed"] and not ring.metal_closed and ring.bare_contacts == 0


def test_a_contact_off_metal1_fails(grid, tmp_path):
    shapes = ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500)
    # Notch the bottom side's Metal1 under its last contact, leaving the loop closed below it
    shapes = [s for s in shapes if not (s[0] == "Metal1" and s[2] == 0)]
    shapes += [("Metal1", 0, 0, 5500, TAP), ("Metal1", 5500, 0, 5700, 60), ("Metal1", 5700, 0, 6000, TAP)]
    found = report(grid, tmp_path, shapes)
    [ring] = found.rings
    assert ring.metal_closed and ring.problems == ["1 of 44 contacts not under Metal1"]


def test_an_n_well_with_no_ntap_ring_fails(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 9000, 6000) + nmos(1500, 2500) + pmos(5500, 2500))
    assert not found.failed_rings and found.loose_wells == 1
    assert rings.report_lines(found)[-1].endswith("in no closed ntap ring  FAIL")


def test_a_pmos_beside_a_filled_ring_in_its_well_fails(grid, tmp_path):
    shapes = ntap_ring(0, 0, 5000, 4000, filled=True) + pmos(1500, 1500, well=False)
    shapes += [("NWell", 5620, -620, 9000, 4620)] + pmos(6500, 1500, well=False)
    found = report(grid, tmp_path, shapes)
    [well] = found.wells
    assert not found.failed_rings and not well.passed and well.note == "P+ Activ outside the hole of ring 1"


def test_more_than_five_loose_shapes_are_counted(grid, tmp_path):
    found = report(grid, tmp_path, [s for x in range(0, 16000, 2000) for s in nmos(x, 0)])
    lines = rings.report_lines(found)
    assert found.loose_shapes == 8 and sum("in no closed ptap ring  FAIL" in line for line in lines) == 5
    assert lines[-1] == "  and 3 more N+ Activ in no closed ptap ring"


# Spaces, just past each limit and just inside it

def ptap_case(name, gap):
    """A ptap ring (0, 0, 12000, 10000) with one shape `gap` nm inside its left side."""
    edge = TAP + gap
    shapes = ptap_ring(0, 0, 12000, 10000) + nmos(7000, 4000)
    if name == "N+ Activ":
        shapes.append(("Activ", edge, 4000, edge + 600, 5000))
    elif name == "GatPoly":
        shapes += [("GatPoly", edge, 4500, edge + 2000, 5000), ("Activ", edge + 1500, 4000, edge + 3000, 6000)]
    else:
        shapes += ntap_ring(edge + 620, 3000, edge + 4620, 7000, filled=True) + pmos(edge + 1700, 4500, well=False)
    return shapes


def ntap_case(name, gap):
    """An ntap ring (0, 0, 16000, 12000) with one shape `gap` nm inside its left side."""
    edge = TAP + gap
    shapes = ntap_ring(0, 0, 16000, 12000)
    if name == "ptap":
        shapes += ptap_ring(edge, 3000, edge + 6000, 9000) + nmos(edge + 2000, 5000)
    elif name == "N-well":
        shapes += pmos(edge + 800, 5000)
    elif name == "P+ Activ":
        # pSD flush with the P+ Activ, so only Act.b is at stake
        shapes = ntap_ring(0, 0, 8000, 8000, filled=True)
        shapes += [("Activ", edge, 3000, edge + 1500, 4000), ("pSD", edge, 3000, edge + 1500, 4000)]
    else:
        shapes = ntap_ring(0, 0, 8000, 8000, filled=True) + pmos(edge + 180, 3000, well=False)
    return shapes


@pytest.mark.parametrize("kind, name, rule", [
    ("ptap", "N+ Activ", "Act.b"), ("ptap", "GatPoly", "pSD.c1 + pSD.j1"), ("ptap", "N-well", "NW.f1"),
    ("ntap", "N-well", "NW.e1 + NW.b1"), ("ntap", "ptap", "NW.e1 + NW.f1"),
    ("ntap filled", "P+ Activ", "Act.b"), ("ntap filled", "pSD", "pSD.d"),
])
@pytest.mark.parametrize("short", [0, 5])
def test_each_space_just_inside_and_just_past_its_limit(grid, tmp_path, kind, name, rule, short):
    limit = sum(grid.rule(part) for part in rule.split(" + "))
    shapes = (ptap_case if kind == "ptap" else ntap_case)(name, limit - short)
    found = report(grid, tmp_path, shapes)
    ring = next(r for r in found.rings if r.box_nm[:2] == (0, 0))
    measured = space(ring, name)
    assert ring.label == kind and measured.limit.rule == rule and measured.limit.limit_nm == limit
    assert measured.value_nm == limit - short
    assert measured.passed is (short == 0) and (ring.problems == []) is (short == 0)
    assert not found.failed if short == 0 else found.failed_rings == [ring]
    if short:
        [problem] = ring.problems
        assert problem.startswith(f"{name} {(limit - short) / 1000:.3f} < {limit / 1000:.3f} um ({rule}) at (")
        assert measured.where_nm[0] == pytest.approx(TAP + (limit - short) / 2, abs=1)


def test_a_shape_on_the_ring_has_no_space(grid, tmp_path):
    found = report(grid, tmp_path, ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500) + [("GatPoly", 100, 2000, 900, 2500)])
    measured = space(found.rings[0], "GatPoly")
    assert measured.value_nm == 0 and not measured.passed and measured.where_nm[0] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("left, right", [(400, 600), (600, 400)])
def test_the_least_of_two_spaces_is_reported(grid, tmp_path, left, right):
    shapes = ptap_ring(0, 0, 8000, 6000)
    shapes += [("Activ", TAP + left, 2000, TAP + left + 1000, 3000),
               ("Activ", 8000 - TAP - right - 1000, 2000, 8000 - TAP - right, 3000)]
    measured = space(report(grid, tmp_path, shapes).rings[0], "N+ Activ")
    assert measured.value_nm == 400
    x = TAP + 200 if left < right else 8000 - TAP - 200
    assert measured.where_nm[0] == pytest.approx(x, abs=1)


# Bad input

@pytest.mark.parametrize("kind, says", [
    ("missing", "does not exist"), ("text", "is not a GDS file"), ("empty", "is empty"),
    ("no cell", "holds no cell"), ("no shapes", "holds no shapes"), ("two tops", r"has 2 top cells \(a, b\)"),
    ("no activ", "holds no Activ 1/0"),
])
def test_a_file_the_check_cannot_use_fails_naming_it(grid, tmp_path, kind, says):
    path = tmp_path / f"{kind.replace(' ', '_')}.gds"
    if kind == "text":
        path.write_text("not a layout\n")
    elif kind == "empty":
        path.write_bytes(b"")
    elif kind == "no cell":
        gdstk.Library().write_gds(str(path))
    elif kind == "no shapes":
        draw(grid, path, [])
    elif kind == "two tops":
        draw(grid, path, nmos(0, 0), cells=("a", "b"))
    elif kind == "no activ":
        draw(grid, path, [("Metal1", 0, 0, 1000, 1000)])
    with pytest.raises(RingCheckError, match=says) as caught:
        check_file(path)
    print(caught.value)
    assert str(path) in str(caught.value) and "\n" not in str(caught.value)


@pytest.mark.parametrize("kind", ["missing", "text", "empty"])
def test_the_command_fails_on_a_bad_file_in_one_line(grid, tmp_path, capsys, kind):
    good = draw(grid, tmp_path / "good.gds", ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500))
    bad = tmp_path / f"{kind}.gds"
    if kind == "text":
        bad.write_text("not a layout\n")
    elif kind == "empty":
        bad.write_bytes(b"")
    code = ringcheck.main([str(good), str(bad)])
    out, err = capsys.readouterr()
    print(out + err)
    assert code == 1 and err.count("\n") == 1 and str(bad) in err and err.startswith("ringcheck: error: ")
    assert out.splitlines()[-1] == "ringcheck: FAIL, 2 files, 1 ring, 1 N+ region, 0 N-wells, 1 file unreadable"


# The command

def test_the_command_passes_a_good_tile_and_prints_each_ring(grid, tmp_path):
    path = draw(grid, tmp_path / "tile.gds",
                ntap_ring(0, 0, 16000, 12000) + ptap_ring(1800, 1800, 14200, 10200) + nmos(3100, 4000)
                + pmos(9000, 4000))
    result = run(path)
    print(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    assert result.returncode == 0 and result.stderr == ""
    assert lines[0] == "ringcheck: 1 file, limits from sg13g2_hv"
    assert lines[1].startswith(f"{path}  top  ") and lines[1].endswith(" s")
    assert [line.split("  ")[1:3] for line in lines[2:4]] == [["ring 1", "ntap"], ["ring 2", "ptap"]]
    assert lines[-1] == "ringcheck: 1 file, 2 rings, 1 N+ region, 2 N-wells, every one held and clear"


def test_the_command_fails_when_a_ring_fails(grid, tmp_path):
    good = draw(grid, tmp_path / "good.gds", ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500))
    close = draw(grid, tmp_path / "close.gds", ptap_case("N+ Activ", 205))
    loose = draw(grid, tmp_path / "loose.gds", nmos(0, 0) + pmos(5000, 0))
    result = run(good, close, loose)
    code, out, err = result.returncode, result.stdout, result.stderr
    print(out)
    assert code == 1 and err == ""
    assert out.splitlines()[-1] == ("ringcheck: FAIL, 3 files, 2 rings, 3 N+ regions, 1 N-well, 1 ring failing, "
                                    "1 N+ Activ in no ptap ring, 1 N-well in no ntap ring")


def test_the_command_reads_the_built_tile_by_default(grid, tmp_path, monkeypatch, capsys):
    tile = tmp_path / "build" / "gds" / "gcram16.gds"
    tile.parent.mkdir(parents=True)
    draw(grid, tile, ptap_ring(0, 0, 6000, 6000) + nmos(2000, 2500), cells=("gcram16",))
    monkeypatch.setattr(ringcheck, "TILE", tile)
    monkeypatch.chdir(tmp_path)
    code = ringcheck.main([])
    out = capsys.readouterr().out
    print(out)
    assert code == 0 and out.splitlines()[1].startswith("build/gds/gcram16.gds  gcram16  ")


def test_the_command_fails_when_the_tile_is_not_built(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ringcheck, "TILE", tmp_path / "build" / "gds" / "gcram16.gds")
    monkeypatch.chdir(tmp_path)
    code = ringcheck.main([])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and err.count("\n") == 1 and "gcram16.gds does not exist" in err
