"""Grid tests."""
import pytest
import yaml
from laygo2.object.grid import PlacementGrid, RoutingGrid

import linret.grid
from linret import units
from linret.grid import Grid, TechError, Tracks

TECH_FILE = linret.grid.TECH_DIR / "sg13g2_hv.yaml"


def test_sg13g2_hv_loads(grid):
    assert grid.kit == "ihp-sg13g2"
    assert grid.layer("Metal1", "pin") == (8, 2)
    assert grid.rule("Gat.a3") == 450
    assert grid.manufacturing == units.GRID_NM == 5


def test_grids_are_laygo2_objects_with_via_templates_at_the_crossings(grid):
    assert isinstance(grid.placement, PlacementGrid)
    assert set(grid.routing) == {"m1m2", "m2m3", "m3m4", "m4m5"}
    for name, via in [("m1m2", "via_Via1"), ("m2m3", "via_Via2"), ("m3m4", "via_Via3"), ("m4m5", "via_Via4")]:
        routing = grid.routing_grid(name)
        assert isinstance(routing, RoutingGrid)
        assert [t.cellname for t in routing.viamap.elements.flat] == [via]
    # Track k of every metal lies k x 420 nm from the origin, both ways.
    m12 = grid.routing_grid("m1m2")
    assert m12.xy[3, 2].tolist() == [1260, 840]
    assert m12.mn[1260, 840].tolist() == [3, 2]


def test_one_source_for_the_via_enclosures(grid):
    via1 = grid.vias["Via1"]
    assert (via1.bottom_side, via1.bottom_end) == (grid.rule("V1.c"), grid.rule("V1.c1"))
    assert (via1.top_side, via1.top_end) == (grid.rule("Mn.c"), grid.rule("Mn.c1"))


def test_unknown_routing_grid_fails(grid):
    with pytest.raises(TechError, match="m9m9"):
        grid.routing_grid("m9m9")


def test_placement_index_refuses_a_point_off_the_grid(grid):
    assert grid.index(1000, 455) == [200, 91]
    with pytest.raises(TechError, match=r"\(1002, 455\)"):
        grid.index(1002, 455)
    with pytest.raises(TechError, match="1000.0"):
        grid.index(1000.0, 455)


def test_track_index_of_a_coordinate(grid):
    m2 = grid.tracks["Metal2"]
    assert (m2.index(840), m2.index(845), m2.centre(2)) == (2, None, 840)


TRACKS = Tracks("Metal1", 420, 220, "horizontal")


def test_lift_keeps_the_origin_when_a_track_falls_in_the_window():
    # origin 100: the window 300..600 nm above it holds track 1 (420 nm).
    assert TRACKS.lift(100, (200, 500)) == (100, 1)


def test_lift_raises_the_origin_to_the_next_track():
    # origin 100: the window 100..200 above it (200..300) holds no track; the
    # origin rises to 420 - 200 = 220, so that track 1 meets the window's top.
    assert TRACKS.lift(100, (100, 200)) == (220, 1)


def test_lift_of_an_empty_window_fails():
    with pytest.raises(TechError, match="no room for a Metal1 track between 300 and 200"):
        TRACKS.lift(0, (300, 200))


@pytest.mark.parametrize("metal, length, expected", [("Metal2", 2090, 2100), ("Metal2", 2100, 2100),
                                                     ("Metal1", 2101, 2520)])
def test_pitches_rounds_up_to_whole_track_pitches(grid, metal, length, expected):
    assert grid.pitches(metal, length) == expected


def test_unknown_technology_fails_in_one_line():
    with pytest.raises(TechError, match="nokit") as err:
        Grid.load("nokit")
    assert "\n" not in str(err.value)


def _tech_text(change):
    data = yaml.safe_load(TECH_FILE.read_text())
    change(data)
    return yaml.safe_dump(data)


MALFORMED = {
    "no_devices": lambda: _tech_text(lambda d: d.pop("devices")),
    "layer_not_a_map": lambda: _tech_text(lambda d: d["layers"].update(Metal1=[8, 0])),
    "rule_not_a_number": lambda: _tech_text(lambda d: d["rules"]["M1.a"].update(value="abc")),
    "layer_not_a_number": lambda: _tech_text(lambda d: d["layers"]["Metal1"].update(drawing=["x", 0])),
    "not_yaml": lambda: "layers: {Activ: [1, 0\n",
    "not_a_mapping": lambda: "- sg13g2_hv\n",
    "no_tracks": lambda: _tech_text(lambda d: d.pop("tracks")),
    "diagonal_tracks": lambda: _tech_text(lambda d: d["tracks"]["Metal2"].update(direction="diagonal")),
    "two_horizontal_metals": lambda: _tech_text(lambda d: d["tracks"]["Metal2"].update(direction="horizontal")),
    "routing_via_unknown": lambda: _tech_text(lambda d: d["routing"]["m1m2"].update(via="Via9")),
    "via_rule_unknown": lambda: _tech_text(lambda d: d["vias"]["Via1"].update(bottom_end="V9.c1")),
}


@pytest.mark.parametrize("case", sorted(MALFORMED))
def test_malformed_tech_file_fails_naming_it(case, tmp_path, monkeypatch):
    (tmp_path / f"{case}.yaml").write_text(MALFORMED[case]())
    monkeypatch.setattr(linret.grid, "TECH_DIR", tmp_path)
    with pytest.raises(TechError, match=case) as err:
        Grid.load(case)
    assert "\n" not in str(err.value)


def test_unknown_layer_or_purpose_fails(grid):
    with pytest.raises(TechError, match="Metal9/drawing"):
        grid.layer("Metal9")
    with pytest.raises(TechError, match="Metal1/nopurpose"):
        grid.layer("Metal1", "nopurpose")


def test_unknown_rule_fails(grid):
    with pytest.raises(TechError, match="M9.a"):
        grid.rule("M9.a")
    with pytest.raises(TechError, match="M9.d"):
        grid.area_rule("M9.d")


@pytest.mark.parametrize("width, length", [(260, 350), (290, 315), (360, 250)])
def test_length_for_area_meets_the_rule_on_the_grid(grid, width, length):
    # M1.d is 0.09 um2: the shortest 5 nm step whose area reaches it.
    assert grid.length_for_area("M1.d", width) == length
    assert width * length >= 90000 > width * (length - 5)
