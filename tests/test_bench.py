"""Bench runner, figures and the sizing study."""
import json
from pathlib import Path

import pytest

from linret.post.bounded import Bounded, greatest, least
from linret.study import figures as fig
from linret.study import sizing
from linret.ngspice import BenchError, Corner, parse_log, rename_subckt, run_deck, setup_text, spice_number
from linret.cells.gc3t import Gc3tParams

CASES = Path(__file__).parent / "cases"
EXPECTED = {"vm": "V", "ret1": "us"}


def test_parse_log_reads_expected_figures_among_ngspice_chatter():
    log = "Circuit: x\nvm = 1.50303 V\nNote: no compatibility mode\nret1 = 1273.79 us\nextra = 3 V\n"
    assert parse_log(log, EXPECTED) == {"vm": 1.50303, "ret1": 1273.79}


@pytest.mark.parametrize("log, says", [
    ("vm = 1.5 V\n", "ret1 is missing"),
    ("vm = 1.5 V\nret1 =  us\n", "garbled figure line"),          # an empty value, as ngspice echoes a lost vector
    ("vm = 1.5 V\nret1 = 12x3 us\n", "is not a number"),
    ("vm = 1.5 V\nret1 = 1273.79 ns\n", "in ns, not us"),
    ("vm = 1.5 V\nvm = 1.6 V\nret1 = 1 us\n", "printed twice"),
    ("vm = 1.5 V\nret1 = 1 us\nError: measure  tx1  when(WHEN) : out of interval\n", "found no crossing"),
    ("vm = 1.5 V\nret1 = 1 us\ndoAnalyses: TRAN:  Timestep too small; time = 4e-3\n", "Timestep too small"),
    ("vm = 1.5 V\nret1 = 1 us\nError: &ret2: no such variable.\n", "no such variable"),
])
def test_parse_log_refuses_a_void_run(log, says):
    with pytest.raises(BenchError, match=says):
        parse_log(log, EXPECTED)


def test_a_measure_that_may_miss_its_crossing_is_allowed():
    log = "Error: measure  tx1  when(WHEN) : out of interval\nvm = 1.5 V\nret1 = 4000 us\n"
    assert parse_log(log, EXPECTED, may_miss=("tx1",))["ret1"] == 4000


@pytest.mark.parametrize("text, value", [("0.3u", 3e-7), ("8.268e-17", 8.268e-17), ("1meg", 1e6),
                                         ("0.05f", 5e-17), ("2.3508p", 2.3508e-12), ("1u", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2u", "u1"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(BenchError, match="not a SPICE number"):
        spice_number(text)


def test_rename_subckt_renames_head_and_end():
    text = rename_subckt(".subckt gc3t_wl1p2 WBL WWL RBL RWL VSS\nX0 a b c d e\n.ends gc3t_wl1p2\n")
    assert text.splitlines()[0] == ".subckt dut WBL WWL RBL RWL VSS" and text.splitlines()[-1] == ".ends dut"


@pytest.mark.parametrize("text", ["X0 a b c d e\n", ".subckt a x\n.ends\n.subckt b y\n.ends\n"])
def test_rename_subckt_needs_exactly_one(text):
    with pytest.raises(BenchError, match="subcircuits, not one"):
        rename_subckt(text)


def test_study_runs_solve_with_klu_at_their_corner():
    lines = setup_text(Corner("ss", 3.0, -40)).splitlines()
    assert lines[:4] == [".options klu", ".lib cornerMOShv.lib mos_ss", ".temp -40", ".param vdd=3"]


def test_corner_of_an_unknown_process_fails():
    with pytest.raises(BenchError, match="nokit"):
        Corner("nokit", 3.0, 125)


def hold(ret1, ret0, bound1=0.0, bound0=0.0):
    return {"ret1": ret1, "ret0": ret0, "bound1": bound1, "bound0": bound0}


@pytest.mark.parametrize("figures, value, which, bound", [
    (hold(1273.8, 4000, 0, 1), 1273.8, "1", False),
    (hold(4000, 1273.8, 1, 0), 1273.8, "0", False),
    (hold(4000, 4000, 1, 1), 4000, "1", True),
    (hold(4000, 4000, 1, 0), 4000, "0", False),      # equal: the crossing found ranks before the bound
    (hold(4000, 4000, 0, 1), 4000, "1", False),
])
def test_retention_is_the_lesser_of_a_stored_1_and_0(figures, value, which, bound):
    r = fig.retention(figures)
    assert (r.value, r.which, r.bound) == (value, which, bound)


def test_retention_refuses_a_garbled_flag():
    with pytest.raises(BenchError, match="not 0 or 1"):
        fig.retention(hold(1, 2, 0.5, 0))


@pytest.mark.parametrize("w1, w0, value, which", [(15.0, 0.27, 15.0, "0->1"), (0.27, 3.1, 3.1, "1->0")])
def test_write_time_is_the_greater_of_both_writes(w1, w0, value, which):
    t = fig.write_time({"write1": w1, "write0": w0, "wbound1": 0.0, "wbound0": 0.0})
    assert (t.value, t.which) == (value, which)


@pytest.mark.parametrize("value, bound, met", [(199.99, False, False), (200.0, False, True),
                                               (4000, True, True), (150, True, False)])
def test_retention_row_just_past_its_limit(value, bound, met):
    assert fig.meets_min(Bounded(value, bound, "1"), sizing.RETENTION_MIN_US) is met


@pytest.mark.parametrize("value, bound, met", [(10.01, False, False), (10.0, False, True), (9.0, True, False)])
def test_write_row_just_past_its_limit_and_a_bound_never_meets(value, bound, met):
    assert fig.meets_max(Bounded(value, bound, "0->1"), sizing.WRITE_MAX_NS) is met


def test_least_and_greatest_of_nothing_fail():
    with pytest.raises(BenchError):
        least([])
    with pytest.raises(BenchError):
        greatest([])


def test_sn_capacitance_sums_gates_on_sn_and_its_wiring():
    cap = fig.sn_capacitance((CASES / "gc3t_cs_extracted.spice").read_text(), cox_ff_um2=4.65)
    assert cap["gate_ff"] == pytest.approx(4.65 * (1.0 * 1.0 + 1.0 * 0.5))   # MS and MC; MW's gate is WWL
    assert cap["wiring_ff"] == pytest.approx(0.1 + 0.4 + 0.05)                # not RBL-VSS
    assert cap["total_ff"] == pytest.approx(cap["gate_ff"] + cap["wiring_ff"])


@pytest.mark.parametrize("netlist, says", [
    ("X0 x sn VSS VSS sg13_hv_nmos w=1u\n", "without w and l"),
    ("X0 x sn VSS VSS sg13_hv_nmos w=1u l=1u\nCw0 sn\n", "without a value"),
    ("X0 x sn VSS VSS sg13_hv_nmos w=1u l=1u\nCw0 sn VSS f1\n", "not a SPICE number"),
    ("X0 sn g VSS VSS sg13_hv_nmos w=1u l=1u\n", "no device has its gate on sn"),
])
def test_sn_capacitance_refuses_a_garbled_netlist(netlist, says):
    with pytest.raises(BenchError, match=says):
        fig.sn_capacitance(netlist, 4.65)


def test_retention_estimate_is_c_dv_over_i():
    # 5 fF over 1 V at 5 pA: 5e-15 * 1 / 5e-12 = 1e-3 s = 1000 us.
    assert fig.retention_estimate_us(5.0, 1.8, 0.8, 5.0) == pytest.approx(1000.0)
    assert fig.retention_estimate_us(5.0, 1.8, 0.8, 10.0) == pytest.approx(500.0)


@pytest.mark.parametrize("args, says", [((5.0, 1.8, 0.8, 0.0), "not positive"),
                                        ((5.0, 0.7, 0.8, 5.0), "not above the critical level")])
def test_retention_estimate_refuses_bad_input(args, says):
    with pytest.raises(BenchError, match=says):
        fig.retention_estimate_us(*args)


def results_file(path, rows):
    sizing.write_results(path, [dict(zip(sizing.FIELDS, r)) for r in rows])


def hold_rows(cell, process, vdd, ret1, ret0):
    return [(cell, "extracted", "hold", process, vdd, 125, k, v)
            for k, v in {"ret1": ret1, "ret0": ret0, "bound1": 0, "bound0": 0}.items()]


@pytest.mark.parametrize("first, second", [((900, 4000), (1300, 4000)), ((1300, 4000), (900, 4000))])
def test_worst_retention_over_corners_in_both_orders(tmp_path, first, second):
    corners = [Corner("ff", 3.0, 125), Corner("tt", 3.0, 125)]
    results_file(tmp_path / "r.csv", hold_rows("c", "ff", 3.0, *first) + hold_rows("c", "tt", 3.0, *second))
    table = sizing.read_results(tmp_path / "r.csv")
    worst = sizing.worst_retention(table, "c", "extracted", corners)
    assert worst.value == 900 and worst.which == ("1 at ff 3 V" if first[0] == 900 else "1 at tt 3 V")


def test_worst_retention_with_a_corner_not_run_fails(tmp_path):
    results_file(tmp_path / "r.csv", hold_rows("c", "ff", 3.0, 900, 4000))
    table = sizing.read_results(tmp_path / "r.csv")
    with pytest.raises(BenchError, match="no hold run of c"):
        sizing.worst_retention(table, "c", "extracted", [Corner("ff", 3.0, 125), Corner("ss", 3.0, 125)])


def test_results_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="no results file"):
        sizing.read_results(tmp_path / "none.csv")
    (tmp_path / "head.csv").write_text("cell,value\nc,1\n")
    with pytest.raises(BenchError, match="header"):
        sizing.read_results(tmp_path / "head.csv")
    results_file(tmp_path / "bad.csv", [("c", "extracted", "hold", "ff", "3.0", "125", "ret1", "x12")])
    with pytest.raises(BenchError, match="line 2: garbled row"):
        sizing.read_results(tmp_path / "bad.csv")


def test_study_refuses_a_used_folder_or_one_inside_the_repository(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "results.csv").write_text("")
    with pytest.raises(BenchError, match="not empty"):
        sizing.study_run(tmp_path / "old", 1)
    with pytest.raises(BenchError, match="inside the repository"):
        sizing.study_run(sizing.REPO / "build" / "study", 1)


def test_halved_candidate_is_the_faults_cell():
    assert sizing.halved(Gc3tParams()).l_write == 0.45
    assert sizing.halved(Gc3tParams(l_write=1.8)).name() == "gc3t"


def schematic_of_gc3t(tmp_path, grid):
    from linret import gds
    from linret.cells import gc3t
    gds.write_views(gc3t.build(grid), grid, tmp_path / "build")
    return tmp_path / "build" / "spice" / "gc3t.spice"


def test_leak_deck_runs_and_leakage_falls_with_the_level(tmp_path, grid):
    netlist = schematic_of_gc3t(tmp_path, grid)
    expected, may_miss = sizing.DECKS["leak"]
    figures = run_deck(sizing.BENCHES / "leak.sp", tmp_path / "run", Corner("ff", 3.0, 125), netlist,
                              sizing.PERIPHERY, expected, may_miss, {"v_hi": 2.0, "v_lo": 0.8})
    assert 0 < figures["ileak_lo"] < figures["ileak_mid"] < figures["ileak_hi"] < 100


def test_hold_deck_gives_a_crossing_for_a_1_and_a_lower_bound_for_a_0(tmp_path, grid):
    # ff, 125 degC, 3.0 V on the gc3t schematic: a stored 1 crosses its critical level within the
    # 4 ms hold; a stored 0 never does, so its retention is the hold length and says so.
    netlist = schematic_of_gc3t(tmp_path, grid)
    expected, may_miss = sizing.DECKS["hold"]
    figures = run_deck(sizing.BENCHES / "hold.sp", tmp_path / "run", Corner("ff", 3.0, 125), netlist,
                              sizing.PERIPHERY, expected, may_miss)
    assert figures["bound1"] == 0 and 200 < figures["ret1"] < 4000
    assert figures["bound0"] == 1 and figures["ret0"] == pytest.approx(4000)
    r = fig.retention(figures)
    assert (r.which, r.bound) == ("1", False)


def test_write_read_deck_bounds_a_slow_write_and_reads_a_1(tmp_path, grid):
    # ss, 125 degC, 3.0 V on the gc3t schematic: the 0 -> 1 write does not reach 90 % of the swing to
    # SN's DC level within the 15 ns pulse (a lower bound), the 1 -> 0 write does, and a stored 1 reads.
    netlist = schematic_of_gc3t(tmp_path, grid)
    expected, may_miss = sizing.DECKS["write_read"]
    f = run_deck(sizing.BENCHES / "write_read.sp", tmp_path / "run", Corner("ss", 3.0, 125), netlist,
                 sizing.PERIPHERY, expected, may_miss)
    assert f["wbound1"] == 1 and f["write1"] == pytest.approx(15)
    assert 70 < f["reach1"] < 90 and 2.0 < f["sn_dc1"] < 3.0
    assert f["wbound0"] == 0 and f["write0"] < 1
    t = fig.write_time(f)
    assert (t.which, t.bound) == ("0->1", True)
    assert f["rbound1"] == 0 and f["read1"] < 20 and 10 < f["iread"] < 200
    assert f["dv1_20ns"] > 2.5 and f["dv0_20ns"] < 0.1


def test_a_run_in_a_used_folder_fails(tmp_path, grid):
    netlist = schematic_of_gc3t(tmp_path, grid)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text("old")
    expected, may_miss = sizing.DECKS["leak"]
    with pytest.raises(BenchError, match="not empty"):
        run_deck(sizing.BENCHES / "leak.sp", tmp_path / "run", Corner("ff", 3.0, 125), netlist,
                        sizing.PERIPHERY, expected, may_miss, {"v_hi": 2.0, "v_lo": 0.8})


@pytest.mark.parametrize("low, high, worse", [
    (Bounded(1770, False, "1"), Bounded(1900, False, "1"), "3.0 V"),
    (Bounded(1900, False, "1"), Bounded(1770, False, "1"), "3.6 V"),
    (Bounded(4000, True, "0"), Bounded(4000, False, "1"), "3.6 V"),   # a crossing is worse than a bound
    (Bounded(4000, True, "0"), Bounded(4000, True, "0"), "equal"),
])
def test_worse_supply_end_in_both_orders(low, high, worse):
    assert fig.worse_supply(low, high) == worse


def study_lacking_bound0(folder):
    results_file(folder / "results.csv", hold_rows("c", "ff", 3.0, 900, 4000)[:3])
    (folder / "cells.json").write_text(json.dumps({"built": {"c": Gc3tParams().values()}, "full": ["c"]}))


def test_a_table_of_a_study_that_lacks_a_figure_fails_with_one_line(tmp_path):
    study_lacking_bound0(tmp_path)
    with pytest.raises(BenchError, match="lacks the figure bound0 of the hold run of c .extracted. at ff_3V_125C"):
        sizing.corner_table(tmp_path, "c")


def test_a_slip_inside_a_table_maker_is_not_read_as_missing_data(tmp_path, monkeypatch):
    results_file(tmp_path / "results.csv", hold_rows("c", "ff", 3.0, 900, 4000))
    (tmp_path / "cells.json").write_text(json.dumps({"built": {"c": Gc3tParams().values()}, "full": ["c"]}))

    def slip(*args):
        return {}["ret1"]

    monkeypatch.setattr(sizing, "bounded", slip)
    with pytest.raises(KeyError, match="ret1"):
        sizing.corner_table(tmp_path, "c", corners=[Corner("ff", 3.0, 125)])


@pytest.mark.parametrize("cells, says", [
    (None, "can't be read"),
    ('{"built": {"c": ', "can't be read"),
    ('{"built": {}, "full": ["c"]}', "c is listed but its record is not"),
    ('{"built": {"c": {"l_write": "0.9"}}, "full": ["c"]}', "the record of c is not a gc3t record"),
])
def test_a_missing_or_garbled_cell_list_fails(tmp_path, cells, says):
    results_file(tmp_path / "results.csv", hold_rows("c", "ff", 3.0, 900, 4000))
    if cells is not None:
        (tmp_path / "cells.json").write_text(cells)
    with pytest.raises(BenchError, match=says):
        sizing.corner_table(tmp_path, "c")


def test_limits_come_from_the_specification_and_gc3t_keeps_its_area_row():
    from linret.cells import gc3t
    assert (sizing.RETENTION_MIN_US, sizing.STRETCH_MIN_US, sizing.WRITE_MAX_NS) == (200, 1000, 10)
    assert gc3t.AREA_MAX_UM2 == sizing.AREA_MAX_UM2 == 15


@pytest.mark.parametrize("text, says", [
    (None, "no specification rows can be read"),
    ("[[spec]\nname = ", "no specification rows can be read"),
    ('[[spec]]\nname = "retention"\nmax = 200\n', "no single row retention with a number for min"),
    ('[[spec]]\nname = "retention"\nmin = "200"\n', "no single row retention with a number for min"),
    ('[[spec]]\nname = "retention"\nmin = 200\n[[spec]]\nname = "retention"\nmin = 300\n', "no single row"),
])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=says):
        sizing.spec_limit("retention", "min", path)
