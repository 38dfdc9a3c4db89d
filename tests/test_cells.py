"""gc3t and pin_probe tests."""
import gdstk
import pytest

from linret import gds
from linret.cells import gc3t, pin_probe
from linret.units import nm

GRID_UM = 0.005
PITCH = 420          # nm, every metal's track pitch in the tech file
METAL1_PIN, METAL2_PIN = (8, 2), (10, 2)
TEXT = {METAL1_PIN: (8, 25), METAL2_PIN: (10, 25)}


def test_gc3t_default_boundary_area_and_ports(grid):
    cell = gc3t.build(grid)
    _, manifest = gds.build_library(cell, grid)
    assert manifest["cells"]["gc3t"]["extent_nm"] == [0, 0, cell.width, cell.height]
    assert cell.area_um2 < 15.0           # spec row bitcell_area
    assert cell.ports == ["WBL", "WWL", "RBL", "RWL", "VSS"]


def test_gc3t_default_write_length_is_dr10s(grid):
    # Design review DR10: the signed-off write L is 0.90 um, and the write_l_halved
    # fault's half of it, 0.45 um, must stay on the 5 nm grid.
    l_write = gc3t.Gc3tParams().l_write
    assert l_write == 0.90
    assert nm(l_write) % 10 == 0


@pytest.mark.parametrize("cs, l_cap_nm", [(5.0, 1080), (2.0925, 450), (10, 2155)])
def test_gc3t_storage_capacitor_length_is_set_by_the_oxide_capacitance(grid, cs, l_cap_nm):
    # Cox = 3.9 eps0 / 7.4256 nm = 4.650 fF/um2; at W = 1.0 um, 5 fF needs 1.0753 um, up to 1.080 on the grid.
    assert gc3t.storage_cap_length(grid, gc3t.Gc3tParams(cs_extra=cs)) == l_cap_nm


@pytest.mark.parametrize("cs, l_cap_nm", [(2.0925, 450), (3.0, 650), (3.72, 800)])
def test_gc3t_storage_capacitor_fits_the_cell(grid, cs, l_cap_nm):
    params = gc3t.Gc3tParams(cs_extra=cs)
    assert gc3t.storage_cap_length(grid, params) == l_cap_nm
    cell = gc3t.build(grid, params)
    assert cell.area_um2 <= gc3t.AREA_MAX_UM2
    assert f"XMC VSS SN VSS VSS sg13_hv_nmos w=1u l={l_cap_nm / 1000:g}u" in cell.schematic


def test_gc3t_without_storage_capacitor_has_no_mc(grid):
    assert "XMC" not in gc3t.build(grid).schematic


@pytest.mark.parametrize("cs, says", [
    (2.09, "the least is 2.0925 fF"),        # just under the shortest legal gate (0.45 um)
    (3.73, "over the 15.0 um2"),             # one pitch more than the 3.72 fF cell: 15.876 um2
    (-0.5, "0 or more"),
])
def test_gc3t_storage_capacitor_that_does_not_fit_fails(grid, cs, says):
    with pytest.raises(ValueError, match=says):
        gc3t.build(grid, gc3t.Gc3tParams(cs_extra=cs))


def test_gc3t_name_says_changed_parameters():
    assert gc3t.Gc3tParams().name() == "gc3t"
    assert gc3t.Gc3tParams(l_write=0.9).name() == "gc3t"
    assert gc3t.Gc3tParams(l_write=0.45).name() == "gc3t_wl0p45"


def test_gc3t_one_value_gives_one_name(grid):
    one, one_point_zero = gc3t.Gc3tParams(l_write=1), gc3t.Gc3tParams(l_write=1.0)
    assert one.name() == one_point_zero.name() == gc3t.Gc3tParams(l_write="1.00").name() == "gc3t_wl1"
    assert gc3t.build(grid, one).schematic == gc3t.build(grid, one_point_zero).schematic


def off_grid_points(path):
    """Vertices, reference origins and label origins (um) in a GDS file that lie off the 5 nm grid."""
    off = []
    for cell in gdstk.read_gds(str(path)).cells:
        points = [tuple(p) for poly in cell.polygons for p in poly.points]
        points += [tuple(ref.origin) for ref in cell.references]
        points += [tuple(label.origin) for label in cell.labels]
        off += [(cell.name, p) for p in points
                if any(abs(v - round(v / GRID_UM) * GRID_UM) > 1e-9 for v in p)]
    return off


@pytest.mark.parametrize("module", [gc3t, pin_probe])
def test_written_cells_lie_on_the_5nm_grid(grid, tmp_path, module):
    cell = module.build(grid)
    gds.write_views(cell, grid, tmp_path)
    assert off_grid_points(tmp_path / "gds" / f"{cell.name}.gds") == []


def pins_read_back(path):
    """{net: (x0, y0, x1, y1) nm} of the top cell's pin boxes, each named by the text label inside it."""
    top, = gdstk.read_gds(str(path)).top_level()
    boxes = [(p, tuple(round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])))
             for p in top.polygons if (p.layer, p.datatype) in TEXT]
    pins = {}
    for label in top.labels:
        x, y = (round(v * 1000) for v in label.origin)
        inside = [(p, b) for p, b in boxes if b[0] <= x <= b[2] and b[1] <= y <= b[3]
                  and TEXT[(p.layer, p.datatype)] == (label.layer, label.texttype)]
        if inside:
            (_, box), = inside
            pins[label.text] = box
    return pins


def on_track(low, high, width):
    """A wire from `low` to `high` nm across its track: its centre on a track, its width the track's."""
    return (low + high) % (2 * PITCH) == 0 and high - low == width


@pytest.mark.parametrize("params", [gc3t.Gc3tParams(), gc3t.Gc3tParams(l_write=0.45)], ids=["default", "wl0p45"])
def test_gc3t_bit_lines_rail_and_word_lines_on_tracks(grid, tmp_path, params):
    cell = gc3t.build(grid, params)
    gds.write_views(cell, grid, tmp_path)
    width, height = cell.width, cell.height
    assert width % PITCH == 0 and height % PITCH == 0
    pins = pins_read_back(tmp_path / "gds" / f"{cell.name}.gds")
    assert sorted(pins) == sorted(cell.ports)
    for net in ("WBL", "RBL"):            # Metal2 tracks, bottom edge to top edge
        x0, y0, x1, y1 = pins[net]
        assert on_track(x0, x1, 200) and (y0, y1) == (0, height), net
    x0, y0, x1, y1 = pins["VSS"]          # the Metal1 rail, a track short of each edge
    assert on_track(y0, y1, 220) and (x0, x1) == (PITCH, width - PITCH)
    for net in ("RWL", "WWL"):            # Metal1 track segments from a Metal2 crossing to the right edge
        x0, y0, x1, y1 = pins[net]
        assert on_track(y0, y1, 220) and x0 % PITCH == 0 and x1 == width, net
    assert pins["WBL"][0] < pins["RBL"][0]


def test_pin_probe_ports_on_tracks(grid, tmp_path):
    cell = pin_probe.build(grid)
    gds.write_views(cell, grid, tmp_path)
    pins = pins_read_back(tmp_path / "gds" / "pin_probe.gds")
    assert sorted(pins) == ["G", "S", "VSS"]
    for net, (x0, y0, x1, y1) in pins.items():
        assert on_track(y0, y1, 220) and x0 % PITCH == 0 and x1 % PITCH == 0, net
    assert cell.width % PITCH == 0 and cell.height % PITCH == 0
