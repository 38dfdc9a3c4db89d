"""Supply IR and electromigration guard."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
from conftest import put_fake_ngspice

from linret.ngspice import BenchError
from linret.post.column import JUNCTION
from linret.cells.bit_array import GROUP
from linret.cells.gcram16 import STRAP_TRACKS
from linret.checks import supply
from linret.checks.supply import Checked, PathRow
from linret.grid import Grid

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TWO = (CASES / "supply_two.spice").read_text()
TILE = CASES / "supply_tile.spice"
LEF = CASES / "supply_tech.lef"
# Echo every figure the deck asks for, at 2 uA
FAKE = "sed -n 's/^echo \"\\(peak_[0-9]*\\) = .*/\\1 = 2e-06 A/p' peak.sp"


def one_line(err):
    text = str(err.value)
    assert text and "\n" not in text
    return text


@pytest.fixture(scope="module")
def grid():
    return Grid.load("sg13g2_hv")


@pytest.fixture(scope="module")
def drawn(grid):
    print("building gcram16 for its spine")
    return supply.drawn_tile(grid)


@pytest.fixture(scope="module")
def dims(grid, drawn):
    return supply.dimensions(grid, drawn)


@pytest.fixture(scope="module")
def limits(dims):
    return supply.current_limits(LEF, dims)


# Network

def test_two_resistors_solve_to_ten_and_thirty_times_the_load():
    network = supply.parse(TWO, "VSS", "two")
    assert network.nodes == ["VSS", "VSS__label1xt0", "VSS__label1xt1"]
    assert [r.name for r in network.resistors] == ["R1", "R2"]
    solution = supply.solve(network, "VSS", {"VSS__label1xt1": 1e-3})
    assert solution.drop("VSS__label1xt0") == pytest.approx(0.010)
    assert solution.drop("VSS__label1xt1") == pytest.approx(0.030)
    assert [amps for _, amps in solution.resistor_currents()] == pytest.approx([-1e-3, -1e-3])
    assert solution.leaving("VSS__label1xt1") == pytest.approx(1e-3)
    assert solution.leaving("VSS") == pytest.approx(-1e-3)


@pytest.mark.parametrize("amps, passes", [(1.0001e-3, False), (0.9999e-3, True)])
def test_a_node_just_past_30_mv_fails_and_one_just_inside_passes(amps, passes):
    solution = supply.solve(supply.parse(TWO, "VSS"), "VSS", {"VSS__label1xt1": amps})
    node, volts = supply.worst(solution, ["VSS__label1xt0", "VSS__label1xt1"])
    print(f"{node}: {volts * 1e3:.4f} mV")
    assert node == "VSS__label1xt1" and supply.ir_pass(volts) is passes


@pytest.mark.parametrize("nodes", [["VSS__label1xt0", "VSS__label1xt1"], ["VSS__label1xt1", "VSS__label1xt0"]])
def test_the_worst_node_is_picked_in_either_order(nodes):
    solution = supply.solve(supply.parse(TWO, "VSS"), "VSS", {"VSS__label1xt1": 1e-3})
    assert supply.worst(solution, nodes) == ("VSS__label1xt1", pytest.approx(0.030))


@pytest.mark.parametrize("nodes", [["a", "b"], ["b", "a"]])
def test_drops_within_the_tie_are_equal_and_the_first_is_picked(nodes):
    drops = {"a": 0.030, "b": 0.030 + supply.TIE_V / 2}
    solution = SimpleNamespace(network=SimpleNamespace(net="VSS"), drop=drops.get)
    assert supply.worst(solution, nodes)[0] == nodes[0]
    drops["b"] = 0.030 + 2 * supply.TIE_V
    assert supply.worst(solution, nodes)[0] == "b"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist") as err:
        supply.read_netlist(tmp_path / "none.spice")
    assert str(tmp_path / "none.spice") in one_line(err)


@pytest.mark.parametrize("line, says", [("R3 VSS__label1xt1", "two line 5: resistor R3 needs two nodes"),
                                        ("R3 VSS VSS__label1xt1 2.x0", "two line 5: resistor value '2.x0'"),
                                        ("R3 VSS VSS__label1xt1 0", "two line 5: resistor R3 of 0 ohms")])
def test_a_garbled_resistor_is_named_by_line(line, says):
    text = TWO.replace("Rlabel0 A A__label2xt0 0.5", line)
    with pytest.raises(BenchError, match=says) as err:
        supply.parse(text, "VSS", "two")
    one_line(err)


def test_a_netlist_without_a_vss_piece_fails():
    with pytest.raises(BenchError, match="two: no piece of net VSS") as err:
        supply.parse(".subckt pair A B\nR1 A B 10\n.ends pair\n", "VSS", "two")
    one_line(err)


def test_an_unreachable_piece_is_named():
    text = TWO.replace("C0 A VSS__label1xt1 1f", "C0 A VSS__label1xt9 1f")
    with pytest.raises(BenchError, match="piece VSS__label1xt9 cannot be reached from VSS") as err:
        supply.solve(supply.parse(text, "VSS"), "VSS", {"VSS__label1xt1": 1e-3})
    one_line(err)


def test_a_load_off_the_net_fails():
    with pytest.raises(BenchError, match="not a piece of the net"):
        supply.solve(supply.parse(TWO, "VSS"), "VSS", {"A": 1e-3})


def test_lower_case_pieces_belong_to_the_net():
    network = supply.parse(TWO.replace("VSS__label1xt1", "vss__label1xt1"), "VSS")
    assert "vss__label1xt1" in network.nodes


# Tile devices

@pytest.fixture(scope="module")
def tile():
    return supply.find_tile(supply.devices(TILE.read_text(), "tile"), "tile")


def test_the_tile_case_has_its_cells_and_column_devices(tile):
    assert (tile.rows, tile.cols) == (2, 2)
    assert tile.cell_vss(1, 0) == "VSS__s10"
    assert [d.name for d in tile.pull_up[1]] == ["Xpa1", "Xpb1"]
    assert [d.name for d in tile.pull_down[0]] == ["Xn0"] and [d.name for d in tile.precharge[0]] == ["Xq0"]
    assert tile.read[0, 1].name == "Xr01"
    assert sorted(d.name for d in tile.periphery)[:3] == ["Xi0", "Xi1", "Xn0"] and len(tile.periphery) == 10


def test_checked_pieces_name_their_devices(tile):
    vss = supply.checked_pieces(tile, "VSS")
    assert vss["VSS__s01"] == "Xs01 (MS of XR0C1)" and vss["VSS__w1"] == "Xn1" and "VSS__b00" not in vss
    assert set(supply.checked_pieces(tile, "VDD")) == {"VDD__w0a", "VDD__w0b", "VDD__p0",
                                                      "VDD__w1a", "VDD__w1b", "VDD__p1"}


def test_a_missing_storage_device_is_named():
    text = "\n".join(line for line in TILE.read_text().splitlines() if not line.startswith("Xs11 "))
    with pytest.raises(BenchError, match="no storage device for XR1C1") as err:
        supply.find_tile(supply.devices(text, "tile"), "tile")
    one_line(err)


def test_a_device_of_another_model_fails():
    with pytest.raises(BenchError, match="line 3: device X9 of model nokit_nmos is not read"):
        supply.devices(".subckt t VSS\n\nX9 a b VSS VSS nokit_nmos w=1u l=1u\n.ends t\n", "t")


def junction_ff(dev, reverse_v):
    """One junction of the tile case (0.1 um2, 1 um of edge) by the kit's bias law."""
    (ca, va, pa), (ce, ve, pe) = JUNCTION[dev]["area"], JUNCTION[dev]["edge"]
    return 0.1 * ca * (1 + reverse_v / va) ** -pa + 1.0 * ce * (1 + reverse_v / ve) ** -pe


def test_the_bit_lines_hold_wiring_gates_and_junctions_at_half_swing(tile, grid):
    cox = supply.cox_of(grid)
    rbl = supply.bit_lines(TILE.read_text(), tile, "RBL", cox, "tile")
    wbl = supply.bit_lines(TILE.read_text(), tile, "WBL", cox, "tile")
    print("RBL", rbl, "WBL", wbl, sep="\n")
    assert len(rbl) == len(wbl) == tile.cols

    # The capacitor between two pieces of rbl[0] does not load it
    assert rbl[0]["wiring_ff"] == pytest.approx(13.0) and wbl[1]["wiring_ff"] == pytest.approx(3.0)

    # Gate of the sense inverter; MR drains and the precharge source at 1.8 V
    assert rbl[0]["gate_ff"] == pytest.approx(cox["sg13_hv_nmos"] * 1.0 * 0.45)
    assert rbl[0]["junction_ff"] == pytest.approx(2 * junction_ff("sg13_hv_nmos", 1.8)
                                                   + junction_ff("sg13_hv_pmos", 1.8))

    # MW drains, the driver's nmos and both pmos fingers
    assert wbl[0]["gate_ff"] == 0.0
    assert wbl[0]["junction_ff"] == pytest.approx(3 * junction_ff("sg13_hv_nmos", 1.8)
                                                  + 2 * junction_ff("sg13_hv_pmos", 1.8))
    assert rbl[1]["total_ff"] == pytest.approx(rbl[1]["wiring_ff"] + rbl[1]["gate_ff"] + rbl[1]["junction_ff"])


def test_the_largest_bit_line_is_the_first_of_equal_totals():
    parts = [{"total_ff": 5.0}, {"total_ff": 7.0}, {"total_ff": 7.0}]
    assert supply.largest(parts) == (1, {"total_ff": 7.0})


def test_a_junction_without_its_area_is_named_with_the_netlist(tile, grid):
    text = TILE.read_text().replace("Xq1 VDD__p1 PRE_N rbl[1] VDD__p1 sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u",
                                    "Xq1 VDD__p1 PRE_N rbl[1] VDD__p1 sg13_hv_pmos ad=0.1p pd=1u")
    with pytest.raises(BenchError, match="^tile: device line without as and ps: 'Xq1 ") as err:
        supply.bit_lines(text, tile, "RBL", supply.cox_of(grid), "tile")
    one_line(err)


def test_the_ir_guard_loads_a_row_and_every_column(tile):
    text = TILE.read_text()
    vss, vdd = supply.parse(text, "VSS"), supply.parse(text, "VDD")
    single = {("sg13_hv_nmos", 1.0, 0.45): 1e-3, ("sg13_hv_pmos", 0.8, 0.4): 2e-3}
    stack = {(tile.read[0, 0].size(), tile.storage[0, 0].size()): 0.5e-3}
    drop = supply.ir_vss(vss, tile, single, stack)
    # One cell's 0.5 mA through 2 and 1 ohm, then both cells' 1 mA through 1 ohm
    assert (drop.volts, drop.node, drop.row) == (pytest.approx(2.5e-3), "VSS__s00", 0)
    assert drop.amps == pytest.approx(3e-3) and drop.device == "Xs00 (MS of XR0C0)"
    high = supply.ir_vdd(vdd, tile, single)
    # Two fingers of 2 mA through 1 ohm, and one through 0.5 ohm more
    assert (high.volts, high.node) == (pytest.approx(5e-3), "VDD__w0b") and high.amps == pytest.approx(12e-3)


# Electromigration

def test_limits_come_from_the_lef_and_the_tech_file(dims, limits):
    assert dims.width == pytest.approx({"Metal1": 0.22, "Metal4": 0.20, "Metal5": 1.04, "TopMetal1": 3.78})
    assert dims.cut["Via1"] == pytest.approx(0.19) and dims.via4_cuts == 2 * STRAP_TRACKS + 1
    assert limits["Via1"] == pytest.approx(14.44e-6) and limits["Metal4"] == pytest.approx(2e-3)
    assert limits["TopVia1"] == pytest.approx(1.4e-3 * 0.42 ** 2) and limits["TopMetal1"] == pytest.approx(15e-3)


def test_the_topmetal1_straps_are_measured_on_the_drawn_tile(dims):
    # The left strap is the narrower: 3.78 um less 0.42 um of TV1.d each side holds four 0.42 um
    # cuts 0.42 um apart
    assert (dims.width["TopMetal1"], dims.top_cuts) == (pytest.approx(3.78), 4)


def topmetal1_tile(spans, cuts):
    rects = {}
    for (x0, _), count in zip(spans, cuts):
        for y in (1000, 9000):
            for k in range(count):
                xc = x0 + 420 + 840 * k
                rects[len(rects)] = SimpleNamespace(layer=("TopVia1", 0), xy=[(xc, y), (xc + 420, y + 420)])
    return SimpleNamespace(name="gcram16", layout_info={"top_straps": spans}, design=SimpleNamespace(rects=rects))


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_topmetal1_strap_is_picked_in_either_order(order):
    spans, cuts = [(0, 6300), (20000, 24620)][::order], [7, 5][::order]
    assert supply.top_straps(topmetal1_tile(spans, cuts)) == (pytest.approx(4.62), 5)


def test_a_tile_without_topvia1_cuts_fails(drawn):
    bare = SimpleNamespace(name="gcram16", layout_info=drawn.layout_info, design=SimpleNamespace(rects={}))
    with pytest.raises(BenchError, match="gcram16: no TopVia1 cut under the TopMetal1 strap") as err:
        supply.top_straps(bare)
    one_line(err)
    with pytest.raises(BenchError, match="gcram16: no TopMetal1 straps"):
        supply.top_straps(SimpleNamespace(name="gcram16", layout_info={}, design=bare.design))


def test_the_spine_is_measured_on_the_drawn_tile(grid, drawn, dims):
    first, last = drawn.layout_info["spine"]
    tracks = last - first + 1
    print(f"spine tracks {first} to {last}: {dims.spine_width:g} um, {dims.spine_cuts} Via4 cuts")
    # The spine stops 100 nm inside the outer half pitches of its end tracks
    assert dims.spine_width == pytest.approx((tracks * grid.tracks["Metal2"].pitch - 200) / 1000)
    assert dims.spine_cuts == tracks * (2 * STRAP_TRACKS + 1)


def test_a_tile_without_a_spine_shape_fails(grid, drawn):
    empty = SimpleNamespace(name="gcram16", layout_info=drawn.layout_info, design=SimpleNamespace(rects={}))
    with pytest.raises(BenchError, match="gcram16: 0 Metal4 shapes over the spine tracks") as err:
        supply.spine(grid, empty)
    one_line(err)


def test_the_mesh_needs_no_spine(grid):
    dims = supply.dimensions(grid)
    assert dims.spine_width is None and dims.spine_cuts is None
    assert not supply.DESIGNS["mesh"].spine and supply.DESIGNS["tree"].rows_per_piece == GROUP


@pytest.mark.parametrize("scale, passes", [(1.0001, False), (0.9999, True)])
def test_a_cut_just_past_its_limit_fails(limits, scale, passes):
    row, = supply.em([PathRow("cell XR0C0 stack", "Via1", 1, 14.44e-6 * scale)], limits)
    print(f"margin {row.margin:.5f}")
    assert row.ok is passes and row.limit == pytest.approx(14.44e-6)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_the_least_margin_is_picked_in_either_order(order):
    rows = [Checked("a", "Metal4", 0.2, 1e-6, 4e-4, 400.0), Checked("b", "Via4", 3, 1e-5, 4.3e-5, 4.3),
            Checked("c", "Metal5", 1.04, 0.0, 2e-3, math.inf)]
    assert supply.least([rows[i] for i in order]).name == "b"


def test_a_missing_lef_fails(tmp_path, dims):
    with pytest.raises(BenchError, match="no technology LEF") as err:
        supply.current_limits(tmp_path / "none.lef", dims)
    one_line(err)


@pytest.mark.parametrize("old, new, says", [
    ("  DCCURRENTDENSITY AVERAGE 0.4 ;\nEND Via4", "END Via4", "no DCCURRENTDENSITY AVERAGE for Via4"),
    ("DCCURRENTDENSITY AVERAGE 2 ; #mA/um", "DCCURRENTDENSITY AVERAGE WIDTH 0.2 2 ;",
     "line 32: .* of Metal4 is not one figure"),
])
def test_a_missing_or_garbled_lef_figure_fails(tmp_path, dims, old, new, says):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF.read_text().replace(old, new))
    with pytest.raises(BenchError, match=says) as err:
        supply.current_limits(lef, dims)
    one_line(err)


def test_a_strap_piece_carries_its_largest_cell_not_their_sum(dims):
    rows = 2 * GROUP
    cells = {(r, c): 1e-6 * (r + 1) for r in range(rows) for c in range(2)}
    drivers, ports = {("VSS", 0): 5e-6}, {"VSS": 70e-6, "VDD": 30e-6}
    tree = supply.path_table(supply.DESIGNS["tree"], dims, cells, drivers, ports)
    assert PathRow(f"strap C1 R{GROUP}-{rows - 1}", "Via4", dims.via4_cuts, pytest.approx(1e-6 * rows)) in tree
    assert PathRow(f"strap C1 R0-{GROUP - 1}", "Via4", dims.via4_cuts, pytest.approx(1e-6 * GROUP)) in tree
    mesh = supply.path_table(supply.DESIGNS["mesh"], dims, cells, drivers, ports)
    assert PathRow(f"strap C0 R0-{rows - 1}", "Metal4", pytest.approx(0.2), pytest.approx(1e-6 * rows)) in mesh
    assert not any(row.name.startswith("strap") and row.layer == "Via4" for row in mesh)
    two = supply.path_table(supply.Design(2, True, True), dims, cells, drivers, ports)
    assert PathRow(f"strap C0 R{rows - 2}-{rows - 1}", "Via4", dims.via4_cuts, pytest.approx(1e-6 * rows)) in two


def test_a_piece_takes_the_larger_cell_in_either_order(dims):
    drivers, ports = {("VSS", 0): 5e-6}, {"VSS": 70e-6, "VDD": 30e-6}
    for first, second in ((3e-6, 7e-6), (7e-6, 3e-6)):
        cells = {(r, 0): 1e-6 for r in range(GROUP)}
        cells[0, 0], cells[GROUP - 1, 0] = first, second
        tree = supply.path_table(supply.DESIGNS["tree"], dims, cells, drivers, ports)
        assert PathRow(f"strap C0 R0-{GROUP - 1}", "Via4", dims.via4_cuts, pytest.approx(7e-6)) in tree
    assert PathRow("tile VSS", "Metal5", pytest.approx(1.04), 70e-6) in tree


def test_the_tree_carries_the_whole_vss_current_on_its_spine(dims):
    cells = {(r, c): 1e-6 for r in range(GROUP) for c in range(2)}
    drivers, ports = {("VSS", 0): 5e-6}, {"VSS": 70e-6, "VDD": 30e-6}
    tree = supply.path_table(supply.DESIGNS["tree"], dims, cells, drivers, ports)
    spine = [row for row in tree if row.name.startswith("spine")]
    print(*spine, sep="\n")
    assert spine == [PathRow("spine VSS", "Metal4", dims.spine_width, 70e-6),
                     PathRow("spine VSS strap", "Via4", dims.spine_cuts, 70e-6)]
    mesh = supply.path_table(supply.DESIGNS["mesh"], dims, cells, drivers, ports)
    assert not any(row.name.startswith("spine") for row in mesh)


def test_the_spine_rows_are_checked_against_their_limits(dims, limits):
    table = [PathRow("spine VSS", "Metal4", dims.spine_width, 1e-3),
             PathRow("spine VSS strap", "Via4", dims.spine_cuts, 1e-3)]
    metal, cuts = supply.em(table, limits)
    assert metal.limit == pytest.approx(limits["Metal4"] * dims.spine_width)
    assert cuts.limit == pytest.approx(limits["Via4"] * dims.spine_cuts)


def test_a_spine_design_without_spine_dimensions_fails(grid):
    cells = {(0, 0): 1e-6}
    with pytest.raises(BenchError, match="no spine dimensions"):
        supply.path_table(supply.DESIGNS["tree"], supply.dimensions(grid), cells, {}, {"VSS": 1e-6})


# Peak currents on a fake ngspice

def fake_kit(tmp_path, monkeypatch, body):
    put_fake_ngspice(tmp_path, monkeypatch, body)
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("set num_threads=1\n")
    lef = root / supply.LEF
    lef.parent.mkdir(parents=True)
    shutil.copy(LEF, lef)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_the_peak_deck_biases_each_size_at_the_corner(tmp_path):
    deck, count = supply.peak_deck(Path("/kit"), [("sg13_hv_nmos", 1.0, 0.45), ("sg13_hv_pmos", 0.8, 0.4)],
                                   [(("sg13_hv_nmos", 1.0, 0.45), ("sg13_hv_nmos", 1.0, 1.5))])
    lines = deck.splitlines()
    assert count == 3 and lines[0] == "Supply guard peak currents"
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff" in lines
    assert ".temp -40" in lines and ".option klu" in lines and "vsup sup 0 3.6" in lines
    assert "XM0 d0 sup 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1" in lines
    assert "XM1 d1 0 sup sup sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1" in lines
    assert "XS2 x2 sup 0 0 sg13_hv_nmos w=1u l=1.5u ng=1 m=1" in lines
    assert 'echo "peak_2 = $&p2 A"' in lines


def test_peaks_are_read_from_the_log(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, FAKE + '\n[ "$PDK" = ihp-sg13g2 ] || exit 3\n[ -f .spiceinit ] || exit 4')
    rundir = tmp_path / "run"
    rundir.mkdir()
    assert supply.run_peaks(rundir, [("sg13_hv_nmos", 1.0, 0.45)], []) == [2e-6]


@pytest.mark.parametrize("body, says", [
    ('echo "Error: unknown model sg13_hv_nmos"\nexit 1', "exited 1: Error: unknown model"),
    ('echo "peak_0 = 2e-06 A"', "figure peak_1 is missing"),
    ('printf "peak_0 = -2e-06 A\\npeak_1 = 1e-06 A\\n"', "peak_0 = -2e-06 A is not a positive current"),
])
def test_a_failed_peak_run_stops_with_one_line_naming_its_log(tmp_path, monkeypatch, body, says):
    fake_kit(tmp_path, monkeypatch, body)
    rundir = tmp_path / "run"
    rundir.mkdir()
    with pytest.raises(BenchError, match=says) as err:
        supply.run_peaks(rundir, [("sg13_hv_nmos", 1.0, 0.45), ("sg13_hv_pmos", 0.8, 0.4)], [])
    assert one_line(err).startswith(str(rundir / "peak.log"))


def test_an_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        supply.run_peaks(tmp_path, [("sg13_hv_nmos", 1.0, 0.45)], [])


# The flow script

def run_script(*args):
    print("supply_guard", *args)
    return subprocess.run([sys.executable, str(REPO / "flow" / "supply_guard.py"), *map(str, args)],
                          cwd=REPO, capture_output=True, text=True, env=os.environ.copy())


def test_the_script_guards_the_tile_case(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, FAKE)
    done = run_script(TILE, "--design", "tree", tmp_path / "guard")
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and done.stderr == ""
    lines = done.stdout.splitlines()
    assert lines[0].startswith("supply_guard: supply_tile.spice: VSS 15 resistors") and "design = tree" in lines
    assert "ir_vss_ma = 0.01 mA" in lines and "ir_vss_mv = 0.01 mV" in lines and "ir_vdd_ma = 0.01 mA" in lines
    assert any(line.startswith("em_margin = ") for line in lines)
    assert any(line.startswith("supply_guard: spine ") for line in lines)
    paths = (tmp_path / "guard" / "em_paths.csv").read_text()
    assert paths.startswith("path,layer,width_um_or_cuts") and "\nspine VSS,Metal4," in paths
    assert "\nspine VSS strap,Via4," in paths


def test_the_script_prints_the_parts_of_the_largest_bit_lines(tmp_path, monkeypatch, grid):
    fake_kit(tmp_path, monkeypatch, FAKE)
    done = run_script(TILE, "--design", "mesh", tmp_path / "guard")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    tile = supply.find_tile(supply.devices(TILE.read_text(), "tile"), "tile")
    column, parts = supply.largest(supply.bit_lines(TILE.read_text(), tile, "RBL", supply.cox_of(grid)))
    assert f"c_rbl_max_column = {column}" in lines and f"c_rbl_max_ff = {parts['total_ff']:.2f} fF" in lines
    for part in ("wiring", "gate", "junction"):
        assert f"c_rbl_{part}_ff = {parts[part + '_ff']:.2f} fF" in lines
    assert any(line.startswith("supply_guard: C_WBL of column ") for line in lines)
    assert not any(line.startswith("supply_guard: spine ") for line in lines)
    assert "spine" not in (tmp_path / "guard" / "em_paths.csv").read_text()


def test_the_script_has_no_rows_per_piece_option(tmp_path):
    done = run_script(TILE, "--design", "tree", "--rows-per-piece", "2", tmp_path / "guard")
    assert done.returncode == 1 and "unrecognized arguments: --rows-per-piece" in done.stderr


def test_the_script_fails_a_guard_after_printing_everything(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, FAKE.replace("2e-06", "0.02"))
    done = run_script(TILE, "--design", "mesh", tmp_path / "guard")
    assert done.returncode == 1 and "em_limit_ua = " in done.stdout
    assert done.stderr.startswith("supply_guard: fails: ir_vss_mv") and done.stderr.count("\n") == 1


def test_the_script_refuses_an_unknown_design_in_one_line(tmp_path):
    done = run_script(TILE, "--design", "grid", tmp_path / "guard")
    assert done.returncode == 1 and done.stderr.startswith("supply_guard: argument --design")
    assert done.stderr.count("\n") == 1


def test_the_script_names_a_missing_netlist(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, FAKE)
    done = run_script(tmp_path / "none.spice", "--design", "tree", tmp_path / "guard")
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"supply_guard: no netlist {tmp_path / 'none.spice'}\n"
