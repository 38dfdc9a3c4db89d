"""Grid.load and the tech-file lookups."""
import pytest
import yaml

import linret.grid
from linret.grid import Grid, TechError

TECH_FILE = linret.grid.TECH_DIR / "sg13g2_hv.yaml"


def test_sg13g2_hv_loads(grid):
    assert grid.kit == "ihp-sg13g2"
    assert grid.layer("Metal1", "pin") == (8, 2)
    assert grid.rule("Gat.a3") == 450
    assert set(grid.routing) == {"Metal1", "Metal2", "Metal3", "Metal4"}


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
