"""Write level and write time tests."""
import math

import pytest

from linret.ngspice import BenchError, Corner, read_columns, run_deck
from linret.post import write
from linret.post.bounded import Bounded
from linret.study import sizing
from linret.study.figures import write_time
from linret import gds
from linret.cells import gc3t

VDD = 3.0
W, L = 0.5, 0.9
LIMIT = 100e-9 * W / L


def exponential_sweep(level, slope=0.08, start=1.5, stop=3.0, step=0.005):
    """A weak-inversion drain current that falls through the threshold current at `level`."""
    n = round((stop - start) / step)
    source = [start + k * step for k in range(n + 1)]
    return source, [LIMIT * math.exp(-(v - level) / slope) for v in source]


# Write level: the MW sweep's crossing of 100 nA x W/L

def test_write_level_finds_the_crossing_of_an_exponential_current():
    source, current = exponential_sweep(1.9037)
    assert write.write_level(source, current, W, L) == pytest.approx(1.9037, abs=1e-9)


@pytest.mark.parametrize("level", [1.0, 3.5])
def test_a_sweep_with_no_crossing_fails(level):
    # Below the sweep the current never exceeds the limit; above it, it never falls through it.
    source, current = exponential_sweep(level)
    with pytest.raises(BenchError, match="never falls through"):
        write.write_level(source, current, W, L)


def test_a_crossing_just_inside_the_sweep_is_found_and_one_just_past_it_fails():
    source, current = exponential_sweep(2.999)
    assert write.write_level(source, current, W, L) == pytest.approx(2.999, abs=1e-9)
    source, current = exponential_sweep(3.001)
    with pytest.raises(BenchError, match="never falls through"):
        write.write_level(source, current, W, L)


def test_w_and_l_in_both_orders_give_different_levels():
    source, current = exponential_sweep(1.9)
    wide = write.write_level(source, current, L, W)
    narrow = write.write_level(source, current, W, L)
    # W/L of 1.8 asks 3.24 times the current of W/L 0.56, so its level is lower by slope x ln 3.24
    assert narrow - wide == pytest.approx(0.08 * math.log((L / W) / (W / L)), abs=1e-9)


@pytest.mark.parametrize("source, current, says", [
    ([1.0, 1.0, 1.1], [1e-6, 1e-7, 1e-8], "does not rise"),
    ([1.0, 1.1], [1e-6], "as many currents"),
    ([1.0], [1e-6], "as many currents"),
])
def test_a_garbled_sweep_fails(source, current, says):
    with pytest.raises(BenchError, match=says):
        write.write_level(source, current, W, L)


@pytest.mark.parametrize("w, l", [(0, 0.9), (0.5, -1)])
def test_a_device_without_size_fails(w, l):
    with pytest.raises(BenchError, match="MW of W"):
        write.threshold_current(w, l)


# Data files of wrdata

def test_read_columns_reads_named_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep id_mw\n 1.5 2e-6\n 1.505 1.9e-6\n")
    assert read_columns(path, ["id_mw"]) == {"id_mw": [2e-6, 1.9e-6]}


@pytest.mark.parametrize("text, says", [
    (None, "no data file"),
    ("", "is empty"),
    (" v-sweep other\n 1 2\n 2 3\n", "no column id_mw"),
    (" v-sweep id_mw\n 1 2\n 2 x\n", "line 3: a value is not a number"),
    (" v-sweep id_mw\n 1 2\n 2\n", "line 3: 1 values under 2 names"),
    (" v-sweep id_mw\n 1 2\n 2 nan\n", "not finite"),
    (" v-sweep id_mw\n 1 2\n", "fewer than two points"),
])
def test_a_missing_or_garbled_data_file_fails(tmp_path, text, says):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=says):
        read_columns(path, ["v-sweep", "id_mw"])


# Write time: 90 % of the swing to the level, from WWL's 50 % rise, within the pulse

def pulse(rise=30e-9, width=10e-9, edge=0.5e-9, step=0.05e-9, stop=50e-9, pulses=(0.0,)):
    """Time and a trapezoidal WWL with one pulse rising at `rise` and each rise in `pulses` before it."""
    t = [k * step for k in range(round(stop / step) + 1)]
    wwl = []
    for now in t:
        level = 0.0
        for start in list(pulses)[1:] + [rise]:
            if start <= now < start + edge:
                level = VDD * (now - start) / edge
            elif start + edge <= now < start + edge + width:
                level = VDD
            elif start + edge + width <= now < start + 2 * edge + width:
                level = VDD * (1 - (now - start - edge - width) / edge)
        wwl.append(level)
    return t, wwl


def charge(t, start, initial, level, tau):
    return [initial if now <= start else level + (initial - level) * math.exp(-(now - start) / tau) for now in t]


def test_a_write_that_crosses_within_the_pulse_gives_its_time():
    t, wwl = pulse()
    sn = charge(t, 30.25e-9, 0.0, 1.9, 1e-9)
    time, initial, target = write.write_edge(t, wwl, sn, VDD, 1.9, "0->1")
    # 50 % of WWL at 30.25 ns; 90 % of the swing 1 ns x ln 10 after it
    assert (time.bound, time.which) == (False, "0->1")
    assert time.value == pytest.approx(math.log(10), abs=0.01)
    assert (initial, target) == (0.0, pytest.approx(1.71))


def test_a_write_of_a_0_crosses_falling():
    t, wwl = pulse()
    sn = charge(t, 30.25e-9, 1.9, 0.0, 0.2e-9)
    time, _, target = write.write_edge(t, wwl, sn, VDD, 0.0, "1->0")
    assert time.value == pytest.approx(0.2 * math.log(10), abs=0.01) and not time.bound
    assert target == pytest.approx(0.19)


def test_a_write_not_crossed_when_wwl_falls_is_the_pulse_as_a_lower_bound():
    # SN would cross 90 % at 30.25 + 11.5 ns, past WWL's fall at 40.75 ns: the figure is the pulse, 10.5 ns
    t, wwl = pulse()
    sn = charge(t, 30.25e-9, 0.0, 1.9, 5e-9)
    time, _, _ = write.write_edge(t, wwl, sn, VDD, 1.9, "0->1")
    assert time == Bounded(pytest.approx(10.5, abs=0.01), True, "0->1")


def test_a_crossing_just_before_the_fall_counts_and_one_just_after_is_a_bound():
    t, wwl = pulse()
    tau_in = 10.3e-9 / math.log(10)
    tau_out = 10.7e-9 / math.log(10)
    inside, _, _ = write.write_edge(t, wwl, charge(t, 30.25e-9, 0.0, 1.9, tau_in), VDD, 1.9, "0->1")
    outside, _, _ = write.write_edge(t, wwl, charge(t, 30.25e-9, 0.0, 1.9, tau_out), VDD, 1.9, "0->1")
    assert inside.value == pytest.approx(10.3, abs=0.01) and not inside.bound
    assert outside.bound and outside.value == pytest.approx(10.5, abs=0.01)


def test_the_last_of_two_pulses_is_the_write():
    t, wwl = pulse(pulses=(0.0, 5e-9))
    start, rise, fall = write.word_line_pulse(t, wwl, VDD)
    assert rise == pytest.approx(30.25e-9) and fall == pytest.approx(40.75e-9)
    assert 15e-9 < start <= 30.001e-9


@pytest.mark.parametrize("wwl, says", [
    ([0.0] * 6, "never rises"),
    ([0.0, 0.0, 3.0, 3.0, 3.0, 3.0], "does not fall"),
    ([3.0, 1.0, 2.0, 3.0, 0.0, 0.0], "from VSS"),
])
def test_a_word_line_without_a_whole_pulse_fails(wwl, says):
    with pytest.raises(BenchError, match=says):
        write.word_line_pulse([k * 1e-9 for k in range(6)], wwl, VDD)


def test_a_write_starting_on_its_level_or_waveforms_of_unequal_length_fail():
    t, wwl = pulse()
    with pytest.raises(BenchError, match="on its write level"):
        write.write_edge(t, wwl, [1.9] * len(t), VDD, 1.9, "0->1")
    with pytest.raises(BenchError, match="differ in length"):
        write.write_edge(t, wwl[:-1], [0.0] * len(t), VDD, 1.9, "0->1")


# Hand calculations

def test_body_effect_and_level_by_hand_agree_with_a_constructed_device():
    vt0, gamma = 0.7, 0.5
    vt1 = vt0 + gamma * (math.sqrt(write.TWO_PHI_F + 1) - math.sqrt(write.TWO_PHI_F))
    assert write.body_effect(vt0, vt1, 1.0) == pytest.approx(gamma)
    level = write.level_by_hand(VDD, vt0, gamma)
    assert level == pytest.approx(VDD - vt0 - gamma * (math.sqrt(write.TWO_PHI_F + level) -
                                                       math.sqrt(write.TWO_PHI_F)), abs=1e-5)
    assert write.level_by_hand(VDD, vt0, 0.0) == pytest.approx(VDD - vt0)
    with pytest.raises(BenchError, match="not positive"):
        write.body_effect(vt0, vt1, 0.0)


def test_threshold_gate_crossing_and_none():
    gate = [0.0, 0.5, 1.0]
    assert write.threshold_gate(gate, [0.0, LIMIT / 2, LIMIT * 1.5], W, L) == pytest.approx(0.75)
    with pytest.raises(BenchError, match="never rises through"):
        write.threshold_gate(gate, [0.0, LIMIT / 4, LIMIT / 2], W, L)


def test_quasi_static_write_of_a_constant_current_is_c_dv_over_i():
    source = [k * 0.01 for k in range(301)]
    # 8 fF from 0.1 to 1.7 V at 10 uA: 1.28 ns
    assert write.quasi_static_ns(source, [10e-6] * 301, 8.0, 0.1, 1.7) == pytest.approx(1.28)
    with pytest.raises(BenchError, match="outside the sweep"):
        write.quasi_static_ns(source, [10e-6] * 301, 8.0, 0.1, 3.5)
    with pytest.raises(BenchError, match="no current"):
        write.quasi_static_ns(source, [0.0] * 301, 8.0, 0.1, 1.7)


# A run folder and the command line

def run_folder(tmp_path, level=1.9, tau=1e-9, sn_dc=2.8):
    tmp_path.mkdir(parents=True, exist_ok=True)
    source, current = exponential_sweep(level)
    (tmp_path / "sweep.dat").write_text(" v-sweep id_mw\n" + "".join(f" {v!r} {i!r}\n" for v, i in zip(source, current)))
    swept = [-0.5 + k * 0.001 for k in range(3501)]
    (tmp_path / "balance.dat").write_text(" v-sweep i_sn\n" + "".join(f" {v!r} {(sn_dc - v) * 1e-12!r}\n" for v in swept))
    t, wwl = pulse()
    one = charge(t, 30.25e-9, 0.0, level, tau)
    zero = charge(t, 30.25e-9, 1.9, 0.0, 0.2e-9)
    (tmp_path / "write.dat").write_text(" time v(wwl) v(xw1.sn) v(xw0.sn)\n" +
                                        "".join(f" {a!r} {b!r} {c!r} {d!r}\n" for a, b, c, d in zip(t, wwl, one, zero)))
    return tmp_path


def test_figures_of_a_run_folder_give_both_writes_and_the_slower_sets_write_time(tmp_path):
    f = {k: v for k, (v, _) in write.figures(run_folder(tmp_path), VDD, W, L).items()}
    assert f["sn_dc1"] == pytest.approx(2.8, abs=1e-6)
    assert f["level1"] == pytest.approx(1.9, abs=1e-9)
    assert f["write1"] == pytest.approx(math.log(10), abs=0.01) and f["wbound1"] == 0.0
    assert f["write0"] == pytest.approx(0.2 * math.log(10), abs=0.01) and f["wbound0"] == 0.0
    assert write_time(f) == Bounded(f["write1"], False, "0->1")
    assert 0 < f["reach_dc1"] < 100


def write_rows(cell, corner, wbound1):
    values = {"level1": 1.9, "sn_fall1": 1.89, "write1": 1.0, "wbound1": wbound1, "write0": 0.3, "wbound0": 0.0,
              "reach_dc1": 68.0, "sn_dc1": 2.84}
    return [[cell, "extracted", "write", corner.process, corner.vdd, corner.temp, k, v] for k, v in values.items()]


@pytest.mark.parametrize("wbound1, says", [(0.0, None), (1.0, None), (0.5, "flag wbound1 is 0.5")])
def test_the_write_table_reads_each_bound_flag_and_refuses_a_garbled_one(tmp_path, wbound1, says):
    path = tmp_path / "results.csv"
    sizing.write_results(path, [dict(zip(sizing.FIELDS, r)) for c in sizing.SLOW_WRITE
                                for r in write_rows("c", c, wbound1)])
    table = sizing.read_results(path)
    if says:
        with pytest.raises(BenchError, match=says):
            sizing.revised_write_rows(table, ["c"], [])
        return
    text = sizing.revised_write_rows(table, ["c"], [])
    # A write that did not cross within the pulse is a lower bound, which never meets the row
    assert ("**unmet**" in text) == (wbound1 == 1.0) and ("| >= 1.00 |" in text) == (wbound1 == 1.0)


def test_figures_refuse_a_dc_level_below_the_start_and_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="not above"):
        write.figures(run_folder(tmp_path / "low", sn_dc=-0.1), VDD, W, L)
    with pytest.raises(BenchError, match="never changes sign"):
        write.figures(run_folder(tmp_path / "high", sn_dc=3.5), VDD, W, L)
    folder = run_folder(tmp_path)
    (folder / "balance.dat").unlink()
    with pytest.raises(BenchError, match="no data file .*balance.dat"):
        write.figures(folder, VDD, W, L)
    folder = run_folder(tmp_path)
    (folder / "write.dat").unlink()
    with pytest.raises(BenchError, match="no data file"):
        write.figures(folder, VDD, W, L)


def test_the_command_line_prints_figures_or_one_error_line(tmp_path, capsys):
    assert write.main([str(run_folder(tmp_path)), "--vdd", "3", "--w", str(W), "--l", str(L)]) == 0
    assert "level1 = 1.9 V" in capsys.readouterr().out
    assert write.main([str(tmp_path / "none"), "--vdd", "3", "--w", str(W), "--l", str(L)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no data file" in err[0]


# The decks on the gc3t schematic at ss, 3.0 V, -40 degC

def test_write_deck_and_mw_curves_agree_with_the_hand_calculation(tmp_path, grid):
    record = gc3t.Gc3tParams()
    gds.write_views(gc3t.build(grid), grid, tmp_path / "build")
    netlist = tmp_path / "build" / "spice" / "gc3t.spice"
    corner = Corner("ss", 3.0, -40)
    params = dict(sizing.mw_params(record))
    expected, may_miss = sizing.DECKS["write"]
    run_deck(sizing.BENCHES / "write.sp", tmp_path / "write", corner, netlist, sizing.PERIPHERY, expected, may_miss,
             params)
    f = {k: v for k, (v, _) in write.figures(tmp_path / "write", 3.0, record.w_write, record.l_write).items()}
    sn_dc = f["sn_dc1"]
    # SN reaches the write level of a 1 well within the 10 ns pulse, and ends it close below that level
    assert 1.7 < f["level1"] < 2.1 and f["wbound1"] == 0 and f["write1"] < 5
    assert f["wbound0"] == 0 and f["write0"] < 1
    assert 0 < f["level1"] - f["sn_fall1"] < 0.1 and f["level1"] < sn_dc
    run_deck(sizing.BENCHES / "mw_dc.sp", tmp_path / "dc", corner, netlist, sizing.PERIPHERY, {}, (), params)
    dc = {k: v for k, (v, _) in write.dc_figures(tmp_path / "dc", record.w_write, record.l_write).items()}
    assert abs(write.level_by_hand(3.0, dc["vt0"], dc["gamma"]) - f["level1"]) < 0.05


# Two studies' write times side by side

def study_with(tmp_path, name, values):
    """A study folder whose results hold gc3t's write.sp and write_read.sp runs at ss, 3.0 V, -40 degC."""
    folder = tmp_path / name
    folder.mkdir()
    corner = Corner("ss", 3.0, -40)
    figures = {"write": {"write1": 1.0, "write0": 0.3, "wbound1": 0.0, "wbound0": 0.0},
               "write_read": {"write1": 15.0, "write0": 0.28, "write1_long": 9.97, "write1_1us": 1.7,
                              "wbound1": 1.0, "wbound0": 0.0, "lbound1": 1.0}}
    rows = []
    for deck, f in figures.items():
        f = dict(f, **values.get(deck, {}))
        rows += [{"cell": "gc3t", "netlist": "extracted", "deck": deck, "process": corner.process, "vdd": corner.vdd,
                  "temp": corner.temp, "figure": k, "value": v} for k, v in f.items()]
    sizing.write_results(folder / "results.csv", rows)
    return folder


@pytest.mark.parametrize("write0, misses", [(0.3029, 0), (0.3031, 1)])
def test_a_write_time_just_past_1_percent_is_a_miss(tmp_path, write0, misses):
    a = study_with(tmp_path, "a", {})
    b = study_with(tmp_path, "b", {"write": {"write0": write0}})
    text, found = sizing.compare_writes(a, b)
    assert len(found) == misses
    assert "2 runs of the write decks" in text
    if misses:
        assert found[0].startswith("write of gc3t (extracted) at ss_3V_m40C: write0 0.3 against 0.3031")


def test_the_greatest_difference_is_found_in_either_order(tmp_path):
    a = study_with(tmp_path, "a", {"write_read": {"write1_1us": 1.72}})
    b = study_with(tmp_path, "b", {"write_read": {"write1_1us": 1.70}})
    for first, second, sign in ((a, b, "-"), (b, a, "+")):
        text, found = sizing.compare_writes(first, second)
        assert f"| write_read | write1_1us | {sign}1.1" in text
        assert len(found) == 1 and "write1_1us" in found[0]


def test_a_bound_flag_that_differs_is_a_miss(tmp_path):
    a = study_with(tmp_path, "a", {})
    b = study_with(tmp_path, "b", {"write_read": {"lbound1": 0.0}})
    _, found = sizing.compare_writes(a, b)
    assert found == ["write_read of gc3t (extracted) at ss_3V_m40C: lbound1 is 1 against 0"]


def test_a_run_in_one_study_only_is_a_miss_and_a_garbled_file_fails(tmp_path):
    a = study_with(tmp_path, "a", {})
    b = tmp_path / "b"
    b.mkdir()
    text = (a / "results.csv").read_text().splitlines()
    (b / "results.csv").write_text("\n".join(l for l in text if ",write_read," not in l) + "\n")
    _, found = sizing.compare_writes(a, b)
    assert found == [f"write_read of gc3t (extracted) at ss_3V_m40C: only in {a}"]
    (b / "results.csv").write_text("\n".join(l for l in text if ",write_read," not in l and ",write," not in l) + "\n")
    with pytest.raises(BenchError, match="holds no run of the write decks"):
        sizing.compare_writes(a, b)
    (b / "results.csv").write_text(text[0] + "\ngc3t,extracted,write,ss,three,-40,write1,1.0\n")
    with pytest.raises(BenchError, match="line 2: garbled row"):
        sizing.compare_writes(a, b)
    (b / "results.csv").unlink()
    with pytest.raises(BenchError, match="no results file"):
        sizing.compare_writes(a, b)


def test_write_times_side_by_side_show_each_study_and_fail_on_a_missing_run(tmp_path):
    a = study_with(tmp_path, "a", {"write": {"write1": 1.25}})
    b = study_with(tmp_path, "b", {"write": {"write0": 0.5, "wbound0": 1.0}})
    text = sizing.beside_table([a, b], corner=Corner("ss", 3.0, -40))
    assert "| 0->1 ns, a | 0->1 ns, b | 1->0 ns, a | 1->0 ns, b |" in text
    assert "| gc3t | 1.250 | 1.000 | 0.300 | >= 0.500 |" in text
    with pytest.raises(BenchError, match="holds no write run at ss_3V_125C"):
        sizing.beside_table([a, b], corner=Corner("ss", 3.0, 125))
    text = (b / "results.csv").read_text().splitlines()
    (b / "results.csv").write_text("\n".join(l for l in text if ",write," not in l) + "\n")
    with pytest.raises(BenchError, match=r"no write run of gc3t \(extracted\) at ss_3V_m40C"):
        sizing.beside_table([a, b], corner=Corner("ss", 3.0, -40))
