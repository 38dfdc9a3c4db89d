"""Column study table and hand calculation tests."""
import re

import pytest

from linret.ngspice import BenchError, parse_figures
from linret.post.column import JUNCTION, net_capacitance, read_by_hand
from linret.study import column_study as study
from linret.study import results
from linret.study.column_study import ENDS, TYPICAL
from linret.grid import Grid
from linret.tech import TECH

NETLIST = "extracted"
POINTS = [TYPICAL] + ENDS
SLOW = ("ss", 3.0, 125.0)
FAST = ("ff", 3.6, -40.0)
COX = {"sg13_hv_nmos": 4.65, "sg13_hv_pmos": 4.972}


# Post script output

def test_parse_figures_reads_each_line_with_its_unit():
    text = "read_ns = 0.976416 ns\n\n  vm_v = 1.49506 V\nread_bound = 0 flag\n"
    assert parse_figures(text, "post.log") == {"read_ns": (0.976416, "ns"), "vm_v": (1.49506, "V"),
                                                     "read_bound": (0.0, "flag")}


@pytest.mark.parametrize("text, says", [
    ("read_ns = 0.97 ns\nError: measure tdout out of interval\n", "line 2: not a figure line"),
    ("read_ns: 0.97 ns\n", "line 1: not a figure line"),
    ("read_ns = 0.97\n", "line 1: not a figure line"),
    ("vm_v = 1.5 V\nread_ns = 1.2.3 ns\n", "line 2: '1.2.3' is not a number"),
    ("read_ns = nan ns\n", "line 1: 'nan' is not a number"),
    ("read_ns = inf ns\n", "line 1: 'inf' is not a number"),
    ("read_ns = 0.97 ns\nread_ns = 0.98 ns\n", "figure read_ns printed twice"),
    ("", "holds no figure"),
    ("\n  \n", "holds no figure"),
])
def test_parse_figures_refuses_a_bad_text(text, says):
    with pytest.raises(BenchError, match=f"post.log.*{says}"):
        parse_figures(text, "post.log")


# Run folders

@pytest.mark.parametrize("name, point", [
    ("tt", ("tt", 3.3, 27.0)),
    ("ss_temp_-40.0_vdd_3.0", ("ss", 3.0, -40.0)),
    ("ff_temp_125.0_vdd_3.6", ("ff", 3.6, 125.0)),
    ("fs_vdd_3.6", ("fs", 3.6, 27.0)),
    ("sf_temp_-40", ("sf", 3.3, -40.0)),
])
def test_point_of_a_run_folder(name, point):
    assert study.point_of(name, 3.3, 27.0) == point


@pytest.mark.parametrize("name", ["typical", "xx_temp_27.0", "tt_vdd_3.0_temp_27.0", "tt_temp_1.2.3",
                                  "tt_vdd_.", "TT", "tt_temp_27.0_vdd_3.0_extra"])
def test_a_folder_that_names_no_corner_fails(name):
    with pytest.raises(BenchError, match=f"run folder '{re.escape(name)}' names no corner"):
        study.point_of(name, 3.3, 27.0)


def test_collect_makes_one_row_per_figure_at_the_folder_point(tmp_path):
    folder = tmp_path / "ss_temp_-40.0_vdd_3.0"
    folder.mkdir()
    (folder / "post.log").write_text("hold_ns = 0.1 ns\nhold_below_sweep = 0 flag\n")
    rows = study.collect(folder, "schematic", "column_hold")
    base = {"netlist": "schematic", "bench": "column_hold", "process": "ss", "vdd": 3.0, "temp": -40.0}
    assert rows == [{**base, "figure": "hold_ns", "value": 0.1, "unit": "ns"},
                    {**base, "figure": "hold_below_sweep", "value": 0.0, "unit": "flag"}]


def test_collect_without_post_log_fails_naming_the_folder(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    with pytest.raises(BenchError, match=f"{re.escape(str(folder))}: no post.log"):
        study.collect(folder, "extracted", "column_read")


# Results file

def rows_of(table):
    return [{"netlist": n, "bench": b, "process": p, "vdd": v, "temp": t, "figure": name, "value": value,
             "unit": "ns"} for (n, b, p, v, t), figures in table.items() for name, value in figures.items()]


def test_read_results_gives_back_what_write_results_wrote(tmp_path):
    table = {("extracted", "column_read", "tt", 3.3, 27.0): {"read_ns": 0.976416, "read_bound": 0.0},
             ("schematic", "column_read", "ss", 3.0, -40.0): {"read_ns": 1.25e-3}}
    study.write_results(tmp_path / "results.csv", rows_of(table))
    assert study.read_results(tmp_path / "results.csv") == table


def test_read_results_with_a_wrong_header_fails(tmp_path):
    path = tmp_path / "results.csv"
    study.write_results(path, rows_of({("extracted", "column_read", "tt", 3.3, 27.0): {"read_ns": 1.0}}))
    path.write_text(path.read_text().replace("figure,value", "name,value"))
    with pytest.raises(BenchError, match="results.csv: header .* is not"):
        study.read_results(path)


@pytest.mark.parametrize("old, new", [(",1.0,ns", ",fast,ns"), (",3.3,", ",3.3V,"), (",1.0,ns", "")])
def test_read_results_with_a_garbled_row_fails(tmp_path, old, new):
    path = tmp_path / "results.csv"
    study.write_results(path, rows_of({("extracted", "column_read", "tt", 3.3, 27.0): {"read_ns": 1.0}}))
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(BenchError, match="results.csv, line 2: garbled row"):
        study.read_results(path)


def test_read_results_without_the_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no results file .*results.csv"):
        study.read_results(tmp_path / "results.csv")


# Study tables: every bench at the 21 points, with plain figures

FIGURES = {
    "column_write": {"write1_ns": 2.0, "wbound1": 0.0, "write0_ns": 0.5, "wbound0": 0.0, "level1_v": 2.0,
                     "sn_fall1_v": 1.9, "sn_end1_v": 1.88, "reach_dc1_pct": 90.0, "sn_dc1_v": 2.1},
    "column_read": {"read_ns": 1.0, "read_bound": 0.0, "margin1_v": 1.4, "margin0_v": 1.5, "vm_v": 1.5,
                    "read_errors": 0.0, "step_s_per_ns": 0.01, "iread_ua": 40.0, "vm_vtc_v": 1.5},
    "column_hold": {"hold_ns": 0.1, "hold_below_sweep": 0.0, "hold_fall0p5_ns": -0.3, "hold_fall2_ns": 0.1,
                    "loss_fall0p5_mv": 0.0, "loss_fall2_mv": 0.0, "hold_hand_ns": 0.4},
}


def make_table(bench, changes=None):
    """{key: figures} of one bench at every point; `changes` maps a point to figures to set there."""
    table = {(NETLIST, bench) + point: dict(FIGURES[bench]) for point in POINTS}
    for point, figures in (changes or {}).items():
        table[(NETLIST, bench) + point].update(figures)
    return table


def where(point):
    return "{}, {:g} V, {:g} degC".format(*point)


def test_points_puts_the_typical_point_first():
    keys = [key for key, _ in study.points(make_table("column_read"), NETLIST, "column_read")]
    assert len(keys) == 21 and keys[0] == TYPICAL and keys[1:] == ENDS


def test_a_table_without_one_point_fails_naming_it():
    table = make_table("column_read")
    del table[(NETLIST, "column_read") + SLOW]
    with pytest.raises(BenchError, match="results lack extracted column_read at ss 3 V 125 degC$"):
        study.points(table, NETLIST, "column_read")


# Worst write

@pytest.mark.parametrize("slower", [SLOW, FAST])
def test_worst_write_is_the_slowest_point(slower):
    faster = FAST if slower == SLOW else SLOW
    table = make_table("column_write", {slower: {"write1_ns": 3.0}, faster: {"write1_ns": 2.5}})
    worst = study.worst_write(table, NETLIST)
    assert (worst.value, worst.bound, worst.which) == (3.0, False, f"0->1 at {where(slower)}")


@pytest.mark.parametrize("one, zero, edge", [(3.0, 2.5, "0->1"), (2.5, 3.0, "1->0")])
def test_worst_write_is_the_slower_edge(one, zero, edge):
    worst = study.worst_write(make_table("column_write", {SLOW: {"write1_ns": one, "write0_ns": zero}}), NETLIST)
    assert (worst.value, worst.which) == (3.0, f"{edge} at {where(SLOW)}")


@pytest.mark.parametrize("bounded, found", [(SLOW, FAST), (FAST, SLOW)])
def test_a_write_bound_ranks_above_an_equal_write_found(bounded, found):
    table = make_table("column_write", {bounded: {"write1_ns": 10.0, "wbound1": 1.0}, found: {"write1_ns": 10.0}})
    worst = study.worst_write(table, NETLIST)
    assert (worst.value, worst.bound, worst.which) == (10.0, True, f"0->1 at {where(bounded)}")


def test_a_garbled_write_flag_fails():
    with pytest.raises(BenchError, match="flag wbound0 is 0.5 at ss, 3 V, 125 degC, not 0 or 1"):
        study.worst_write(make_table("column_write", {SLOW: {"wbound0": 0.5}}), NETLIST)


def test_a_missing_write_figure_fails_naming_it_and_the_point():
    table = make_table("column_write")
    del table[(NETLIST, "column_write") + FAST]["sn_dc1_v"]
    with pytest.raises(BenchError, match="results lack the figure sn_dc1_v at ff, 3.6 V, -40 degC"):
        study.worst_write(table, NETLIST)


# Worst read

@pytest.mark.parametrize("slower", [SLOW, FAST])
def test_worst_read_access_is_the_slowest_point(slower):
    faster = FAST if slower == SLOW else SLOW
    access, *_ = study.worst_read(make_table("column_read", {slower: {"read_ns": 1.8}, faster: {"read_ns": 1.6}}),
                                  NETLIST)
    assert (access.value, access.bound, access.which) == (1.8, False, where(slower))


@pytest.mark.parametrize("low_one, low_zero", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_read_takes_the_least_margin_of_each_value_apart(low_one, low_zero):
    table = make_table("column_read", {low_one: {"margin1_v": 0.9, "margin0_v": 1.3},
                                       low_zero: {"margin1_v": 1.2, "margin0_v": 0.8}})
    _, margin1, margin0, _ = study.worst_read(table, NETLIST)
    assert (margin1.value, margin1.which) == (0.9, where(low_one))
    assert (margin0.value, margin0.which) == (0.8, where(low_zero))


def test_worst_read_adds_up_the_read_errors():
    table = make_table("column_read", {SLOW: {"read_errors": 1.0}, FAST: {"read_errors": 2.0}})
    assert study.worst_read(table, NETLIST)[3] == 3.0


@pytest.mark.parametrize("bounded, found", [(SLOW, FAST), (FAST, SLOW)])
def test_a_read_bound_ranks_above_an_equal_access_found(bounded, found):
    table = make_table("column_read", {bounded: {"read_ns": 20.0, "read_bound": 1.0}, found: {"read_ns": 20.0}})
    access, *_ = study.worst_read(table, NETLIST)
    assert (access.value, access.bound, access.which) == (20.0, True, where(bounded))


def test_a_garbled_read_flag_fails():
    with pytest.raises(BenchError, match="flag read_bound is 0.5 at ff, 3.6 V, -40 degC, not 0 or 1"):
        study.worst_read(make_table("column_read", {FAST: {"read_bound": 0.5}}), NETLIST)


def test_a_missing_read_figure_fails_naming_it_and_the_point():
    table = make_table("column_read")
    del table[(NETLIST, "column_read") + TYPICAL]["margin0_v"]
    with pytest.raises(BenchError, match="results lack the figure margin0_v at tt, 3.3 V, 27 degC"):
        study.worst_read(table, NETLIST)


# Worst hold

@pytest.mark.parametrize("longer", [SLOW, FAST])
def test_worst_hold_is_the_greatest_least_hold(longer):
    shorter = FAST if longer == SLOW else SLOW
    worst = study.worst_hold(make_table("column_hold", {longer: {"hold_ns": 0.4}, shorter: {"hold_ns": 0.3}}),
                             NETLIST)
    assert (worst.value, worst.bound, worst.which) == (0.4, False, where(longer))


@pytest.mark.parametrize("below, found", [(SLOW, FAST), (FAST, SLOW)])
def test_a_hold_below_the_sweep_ranks_under_an_equal_hold_found(below, found):
    # A hold flagged below the sweep is the shortest swept and the least may lie lower
    changes = {point: {"hold_ns": -0.5} for point in POINTS}
    changes[below]["hold_below_sweep"] = 1.0
    worst = study.worst_hold(make_table("column_hold", changes), NETLIST)
    assert (worst.value, worst.bound) == (-0.5, False) and worst.which != where(below)


def test_a_hold_below_the_sweep_everywhere_is_the_worst_as_an_upper_bound():
    changes = {point: {"hold_ns": -0.5, "hold_below_sweep": 1.0} for point in POINTS}
    worst = study.worst_hold(make_table("column_hold", changes), NETLIST)
    assert (worst.value, worst.bound) == (-0.5, True)


def test_a_garbled_hold_flag_fails():
    with pytest.raises(BenchError, match="flag hold_below_sweep is 0.5 at ss, 3 V, 125 degC, not 0 or 1"):
        study.worst_hold(make_table("column_hold", {SLOW: {"hold_below_sweep": 0.5}}), NETLIST)


def test_a_missing_hold_figure_fails_naming_it_and_the_point():
    table = make_table("column_hold")
    del table[(NETLIST, "column_hold") + SLOW]["loss_fall2_mv"]
    with pytest.raises(BenchError, match="results lack the figure loss_fall2_mv at ss, 3 V, 125 degC"):
        study.worst_hold(table, NETLIST)


# Report

def write_study(folder, tables):
    rows = [{"netlist": n, "bench": b, "process": p, "vdd": v, "temp": t, "figure": name, "value": value,
             "unit": "-"} for table in tables for (n, b, p, v, t), figures in table.items()
            for name, value in figures.items()]
    study.write_results(folder / "results.csv", rows)
    return folder


def table_rows(text):
    """The number of corner rows of each table in the report, in order."""
    counts = []
    for line in text.splitlines():
        if line.startswith("| corner"):
            counts.append(0)
        elif re.match(r"^\| (tt|ss|ff|sf|fs), ", line):
            counts[-1] += 1
    return counts


def test_report_of_a_complete_study_has_21_rows_a_table_and_names_the_worst(tmp_path):
    write_study(tmp_path, [make_table("column_write", {SLOW: {"write0_ns": 4.25}}),
                           make_table("column_read", {FAST: {"read_ns": 1.75, "margin0_v": 0.9}}),
                           make_table("column_hold", {SLOW: {"hold_ns": 0.3}})])
    text = study.report(tmp_path)
    print(text)
    assert table_rows(text) == [21, 21, 21]
    assert "Worst write: 4.25 ns (1->0 at ss, 3 V, 125 degC)." in text
    assert "Worst access 1.75 ns (ff, 3.6 V, -40 degC)" in text
    assert "of a 0 0.900 V (ff, 3.6 V, -40 degC); 0 read errors." in text
    assert "Greatest least hold: 0.30 ns (ss, 3 V, 125 degC)." in text
    assert "(schematic)" not in text


def test_report_marks_a_write_bound_as_at_least_and_a_hold_below_the_sweep_as_at_most(tmp_path):
    write_study(tmp_path, [make_table("column_write", {SLOW: {"write1_ns": 10.0, "wbound1": 1.0}}),
                           make_table("column_read"),
                           make_table("column_hold", {p: {"hold_ns": -0.5, "hold_below_sweep": 1.0}
                                                      for p in POINTS})])
    text = study.report(tmp_path)
    assert "| ss, 3 V, 125 degC | >= 10.00 | 0.50 |" in text
    assert "| tt, 3.3 V, 27 degC | <= -0.50 | -0.30 |" in text
    assert "Greatest least hold: <= -0.50 ns" in text


def test_report_of_a_study_without_a_run_fails(tmp_path):
    write_study(tmp_path, [])
    with pytest.raises(BenchError, match="results.csv holds no run"):
        study.report(tmp_path)


def test_report_of_a_study_of_two_benches_gives_their_tables_alone(tmp_path):
    write_study(tmp_path, [make_table("column_write"), make_table("column_read")])
    text = study.report(tmp_path)
    assert table_rows(text) == [21, 21] and "Hold of WE" not in text


def test_report_of_a_bench_missing_a_point_fails_naming_it(tmp_path):
    table = make_table("column_hold")
    del table[(NETLIST, "column_hold") + TYPICAL]
    write_study(tmp_path, [make_table("column_write"), table])
    with pytest.raises(BenchError, match="results lack extracted column_hold at tt 3.3 V 27 degC"):
        study.report(tmp_path)


def test_report_of_an_unknown_bench_fails(tmp_path):
    table = {(NETLIST, "column_other") + point: {"x": 1.0} for point in POINTS}
    write_study(tmp_path, [make_table("column_write"), table])
    with pytest.raises(BenchError, match="unknown bench column_other"):
        study.report(tmp_path)


# RBL capacitance

def junction_by_hand(dev, area_um2, edge_um, reverse_v):
    """C0 (1 + V / vbi)^-p of the bottom area and the STI edge, from the JUNCTION table."""
    (ca, va, pa), (ce, ve, pe) = JUNCTION[dev]["area"], JUNCTION[dev]["edge"]
    return area_um2 * ca * (1 + reverse_v / va) ** -pa + edge_um * ce * (1 + reverse_v / ve) ** -pe


GATE = "X9 DOUT rbl__t9 VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0"


def capacitance(lines, vdd=3.3, level=2.0, net="rbl"):
    return net_capacitance("\n".join(lines) + "\n", net, COX, vdd, level)


def test_wiring_counts_capacitors_from_the_net_to_another_net_only():
    c = capacitance([GATE,
                     "Cw0 rbl__t0 VSS 10f",
                     "Cw1 DOUT RBL__T1 2e-15",
                     "Cw2 Rbl PRE_N 0.5f",
                     "Cw3 rbl__t0 rbl__t1 5f",
                     "Cw4 RBL rbl__t2 7f",
                     "Cw5 rbl_pre VSS 3f",
                     "Cw6 rblx DOUT 3f",
                     "Rw0 rbl__t0 rbl__t1 12.5"])
    assert c["wiring_ff"] == pytest.approx(12.5)


def test_a_gate_on_the_net_adds_cox_w_l():
    c = capacitance([GATE, "X1 DOUT RBL__t3 VDD VDD sg13_hv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.4u"])
    assert c["gate_ff"] == pytest.approx(4.65 * 1 * 0.45 + 4.972 * 0.8 * 0.4)
    assert c["junction_ff"] == 0.0 and c["wiring_ff"] == 0.0


def test_an_nmos_drain_junction_shrinks_as_the_net_rises():
    line = "X0 rbl__t0 RWL0 x0 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u"
    low, high = (capacitance([line], level=level)["junction_ff"] for level in (1.0, 2.5))
    assert high < low
    assert high == pytest.approx(junction_by_hand("sg13_hv_nmos", 0.34, 2.68, 2.5))


def test_a_pmos_source_junction_is_biased_by_vdd_minus_the_level():
    line = "X1 VDD PRE_N rbl__t1 VDD sg13_hv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.4u"
    low, high = (capacitance([line], vdd=3.3, level=level)["junction_ff"] for level in (1.0, 2.5))
    assert high > low
    assert low == pytest.approx(junction_by_hand("sg13_hv_pmos", 0.272, 2.28, 3.3 - 1.0))


def test_the_total_of_a_small_netlist_matches_a_hand_figure():
    vdd, level = 3.3, 2.4
    c = capacitance(["* rbl of two cells, the precharge and the sense inverter",
                     ".subckt column RWL0 RWL1 PRE_N DOUT VDD VSS",
                     "X0 rbl__t0 RWL0 x0 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u",
                     "X1 rbl__t1 RWL1 x1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u",
                     "X2 VDD PRE_N rbl__t2 VDD sg13_hv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.4u",
                     GATE,
                     "X4 x0 sn0 VSS VSS sg13_hv_nmos ad=0.125p pd=1.25u as=0.34p ps=2.68u w=1u l=1.5u",
                     "Cw0 rbl__t0 VSS 12f",
                     "Cw1 rbl__t1 DOUT 0.5f",
                     "Cw2 rbl__t0 rbl__t1 4f",
                     "Rw0 rbl__t0 rbl__t1 20.1",
                     ".ends column"], vdd=vdd, level=level)

    # Work the total out from the JUNCTION table: two NMOS drains at 2.4 V, a PMOS source at 0.9 V
    wiring = 12.0 + 0.5
    gate = 4.65 * 1.0 * 0.45
    nmos = 0.34 * 0.85856 * (1 + 2.4 / 0.74373) ** -0.27424 + 2.68 * 0.024557 * (1 + 2.4 / 1.597) ** -0.16571
    pmos = 0.272 * 0.8095 * (1 + 0.9 / 0.72606) ** -0.33078 + 2.28 * 0.042583 * (1 + 0.9 / 0.69819) ** -0.22409
    print(f"C_RBL by hand: {wiring} + {gate:.4f} + 2 x {nmos:.4f} + {pmos:.4f} fF")
    assert c["total_ff"] == pytest.approx(wiring + gate + 2 * nmos + pmos, rel=1e-9)
    assert c["junction_ff"] == pytest.approx(2 * nmos + pmos, rel=1e-9)


@pytest.mark.parametrize("lines, says", [
    ([GATE, "X1 rbl__t1 RWL1 x1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u"], "without w and l"),
    ([GATE, "X1 rbl__t1 RWL1 x1 VSS sg13_hv_nmos as=0.125p ps=1.25u w=1u l=0.45u"], "without ad and pd"),
    ([GATE, "X1 x1 RWL1 rbl__t1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p w=1u l=0.45u"], "without as and ps"),
    (["X1 x1 RWL1 x2 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u", "Cw0 rbl VSS 1f"],
     "no device touches net rbl"),
    ([GATE, "Cw0 rbl__t0 VSS"], "capacitor line without a value"),
    ([GATE, "Cw0 rbl__t0 VSS 1.2.3f"], "bad number '1.2.3f'"),
])
def test_a_bad_netlist_fails(lines, says):
    with pytest.raises(BenchError, match=says):
        capacitance(lines)


def test_a_device_off_the_net_needs_no_junction_areas():
    c = capacitance([GATE, "X1 x1 RWL1 x2 VSS sg13_hv_nmos w=1u l=0.45u"])
    assert c["junction_ff"] == 0.0


# Read access by hand

def test_read_by_hand_of_a_known_case():
    assert read_by_hand(30.0, 3.3, 1.65, 50.0) == pytest.approx(0.99)


@pytest.mark.parametrize("i_ua, vm, says", [
    (0.0, 1.65, "read current 0.0 uA is not positive"),
    (-5.0, 1.65, "not positive"),
    (50.0, 0.0, "does not lie between 0 and VDD"),
    (50.0, 3.3, "does not lie between 0 and VDD"),
    (50.0, 3.5, "does not lie between 0 and VDD"),
])
def test_read_by_hand_refuses_a_bad_current_or_vm(i_ua, vm, says):
    with pytest.raises(BenchError, match=says):
        read_by_hand(30.0, 3.3, vm, i_ua)


# Hand report: the column's RBL, and the deck's VM replica with a port named RBL

COLUMN = """* The cells of bench column_read
* column, extracted by Magic
.subckt column RWL0 PRE_N DOUT VDD VSS
X0 rbl__t0 RWL0 x0 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u pre_layout=0
X1 DOUT rbl__t1 VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw0 rbl__t0 VSS 25f
Rw0 rbl__t0 rbl__t1 15.2
.ends column
"""
REPLICA = """
* sense_inv, extracted by Magic
.subckt sense_inv RBL DOUT VDD VSS
X0 VDD RBL DOUT VDD sg13_hv_pmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.4u pre_layout=0
X1 DOUT RBL VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw3 RBL VDD 4.4387e-16
.ends sense_inv
"""
VM = 1.5
I_UA = 40.0


@pytest.fixture(scope="module")
def cox():
    grid = Grid.load(TECH)
    return {dev: grid.device(dev).cox_ff_um2 for dev in JUNCTION}


def hand_study(root, read_ns, bound=0, netlist=COLUMN):
    folder = root / "extracted" / "column_read" / "tt"
    folder.mkdir(parents=True)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    (folder / "post.log").write_text(f"read_ns = {read_ns} ns\nread_bound = {bound} flag\nmargin1_v = 1.4 V\n"
                                     f"vm_v = {VM} V\niread_ua = {I_UA} uA\n")
    return root


def column_by_hand(cox):
    """C_RBL (fF) and access (ns) of COLUMN, RBL at the mean of VDD and VM."""
    total = net_capacitance(COLUMN, "rbl", cox, 3.3, (3.3 + VM) / 2)["total_ff"]
    return total, read_by_hand(total, 3.3, VM, I_UA)


def test_hand_report_holds_the_total_and_the_ratio(tmp_path, cox):
    total, hand = column_by_hand(cox)
    text = study.hand_report(hand_study(tmp_path, f"{1.25 * hand:.6g}"))
    print(text)
    assert f"| C_RBL, total | {total:.2f} fF |" in text
    assert f"| C_RBL x dV / I_read | {hand:.3f} ns |" in text
    assert "| simulated / hand | 1.25 |" in text
    assert "factor of 2" not in text


def test_hand_report_leaves_out_the_vm_replica(tmp_path, cox):
    total, _ = column_by_hand(cox)
    assert total == pytest.approx(25.0 + cox["sg13_hv_nmos"] * 0.45
                                  + junction_by_hand("sg13_hv_nmos", 0.34, 2.68, (3.3 + VM) / 2))
    text = study.hand_report(hand_study(tmp_path, 1.0, netlist=COLUMN + REPLICA))
    assert f"| C_RBL, total | {total:.2f} fF |" in text


@pytest.mark.parametrize("ratio, differ", [(2.02, True), (1.98, False), (0.51, False), (0.49, True)])
def test_hand_report_says_when_the_two_differ_by_more_than_a_factor_of_2(tmp_path, cox, ratio, differ):
    _, hand = column_by_hand(cox)
    text = study.hand_report(hand_study(tmp_path, f"{ratio * hand:.6g}"))
    assert f"| simulated / hand | {ratio:.2f} |" in text
    assert ("The two differ by more than a factor of 2." in text) == differ


def test_hand_report_says_so_for_a_simulated_access_that_is_a_bound(tmp_path):
    text = study.hand_report(hand_study(tmp_path, 20.0, bound=1))
    assert "| read access, simulated | >= 20.00 ns |" in text
    assert "The two differ by more than a factor of 2." in text


def test_hand_report_without_the_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist .*extracted/column_read/tt/cells.spice"):
        study.hand_report(hand_study(tmp_path, 1.0, netlist=None))


def test_hand_report_without_a_column_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError, match="holds no column subcircuit"):
        study.hand_report(hand_study(tmp_path, 1.0, netlist=REPLICA))


def test_hand_report_without_post_log_fails_naming_the_folder(tmp_path):
    (hand_study(tmp_path, 1.0) / "extracted" / "column_read" / "tt" / "post.log").unlink()
    with pytest.raises(BenchError, match="column_read/tt: no post.log"):
        study.hand_report(tmp_path)


# Study folders

def test_a_new_study_folder_is_made_and_returned(tmp_path):
    assert results.new_folder(tmp_path / "s1") == (tmp_path / "s1").resolve()
    assert (tmp_path / "s1").is_dir()


def test_a_study_folder_that_holds_files_is_refused(tmp_path):
    (tmp_path / "old.csv").write_text("")
    with pytest.raises(BenchError, match="is not empty"):
        results.new_folder(tmp_path)


def test_a_study_folder_inside_the_repository_is_refused():
    inside = results.REPO / "build" / "no_such_study"
    with pytest.raises(BenchError, match="is inside the repository"):
        results.new_folder(inside)
    assert not inside.exists()
