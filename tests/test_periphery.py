"""Column periphery and column tests."""
import gdstk
import pytest

from linret import cli, gds
from linret.cells import column, gc3t, rbl_pre, sense_inv, wdrv
from linret.cells.column import pins
from linret.cells.gc3t import FitError
from linret.templates.mos import DeviceError

RISE = 420           # nm, lcm of the Metal1 and Metal3 pitches
PERIPHERY = [wdrv, rbl_pre, sense_inv]


@pytest.fixture(scope="module")
def bit(grid):
    return gc3t.build(grid)


def pin_box(cell, net):
    (metal, box), = pins(cell)[net]
    return metal, box


@pytest.mark.parametrize("module", PERIPHERY, ids=lambda m: m.__name__.rsplit(".", 1)[-1])
def test_periphery_cell_is_one_column_pitch(grid, bit, module):
    cell = module.build(grid)
    print(f"{cell.name}: {cell.width} x {cell.height} nm")
    assert cell.width == bit.width
    assert cell.height % RISE == 0
    _, manifest = gds.build_library(cell, grid)
    assert manifest["cells"][cell.name]["extent_nm"] == [0, 0, cell.width, cell.height]


@pytest.mark.parametrize("module", PERIPHERY, ids=lambda m: m.__name__.rsplit(".", 1)[-1])
def test_periphery_cell_holds_its_own_ptap_and_ntap(grid, module):
    kinds = [child.params["kind"] for child in module.build(grid).children
             if isinstance(child.params, dict) and "kind" in child.params]
    assert sorted(kinds) == ["ntap", "ptap"]


@pytest.mark.parametrize("module", PERIPHERY, ids=lambda m: m.__name__.rsplit(".", 1)[-1])
def test_rails_and_horizontal_inputs_run_edge_to_edge(grid, module):
    cell = module.build(grid)
    horizontal = {"VSS", "VDD", "WE", "PRE_N"} & set(cell.ports)
    for net in horizontal:
        metal, (x0, y0, x1, y1) = pin_box(cell, net)
        assert metal == "Metal1" and (x0, x1) == (0, cell.width), net
        assert (y0 + y1) // 2 % RISE == 0, net


def test_bit_lines_sit_on_the_bitcell_tracks(grid, bit):
    _, wbl = pin_box(bit, "WBL")
    _, rbl = pin_box(bit, "RBL")

    driver = wdrv.build(grid)
    metal, (x0, y0, x1, y1) = pin_box(driver, "WBL")
    assert metal == "Metal2" and (x0, x1) == (wbl[0], wbl[2]) and y1 == driver.height

    precharge = rbl_pre.build(grid)
    metal, box = pin_box(precharge, "RBL")
    assert metal == "Metal2" and box == (rbl[0], 0, rbl[2], precharge.height)

    sense = sense_inv.build(grid)
    metal, (x0, y0, x1, y1) = pin_box(sense, "RBL")
    assert metal == "Metal2" and (x0, y0, x1) == (rbl[0], 0, rbl[2])


def test_data_pins_enter_and_leave_on_metal2_tracks(grid):
    driver, sense = wdrv.build(grid), sense_inv.build(grid)
    metal, (x0, y0, x1, y1) = pin_box(driver, "DIN")
    assert metal == "Metal2" and y0 == 0 and (x0 + x1) // 2 % RISE == 0
    metal, (x0, y0, x1, y1) = pin_box(sense, "DOUT")
    assert metal == "Metal2" and y1 == sense.height and (x0 + x1) // 2 % RISE == 0


@pytest.mark.parametrize("module, field, widest", [
    (rbl_pre, "w_p", 0.86),          # NW.c1 on both sides of the finger in a 2.1 um pitch
    (sense_inv, "w_p", 0.86),
    (wdrv, "w_out_p", 0.86),
    (wdrv, "w_nand_p", 0.86),
    (sense_inv, "w_n", 1.42),        # its ThickGateOx inside the right edge
    (wdrv, "w_nand_n", 1.18),        # its WE gate Gat.b clear of the DIN spine
    (wdrv, "w_out_n", 1.30),         # room for its gate contact
])
def test_finger_at_its_limit_builds_and_just_past_it_fails(grid, module, field, widest):
    record = module.PARAMS
    cell = module.build(grid, record(**{field: widest}))
    assert cell.width == gc3t.build(grid).width
    past = round(widest + 0.005, 3)
    with pytest.raises(FitError) as caught:
        module.build(grid, record(**{field: past}))
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    assert f"{field} = {past:g} um" in message and f"{widest:g} um" in message


@pytest.mark.parametrize("module, field, value, says", [
    (rbl_pre, "l_p", 0.395, "l_p = 0.395 um is outside"),      # just under the PMOS model's 0.40 um
    (sense_inv, "l_n", 0.445, "l_n = 0.445 um is outside"),    # just under the NMOS model's 0.45 um
    (wdrv, "w_nand_n", 0.295, "w_nand_n = 0.295 um is outside"),
    (wdrv, "w_out_p", 0.8023, "w_out_p: length 0.8023 um is not a whole number of nm"),
    (rbl_pre, "nf_p", 0, "nf_p = 0 is not a positive whole number"),
    (wdrv, "nf_out_p", 1.5, "nf_out_p = 1.5 is not a positive whole number"),
])
def test_bad_size_fails_in_one_line_naming_it(grid, module, field, value, says):
    with pytest.raises(DeviceError) as caught:
        module.build(grid, module.PARAMS(**{field: value}))
    assert says in str(caught.value) and "\n" not in str(caught.value)


@pytest.mark.parametrize("module, field, value", [
    (rbl_pre, "l_p", 0.40), (sense_inv, "l_n", 0.45), (wdrv, "w_nand_n", 0.30), (rbl_pre, "nf_p", 1),
])
def test_size_at_the_model_edge_builds(grid, module, field, value):
    assert module.build(grid, module.PARAMS(**{field: value})).height % RISE == 0


@pytest.mark.parametrize("module, changes", [
    (rbl_pre, {"nf_p": 2}), (rbl_pre, {"nf_p": 3}), (sense_inv, {"nf_n": 2, "nf_p": 2}),
    (wdrv, {"nf_out_p": 1}), (wdrv, {"nf_out_p": 3}), (wdrv, {"l_n": 0.9, "l_p": 0.8}),
])
def test_other_finger_counts_and_lengths_keep_the_pitch(grid, bit, module, changes):
    cell = module.build(grid, module.PARAMS(**changes))
    assert cell.width == bit.width and cell.height % RISE == 0
    for name, count in changes.items():
        if name.startswith("nf_"):
            assert f"m={count}" in cell.schematic


def test_records_name_their_default_cells():
    assert wdrv.WdrvParams().name() == "wdrv"
    assert rbl_pre.RblPreParams().name() == "rbl_pre"
    assert sense_inv.SenseInvParams().name() == "sense_inv"
    assert column.ColumnParams().name() == "column"
    assert rbl_pre.RblPreParams(nf_p=2).name() == "rbl_pre_nf_p2"
    assert wdrv.WdrvParams(w_out_p=0.6).name() == "wdrv_w_out_p0p6"
    assert wdrv.WdrvParams(w_out_p=0.8).name() == wdrv.WdrvParams(w_out_p="0.80").name() == "wdrv"
    assert column.ColumnParams(rows=8).name() == "column_rows8"


def test_column_schematic_holds_sixteen_cells_and_its_port_order(grid):
    cell = column.build(grid)
    lines = cell.schematic.splitlines()
    cells = [line for line in lines if line.startswith("XC")]
    assert cells == [f"XC{k} WBL WWL{k} RBL RWL{k} VSS gc3t" for k in range(16)]
    ports = [f"WWL{k}" for k in range(16)] + [f"RWL{k}" for k in range(16)] + ["DIN", "WE", "PRE_N", "DOUT",
                                                                                 "VDD", "VSS"]
    assert cell.ports == ports
    assert ".subckt column " + " ".join(ports) in lines
    for name in ("XW DIN WE WBL VDD VSS wdrv", "XP PRE_N RBL VDD VSS rbl_pre", "XS RBL DOUT VDD VSS sense_inv"):
        assert name in lines
    assert sum(line.startswith(".subckt ") for line in lines) == 5


def test_column_gds_holds_one_gc3t_placed_sixteen_times(grid, tmp_path):
    cell = column.build(grid)
    gds.write_views(cell, grid, tmp_path)
    library = gdstk.read_gds(str(tmp_path / "gds" / "column.gds"))
    names = [c.name for c in library.cells]
    assert names.count("gc3t") == 1
    top, = library.top_level()
    placed = [ref for ref in top.references if ref.cell.name == "gc3t"]
    print(f"column: {len(placed)} gc3t references, {len(names)} cells")
    assert len(placed) == 16
    assert all(ref.rotation == 0 and not ref.x_reflection for ref in top.references)
    ys = sorted(round(ref.origin[1] * 1000) for ref in placed)
    step = gc3t.build(grid).height
    assert [b - a for a, b in zip(ys, ys[1:])] == [step] * 15


def test_column_word_lines_and_supplies_are_ports_in_the_top_cell(grid):
    cell = column.build(grid)
    found = pins(cell)
    assert set(found) == set(cell.ports)
    for net in ("VDD", "VSS"):
        (metal, (x0, y0, x1, y1)), = found[net]
        assert metal == "Metal4" and (y0, y1) == (0, cell.height)
    labels = {item.text for item in cell.design.elements.values() if getattr(item, "text", None)}
    assert {"WBL", "RBL"} <= labels


@pytest.mark.parametrize("rows", [0, -1, 2.5, "16"])
def test_column_refuses_a_bad_row_count(grid, rows):
    with pytest.raises(ValueError, match="rows = "):
        column.build(grid, column.ColumnParams(rows=rows))


def test_column_of_one_row_builds(grid):
    cell = column.build(grid, column.ColumnParams(rows=1))
    assert cell.name == "column_rows1"
    cells = [line for line in cell.schematic.splitlines() if line.startswith("XC")]
    assert cells == ["XC0 WBL WWL0 RBL RWL0 VSS gc3t"]
    assert cell.ports[:2] == ["WWL0", "RWL0"]


def test_a_size_that_does_not_fit_writes_nothing(tmp_path):
    with pytest.raises(FitError):
        cli.make("rbl_pre", {"w_p": 0.9}, tmp_path)
    assert list(tmp_path.iterdir()) == []
