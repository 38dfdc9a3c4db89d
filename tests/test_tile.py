"""gcram16 tile tests."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from linret import cli, prim
from linret.cells import bit_array, gcram16
from linret.cells.column import pins, strap
from linret.cells.gc3t import FitError
from linret.gds import hierarchy
from linret.prim import PrimError

REPO = Path(__file__).resolve().parent.parent
ARRAY16 = REPO / "tests" / "cases" / "array16.csv"
PITCH = 420


@pytest.fixture(scope="module")
def tile(grid):
    return gcram16.build(grid, str(ARRAY16))


@pytest.fixture(scope="module")
def written(grid, tile, tmp_path_factory):
    out = tmp_path_factory.mktemp("tile")
    tile.write(grid, out)
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "gcram16.gds"))
    return out, layout


def top_labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(((info.layer, info.datatype), shape.text_pos))
    return found


# Ports

def test_ports_in_order(tile):
    wanted = ([f"WWL[{k}]" for k in range(16)] + [f"RWL[{k}]" for k in range(16)] + [f"DIN[{k}]" for k in range(16)]
              + ["WE", "PRE_N"] + [f"DOUT[{k}]" for k in range(16)] + ["VDD", "VSS"])
    assert tile.ports == wanted
    assert tile.schematic.splitlines()[-1] == ".ends gcram16"
    assert f".subckt gcram16 {' '.join(wanted)}" in tile.schematic


@pytest.mark.parametrize("net, side, metal", [
    ("WWL[0]", "right", "Metal3"), ("RWL[15]", "right", "Metal3"), ("DIN[3]", "bottom", "Metal2"),
    ("DOUT[15]", "top", "Metal2"), ("WE", "left", "Metal3"), ("PRE_N", "left", "Metal3"),
    ("VDD", "left", "Metal5"), ("VSS", "right", "Metal5"),
])
def test_every_port_reaches_its_edge_on_a_track(tile, net, side, metal):
    found = pins(tile)[net]
    edge = {"left": lambda b: b[0] == 0, "right": lambda b: b[2] == tile.width,
            "bottom": lambda b: b[1] == 0, "top": lambda b: b[3] == tile.height}[side]
    assert any(layer == metal and edge(box) for layer, box in found)
    for layer, (x0, y0, x1, y1) in found:
        centre = (x0 + x1) // 2 if x1 - x0 < y1 - y0 else (y0 + y1) // 2
        assert centre % PITCH == 0


def test_every_port_has_a_pin_label_in_the_top_cell(tile, written):
    _, layout = written
    labels = top_labels(layout)
    for port in tile.ports:
        assert any(datatype == 25 for (_, datatype), _ in labels[port]), port


def test_the_tile_is_whole_pitches(tile):
    assert tile.width % PITCH == 0 and tile.height % PITCH == 0


# Hierarchy

def test_cells_are_placed_by_reference(tile, written):
    _, layout = written
    cells = [cell.name for cell in hierarchy(tile)]
    assert cells.count("gc3t") == 1
    top = layout.top_cell()
    activ = layout.layer(1, 0)
    assert top.shapes(activ).is_empty()
    placed = {layout.cell(inst.cell_index).name for inst in top.each_inst()}
    assert placed - {"via_Via1", "via_Via2", "via_Via3", "via_Via4"} == {
        "gcram16_wdrv_ptapring_ntapring", "gcram16_core_ptapring", "gcram16_sense_ptapring_ntapring"}


def test_each_block_sits_in_its_rings(tile):
    blocks = tile.layout_info["blocks"]
    assert blocks["XA"][1] == "gcram16_core_ptapring"
    assert blocks["XD"][1] == "gcram16_wdrv_ptapring_ntapring"
    assert blocks["XS"][1] == "gcram16_sense_ptapring_ntapring"


def test_schematic_holds_256_cells_and_48_periphery_cells(tile):
    lines = tile.schematic.splitlines()
    cells = [line for line in lines if re.match(r"XR\d+C\d+ ", line)]
    assert len(cells) == 256
    assert "XR3C5 WBL[5] WWL[3] RBL[5] RWL[3] VSS gc3t" in lines
    for prefix, cell in (("XW", "wdrv"), ("XP", "rbl_pre"), ("XS", "sense_inv")):
        assert sum(line.startswith(prefix) and line.endswith(cell) for line in lines) == 16
    assert "XP7 PRE_N RBL[7] VDD VSS rbl_pre" in lines


# Probe labels

def test_bit_lines_and_corner_storage_nodes_are_labelled(tile, written):
    _, layout = written
    labels = top_labels(layout)
    for k in range(16):
        assert [pair for pair, _ in labels[f"RBL[{k}]"]] == [(10, 25)]
        assert [pair for pair, _ in labels[f"WBL[{k}]"]] == [(10, 25)]
    x0, y0 = tile.layout_info["array_origin"]
    for row, col in gcram16.PROBED:
        (pair, at), = labels[f"XR{row}C{col}_SN"]
        assert pair == (8, 25)
        assert x0 + col * 2100 < at.x < x0 + (col + 1) * 2100
        assert y0 + row * 6300 < at.y < y0 + (row + 1) * 6300


def test_labels_are_not_ports(tile):
    assert not any(port.endswith("_SN") or port.startswith("RBL") for port in tile.ports)


# Supply grid

def test_metal5_straps_carry_both_supplies(tile):
    nets = [net for net, _ in tile.layout_info["straps"]]
    assert nets.count("VDD") >= 2 and nets.count("VSS") >= 4


def test_a_metal5_vss_strap_crosses_the_middle_of_every_array_piece(tile):
    n_array = tile.layout_info["array_origin"][1] // PITCH
    vss = {n for net, n in tile.layout_info["straps"] if net == "VSS"}
    for first, last in bit_array.segments(16, 15):
        assert n_array + (first + last) // 2 in vss


def test_only_the_side_bars_and_the_spine_run_the_tiles_height_on_metal4(written, tile):
    _, layout = written
    top = layout.top_cell()
    tall = sorted(box.left for box in (shape.bbox() for shape in top.shapes(layout.layer(50, 0)).each())
                  if box.height() > 1000)
    assert len(tall) == 3, "two VDD side bars and the VSS spine, and no Metal4 across the gaps between blocks"
    first, last = tile.layout_info["spine"]
    assert first * PITCH - PITCH // 2 + 100 in tall
    assert all(box == tile.height for box in (shape.bbox().height() for shape in top.shapes(layout.layer(50, 0)).each()
                                              if shape.bbox().height() > 1000))


def test_topmetal1_straps_join_the_two_vdd_metal5_straps_beside_the_array(written, tile, grid):
    _, layout = written
    top = layout.top_cell()
    vdd = [n * PITCH for net, n in tile.layout_info["straps"] if net == "VDD"]
    straps = sorted((shape.bbox() for shape in top.shapes(layout.layer(126, 0)).each()), key=lambda box: box.left)
    cuts = [shape.bbox() for shape in top.shapes(layout.layer(125, 0)).each()]
    assert [(box.left, box.right) for box in straps] == tile.layout_info["top_straps"]
    assert len(straps) == 2
    side, inside = grid.rule("TV1.a"), grid.rule("TV1.d")
    for box in straps:
        assert box.bottom <= min(vdd) - side // 2 - inside and box.top >= max(vdd) + side // 2 + inside
        assert box.width() >= grid.rule("TM1.a")
        on = [cut for cut in cuts if box.contains(cut.p1) and box.contains(cut.p2)]
        assert sorted({cut.center().y for cut in on}) == sorted(vdd) and len(on) % len(vdd) == 0
        assert all(cut.left - box.left >= inside and box.right - cut.right >= inside for cut in on)
    # No bit line under TopMetal1, and half TM1.b to each edge for a tile beside it
    x_array = tile.layout_info["array_origin"][0]
    assert straps[0].right < x_array and straps[1].left > x_array + 16 * 2100
    assert straps[0].left >= grid.rule("TM1.b") // 2 and tile.width - straps[1].right >= grid.rule("TM1.b") // 2


@pytest.mark.parametrize("name, value, fits", [("TOP_EDGE", 1, False), ("TOP_EDGE", 2, True),
                                               ("TOP_CLEAR", (13, 2), True), ("TOP_CLEAR", (14, 2), False),
                                               ("TOP_CLEAR", (8, 9), True), ("TOP_CLEAR", (8, 10), False)])
def test_topmetal1_straps_too_close_to_the_edge_or_too_narrow_stop_the_tile(grid, monkeypatch, name, value, fits):
    # 1 pitch leaves 0.84 um to the next tile's strap, under TM1.b's 1.64; a clearance of 14 pitches
    # on the left or 10 on the right leaves that strap 1.26 um wide, under TM1.a's 1.64
    monkeypatch.setattr(gcram16, name, value)
    if fits:
        assert len(gcram16.build(grid, str(ARRAY16)).layout_info["top_straps"]) == 2
    else:
        with pytest.raises(FitError, match="gcram16: .*TopMetal1 .* breaks TM1"):
            gcram16.build(grid, str(ARRAY16))


def cut_centres(layout, cell, layer):
    return {(box.center().x, box.center().y) for box in
            (it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(layout.layer(layer, 0)).each())}


@pytest.mark.parametrize("label, cuts", [("XD", 3), ("XS", 1)])
def test_write_driver_rail_stacks_have_three_via2_and_three_via3_cuts(written, tile, label, cuts):
    # XS keeps one: its extra cuts beside RBL added 0.18 fF to every column
    _, layout = written
    block = layout.cell(layout.cell_by_name(tile.layout_info["blocks"][label][1]))
    via1, via2, via3 = (cut_centres(layout, block, layer) for layer in (19, 29, 49))
    stacks = [(x, y) for x, y in via1 if (x, y) in via3]
    # Leave out the stacks onto the two rings below and the two above the cells
    rails = sorted({y for _, y in stacks})[2:-2]
    assert len(rails) >= 2, f"{label}: a VSS and a VDD rail"
    for x, y in stacks:
        if y in rails:
            found = [dy for dy in (-PITCH, 0, PITCH) if (x, y + dy) in via2 and (x, y + dy) in via3]
            assert len(found) == cuts, f"{label}: stack at {x}, {y}"
    assert sum(y in rails for _, y in stacks) == 16 * len(rails)


def test_a_via2_row_off_the_stubs_stops_the_strap():
    with pytest.raises(ValueError, match=r"strap VSS: Via2 rows \(0, 2\) leave the stubs"):
        strap(None, None, "VSS", 4, [10], 20, rows=(0, 2))


# Command line

def test_tile_command_writes_the_tile(tmp_path, capsys):
    code = cli.main(["tile", "--placement", str(ARRAY16), "--out", str(tmp_path)])
    said = capsys.readouterr()
    assert code == 0, said.err
    assert said.out.startswith("gcram16: 47.880 x 142.380 um")
    assert (tmp_path / "gds" / "gcram16.gds").is_file()
    assert (tmp_path / "spice" / "gcram16.spice").is_file()


def test_tile_with_a_missing_placement_file_fails_in_one_line(tmp_path, capsys):
    code = cli.main(["tile", "--placement", str(tmp_path / "none.csv"), "--out", str(tmp_path)])
    said = capsys.readouterr()
    assert code == 1
    assert said.err.strip().splitlines() == [f"linret: error: {tmp_path / 'none.csv'}: no such placement file"]
    assert not (tmp_path / "gds").exists()


def test_tile_with_a_placement_of_another_size_fails(tmp_path, capsys):
    path = tmp_path / "small.csv"
    path.write_text((REPO / "tests" / "cases" / "array4_mirror.csv").read_text())
    code = cli.main(["tile", "--placement", str(path), "--out", str(tmp_path)])
    said = capsys.readouterr()
    assert code == 1
    assert len(said.err.strip().splitlines()) == 1 and str(path) in said.err
    assert not (tmp_path / "gds").exists()


# Guard rings that join a port of the cell inside

def test_a_joined_ring_adds_no_port_and_stacks_onto_the_crossing_pin(grid):
    block = gcram16.periphery(grid, "joined_block", [gcram16.rbl_pre.build(grid)], "PRE_N", ("RBL",))
    ring = prim.guard_ring(grid, block, "ptap", net="VSS", join=True)
    assert ring.ports == block.ports
    vias = [inst for inst in ring.design.instances.values() if inst.cellname == "via_Via3"]
    assert len(vias) == 2 * 16          # one stack on each VSS strap, at the bottom and top sides


def test_joining_a_net_that_is_not_a_port_fails(grid):
    block = gcram16.periphery(grid, "joined_block2", [gcram16.rbl_pre.build(grid)], "PRE_N", ("RBL",))
    with pytest.raises(PrimError, match="not a port of joined_block2"):
        prim.guard_ring(grid, block, "ptap", net="GND", join=True)


def test_a_pin_that_reaches_one_edge_leaves_the_ring_on_that_side_only(grid):
    block = gcram16.periphery(grid, "one_edge_block", [gcram16.wdrv.build(grid)], "WE", ("DIN", "WBL"))
    ring = prim.guard_ring(grid, block, "ptap", net="VSS", join=True)
    (metal, (x0, y0, x1, y1)), = pins(ring)["DIN[0]"]
    assert metal == "Metal2" and y0 == 0 and y1 < ring.height
    (metal, (x0, y0, x1, y1)), = pins(ring)["WBL[0]"]
    assert y0 > 0 and y1 == ring.height
    (metal, (x0, y0, x1, y1)), = pins(ring)["WE"]
    assert metal == "Metal3" and x0 == 0 and x1 < ring.width


def test_joining_a_ring_to_a_body_it_already_ties_fails(grid):
    pmos = prim.array(grid, 'sg13_hv_pmos', 1.0, 0.5, rows=1, cols=1, dummies=False)
    with pytest.raises(PrimError, match="already ties"):
        prim.guard_ring(grid, pmos, "ntap", net="B", join=True)
