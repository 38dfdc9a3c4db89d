"""gc3t and pin_probe: boundary, area, ports, options not built yet, names, the 5 nm grid."""
import gdstk
import pytest

from linret import gds
from linret.cells import gc3t, pin_probe

GRID_UM = 0.005


def test_gc3t_default_boundary_area_and_ports(grid):
    cell = gc3t.build(grid)
    _, manifest = gds.build_library(cell, grid)
    assert manifest["cells"]["gc3t"]["extent_nm"] == [0, 0, cell.width, cell.height]
    assert cell.area_um2 < 15.0           # spec row bitcell_area
    assert cell.ports == ["WBL", "WWL", "RBL", "RWL", "VSS"]


def test_gc3t_extra_storage_capacitance_is_not_built_yet(grid):
    with pytest.raises(ValueError, match="not built yet"):
        gc3t.build(grid, gc3t.Gc3tParams(cs_extra=2.0))


def test_gc3t_name_says_changed_parameters():
    assert gc3t.Gc3tParams().name() == "gc3t"
    assert gc3t.Gc3tParams(l_write=0.45).name() == "gc3t_wl0p45"


def off_grid_points(path):
    """Polygon vertices and reference origins (um) of every cell in a GDS file, off the 5 nm grid."""
    off = []
    for cell in gdstk.read_gds(str(path)).cells:
        points = [tuple(p) for poly in cell.polygons for p in poly.points]
        points += [tuple(ref.origin) for ref in cell.references]
        off += [(cell.name, p) for p in points
                if any(abs(v - round(v / GRID_UM) * GRID_UM) > 1e-9 for v in p)]
    return off


@pytest.mark.parametrize("module", [gc3t, pin_probe])
def test_written_cells_lie_on_the_5nm_grid(grid, tmp_path, module):
    cell = module.build(grid)
    gds.write(cell, grid, tmp_path)
    assert off_grid_points(tmp_path / f"{cell.name}.gds") == []
