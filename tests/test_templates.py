"""Template tests."""
import pytest

import yaml

from linret.geometry import box_of
from linret.grid import TECH_DIR, Grid, TechError
from linret.templates import check_mos, mos, stack, tap, via
from linret.templates.mos import DeviceError
from linret.templates.tap import clearance as tap_clearance, min_length as tap_min_length, under_rail

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


@pytest.mark.parametrize("dev, w, l", [
    (NMOS, 0.30, 0.45), (NMOS, 0.30, 10.0), (NMOS, 10.0, 1.0), (PMOS, 0.30, 0.40),
])
def test_size_at_model_limit_passes(grid, dev, w, l):
    assert check_mos(grid, dev, w, l) == (round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("dev, w, l, shown", [
    (NMOS, 0.30, 0.445, "L = 0.445"),   # model range 0.45 to 10 um
    (NMOS, 0.30, 10.005, "L = 10.005"),
    (NMOS, 0.295, 0.45, "W = 0.295"),   # model range 0.30 to 10 um
    (NMOS, 10.005, 0.45, "W = 10.005"),
    (PMOS, 0.30, 0.395, "L = 0.395"),   # model range 0.40 to 10 um
])
def test_size_just_past_model_limit_fails(grid, dev, w, l, shown):
    with pytest.raises(DeviceError, match=shown):
        check_mos(grid, dev, w, l)
    with pytest.raises(DeviceError, match=shown):
        mos(grid, dev, w, l)


def test_unknown_device_fails(grid):
    with pytest.raises(TechError, match="nokit_nmos"):
        mos(grid, "nokit_nmos", 0.30, 0.45)


@pytest.mark.parametrize("nf", [0, 1.5, True])
def test_bad_finger_count_fails(grid, nf):
    with pytest.raises(DeviceError, match="nf"):
        mos(grid, NMOS, 0.30, 0.45, nf=nf)


def test_stack_of_one_gate_fails(grid):
    with pytest.raises(DeviceError, match="two or more gates"):
        stack(grid, NMOS, 1.0, [1.0])


def test_same_parameters_give_same_cell(grid):
    one = mos(grid, NMOS, 0.30, 0.45, nf=2)
    assert mos(grid, NMOS, "0.3", "0.45", nf=2) is one
    assert mos(grid, NMOS, 0.30, 0.50, nf=2) is not one
    assert stack(grid, NMOS, 1.0, [1.0, 0.45]) is stack(grid, NMOS, 1.0, (1.0, 0.45))
    assert via(grid, "Via1") is via(grid, "Via1")
    assert via(grid, "Cont", "GatPoly", "x") is not via(grid, "Cont", "GatPoly", "y")
    assert tap(grid, "ptap", 1000) is tap(grid, "ptap", 1000)


@pytest.mark.parametrize("name, bottom, ends, shown", [
    ("Via9", None, None, "Via9"),
    ("Via1", None, "y", "from the tech file"),   # a Via(n) takes its pads' ends from the tracks
    ("Cont", "Activ", "z", "'z'"),
    ("Cont", None, "y", "None"),    # a contact must say whether it lands on Activ or GatPoly
])
def test_bad_via_call_fails(grid, name, bottom, ends, shown):
    with pytest.raises(ValueError, match=shown):
        via(grid, name, bottom, ends)


def test_unknown_tap_kind_fails(grid):
    with pytest.raises(ValueError, match="xtap"):
        tap(grid, "xtap", 1000)


def test_ptap_length_follows_its_area_rules(grid):
    # pSD.k 0.25 um2 over a pSD 0.36 um high (0.30 tap + 2 x 0.03) needs 0.695 um of
    # pSD, so 0.635 um of tap; Act.d alone (0.122 um2 / 0.30 um) asks only 0.41 um.
    assert tap_min_length(grid, "ptap") == 635
    assert tap_min_length(grid, "ntap") == 410
    assert tap(grid, "ptap", 635).params["length"] == 635


@pytest.mark.parametrize("kind, length", [("ptap", 630), ("ntap", 405)])
def test_tap_just_short_of_its_area_rules_fails(grid, kind, length):
    with pytest.raises(ValueError, match=f"{kind} of {length} nm is shorter"):
        tap(grid, kind, length)


def test_ptap_clearance_is_the_larger_of_its_two_rules(grid):
    # Act.b 0.21 um against pSD.c1 + pSD.d = 0.03 + 0.18 um: equal in this kit.
    assert tap_clearance(grid) == 210


@pytest.mark.parametrize("act_b, psd_d, expected", [(0.25, 0.18, 250), (0.21, 0.30, 330)])
def test_ptap_clearance_takes_either_rule_when_it_is_larger(act_b, psd_d, expected):
    data = yaml.safe_load((TECH_DIR / "sg13g2_hv.yaml").read_text())
    data["rules"]["Act.b"]["value"] = act_b
    data["rules"]["pSD.d"]["value"] = psd_d
    assert tap_clearance(Grid("t", data)) == expected


def _boxes(cell):
    return {e.layer[0]: box_of(e) for e in cell.design.elements.values()}


def test_via1_is_centred_with_each_pad_long_along_its_track(grid):
    # V1.a 0.19 um; Metal1 runs across (x): V1.c1 0.05 at the ends, V1.c 0.01 at the
    # sides; Metal2 runs up (y): Mn.c1 0.05 at the ends, Mn.c 0.005 at the sides.
    boxes = _boxes(via(grid, "Via1"))
    assert boxes["Via1"] == (-95, -95, 95, 95)
    assert boxes["Metal1"] == (-145, -105, 145, 105)
    assert boxes["Metal2"] == (-100, -145, 100, 145)


def test_contact_pad_takes_the_ends_the_caller_gives(grid):
    across, up = _boxes(via(grid, "Cont", "GatPoly", "x")), _boxes(via(grid, "Cont", "GatPoly", "y"))
    assert across["Cont"] == up["Cont"] == (-80, -80, 80, 80)
    assert across["Metal1"] == (-130, -80, 130, 80) and up["Metal1"] == (-80, -130, 80, 130)
    assert across["GatPoly"] == (-150, -150, 150, 150)


def test_tap_under_rail_puts_the_rail_track_over_the_contacts(grid):
    n, y_tap = under_rail(grid)
    height = tap(grid, "ptap", 1000).params["height"]
    assert grid.tracks["Metal1"].centre(n) == y_tap + height // 2


def test_stack_with_an_inner_contact_row(grid):
    s = stack(grid, NMOS, 1.0, [0.5, 1.0, 0.45], contacted=[True, True, False, True])
    assert len(s.params["contacts"]) == 3 and len(s.params["gates"]) == 3
    assert s is not stack(grid, NMOS, 1.0, [0.5, 1.0, 0.45])


@pytest.mark.parametrize("contacted", [[True, False, True], [False, True, False, True], [True, True, False, False]])
def test_stack_contacts_must_cover_both_ends_and_every_diffusion(grid, contacted):
    with pytest.raises(ValueError, match="diffusions"):
        stack(grid, NMOS, 1.0, [0.5, 1.0, 0.45], contacted=contacted)
