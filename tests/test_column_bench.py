"""Column bench figure tests."""
import math
import re
from pathlib import Path

import pytest

from conftest import write_dat
from linret.cells.gc3t import Gc3tParams
from linret.ngspice import BenchError, read_columns
from linret.post import column

ROOT = Path(__file__).resolve().parents[1]
RECORD = Gc3tParams()
VDD = 3.0
W, L = RECORD.w_write, RECORD.l_write
LIMIT = 100e-9 * W / L
LEVEL = 1.9
LN10 = math.log(10)


def exponential(at, slope, rising, start, stop, step=0.005):
    """A weak-inversion current of MW through 100 nA x W/L at `at` V."""
    levels = [start + k * step for k in range(round((stop - start) / step) + 1)]
    sign = 1 if rising else -1
    return levels, [LIMIT * math.exp(sign * (v - at) / slope) for v in levels]


def word_line(t, starts, width, edge=0.5e-9):
    """Pulses that leave VSS at each start, 0.5 ns edges, `width` from 50 % to 50 %."""
    wave = []
    for now in t:
        level = 0.0
        for start in starts:
            if start <= now < start + edge:
                level = VDD * (now - start) / edge
            elif start + edge <= now < start + width:
                level = VDD
            elif start + width <= now < start + width + edge:
                level = VDD * (1 - (now - start - width) / edge)
        wave.append(level)
    return wave


def grid(stop, step):
    return [k * step for k in range(round(stop / step) + 1)]


# Write bench: WWL pulses leave VSS at 5 (all 0), then the row's 1 and its 0, as write.sp drives them

WRITE_STARTS = {0: (5e-9, 25e-9, 45e-9), 15: (5e-9, 65e-9, 85e-9)}


def stored_node(t, one, zero, level=LEVEL, tau_one=1e-9, tau_zero=0.2e-9, droop=0.02):
    """SN of one row: 0 until its 1's WWL rise, charged toward `level`, down by `droop` over the 2 ns
    after WWL falls, then discharged from its 0's WWL rise."""
    one_rise, one_fall, zero_rise = one + 0.25e-9, one + 10.25e-9, zero + 0.25e-9
    at_fall = level * (1 - math.exp(-(one_fall - one_rise) / tau_one))
    kept = at_fall - droop

    def value(now):
        if now <= one_rise:
            return 0.0
        if now <= one_fall:
            return level * (1 - math.exp(-(now - one_rise) / tau_one))
        if now <= one_fall + 2e-9:
            return at_fall - droop * (now - one_fall) / 2e-9
        if now <= zero_rise:
            return kept
        return kept * math.exp(-(now - zero_rise) / tau_zero)
    return [value(now) for now in t]


def write_folder(folder, row0=None, row15=None, level=LEVEL, sn_dc=2.5, vt0=0.5, vt_biased=0.78, pulses=None):
    """A run folder of write.sp; row0 and row15 take stored_node's keywords."""
    source, current = exponential(level, 0.08, False, 1.5, 3.0)
    write_dat(folder / "sweep.dat", {"v-sweep": source, "id_mw": current})
    gate, current = exponential(vt0, 0.08, True, 0.0, 3.0)
    write_dat(folder / "vth0.dat", {"v-sweep": gate, "id_mw": current})
    gate, current = exponential(vt_biased + 1.0, 0.08, True, 0.0, 3.0)
    write_dat(folder / "vth1.dat", {"v-sweep": gate, "id_mw": current})
    # SN's current falls through zero at sn_dc
    levels = [1.5 + v for v in grid(1.5, 0.001)]
    write_dat(folder / "balance.dat", {"v-sweep": levels, "i_sn": [1e-13 * (sn_dc - v) for v in levels]})

    t = grid(100e-9, 0.05e-9)
    starts = {**WRITE_STARTS, **(pulses or {})}
    nodes = {row: stored_node(t, WRITE_STARTS[row][1], WRITE_STARTS[row][2], level, **(keywords or {}))
             for row, keywords in ((0, row0), (15, row15))}
    write_dat(folder / "write.dat", {"time": t, "v(wwl0)": word_line(t, starts[0], 10e-9),
                                     "v(wwl15)": word_line(t, starts[15], 10e-9),
                                     "sn0": nodes[0], "sn15": nodes[15]})
    return folder


def write_values(folder):
    return {name: value for name, (value, _) in column.write_figures(folder, VDD, W, L).items()}


def test_write_figures_of_a_plain_run(tmp_path):
    f = write_values(write_folder(tmp_path))
    assert f["level1_v"] == pytest.approx(LEVEL, abs=1e-9)
    assert f["write1_ns"] == pytest.approx(LN10, abs=0.01) and f["wbound1"] == 0.0
    assert f["write0_ns"] == pytest.approx(0.2 * LN10, abs=0.01) and f["wbound0"] == 0.0
    assert (f["write_ns"], f["write_bound"]) == (f["write1_ns"], 0.0)
    assert f["sn_dc1_v"] == pytest.approx(2.5, abs=1e-9)
    assert f["vt0_v"] == pytest.approx(0.5, abs=1e-6) and f["vt_vsb1_v"] == pytest.approx(0.78, abs=1e-6)
    assert f["gamma"] == pytest.approx(0.28 / (math.sqrt(1.8) - math.sqrt(0.8)), abs=1e-5)


def test_sn_at_the_fall_and_2_ns_after_it_are_the_levels_in_the_wave(tmp_path):
    # Row 15 ends lower than row 0, so it sets both figures
    f = write_values(write_folder(tmp_path, row0={"droop": 0.01}, row15={"tau_one": 2e-9, "droop": 0.05}))
    at_fall = LEVEL * (1 - math.exp(-5))
    assert f["sn_fall1_v"] == pytest.approx(at_fall, abs=1e-4)
    assert f["sn_end1_v"] == pytest.approx(at_fall - 0.05, abs=1e-4)
    assert f["reach_dc1_pct"] == pytest.approx(at_fall / 2.5 * 100, abs=0.01)


def test_a_write_reaching_90_percent_just_before_the_wwl_fall_is_a_crossing(tmp_path):
    f = write_values(write_folder(tmp_path, row0={"tau_one": 9.9e-9 / LN10}))
    assert f["write1_ns"] == pytest.approx(9.9, abs=0.01) and f["wbound1"] == 0.0
    assert (f["write_ns"], f["write_bound"]) == (f["write1_ns"], 0.0)


def test_a_write_reaching_90_percent_just_after_the_wwl_fall_is_a_lower_bound(tmp_path):
    f = write_values(write_folder(tmp_path, row0={"tau_one": 10.1e-9 / LN10}))
    assert f["write1_ns"] == pytest.approx(10.0, abs=1e-6) and f["wbound1"] == 1.0
    assert (f["write_ns"], f["write_bound"]) == (f["write1_ns"], 1.0)


@pytest.mark.parametrize("tau0, tau15, slower", [(2e-9, 1e-9, 2.0), (1e-9, 2e-9, 2.0)])
def test_the_slower_row_sets_the_write_of_a_1(tmp_path, tau0, tau15, slower):
    f = write_values(write_folder(tmp_path, row0={"tau_one": tau0}, row15={"tau_one": tau15}))
    assert f["write1_ns"] == pytest.approx(slower * LN10, abs=0.01)


@pytest.mark.parametrize("tau0, tau15, slower", [(0.4e-9, 0.2e-9, 0.4), (0.2e-9, 0.4e-9, 0.4)])
def test_the_slower_row_sets_the_write_of_a_0(tmp_path, tau0, tau15, slower):
    f = write_values(write_folder(tmp_path, row0={"tau_zero": tau0}, row15={"tau_zero": tau15}))
    assert f["write0_ns"] == pytest.approx(slower * LN10, abs=0.01)


@pytest.mark.parametrize("tau_one, tau_zero, edge", [(1e-9, 0.2e-9, "write1_ns"), (0.2e-9, 1e-9, "write0_ns")])
def test_the_slower_edge_sets_the_write_time(tmp_path, tau_one, tau_zero, edge):
    keywords = {"tau_one": tau_one, "tau_zero": tau_zero}
    f = write_values(write_folder(tmp_path, row0=keywords, row15=keywords))
    assert f["write_ns"] == f[edge] == pytest.approx(1.0 * LN10, abs=0.01)


def test_a_write_level_sweep_without_a_crossing_fails_the_run_with_one_line(tmp_path, capsys):
    write_folder(tmp_path, level=3.2)
    assert column.main(["write", str(tmp_path), "--vdd", "3"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and "never falls through" in err


@pytest.mark.parametrize("name", ["sweep.dat", "balance.dat", "vth0.dat", "vth1.dat", "write.dat"])
def test_a_missing_write_file_fails(tmp_path, name):
    (write_folder(tmp_path) / name).unlink()
    with pytest.raises(BenchError, match=f"no data file .*{re.escape(name)}"):
        column.write_figures(tmp_path, VDD, W, L)


def test_a_garbled_value_fails(tmp_path):
    path = write_folder(tmp_path) / "write.dat"
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[3] = "1.2.3"
    lines[100] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="write.dat, line 101: a value is not a number"):
        column.write_figures(tmp_path, VDD, W, L)


def test_a_missing_column_fails(tmp_path):
    path = write_folder(tmp_path) / "write.dat"
    path.write_text(path.read_text().replace("sn15", "sn14", 1))
    with pytest.raises(BenchError, match="no column sn15"):
        column.write_figures(tmp_path, VDD, W, L)


@pytest.mark.parametrize("starts, count", [((5e-9, 65e-9), 2), ((5e-9, 30e-9, 65e-9, 85e-9), 4)])
def test_a_wrong_number_of_wwl_pulses_fails(tmp_path, starts, count):
    write_folder(tmp_path, pulses={15: starts})
    with pytest.raises(BenchError, match=f"WWL15 has {count} pulses, not 3"):
        column.write_figures(tmp_path, VDD, W, L)


@pytest.mark.parametrize("sn_dc", [0.0, -0.1])
def test_a_dc_level_at_or_below_the_initial_sn_fails(tmp_path, sn_dc):
    # Three points, so that the balance falls exactly on SN's initial 0 V
    write_dat(write_folder(tmp_path) / "balance.dat", {"v-sweep": [-1.0, sn_dc, 1.0], "i_sn": [1e-13, 0.0, -1e-13]})
    with pytest.raises(BenchError, match="DC level of a 1.*is not above row 0's initial"):
        column.write_figures(tmp_path, VDD, W, L)


def test_the_balance_is_the_first_fall_of_the_sn_current_through_zero():
    v = [2.0, 2.1, 2.2, 2.3, 2.4]
    assert column.balance_level(v, [3e-15, 1e-15, -1e-15, 1e-15, -1e-15]) == pytest.approx(2.15)
    with pytest.raises(BenchError, match="never changes sign"):
        column.balance_level(v, [-1e-15, 1e-15, 2e-15, 3e-15, 4e-15])


@pytest.mark.parametrize("v, i, says", [
    ([2.0, 2.0, 2.1], [1e-15, 0.0, -1e-15], "does not rise"),
    ([2.0, 2.1], [1e-15], "as many currents"),
])
def test_a_garbled_balance_sweep_fails(v, i, says):
    with pytest.raises(BenchError, match=says):
        column.balance_level(v, i)


# Read bench: RWL pulses leave VSS at 41 and 181 (row 0), 111 and 251 (row 15), as read.sp drives them

READ_STARTS = ((41e-9, "v(rwl0)"), (111e-9, "v(rwl15)"), (181e-9, "v(rwl0)"), (251e-9, "v(rwl15)"))
VM = 1.5
STAMPS = ("1000.25", "1004.75")


def read_folder(folder, accesses=(0.5, 0.6, None, None), bitlines=(0.3, 0.4, 2.8, 2.7), width=24e-9,
                stop=280e-9):
    """A run folder of read.sp. DOUT of each read rises `access` ns after RWL's 50 % point (None: it stays
    low) and falls 26 ns after RWL leaves VSS; RBL holds the read's level from then to 25 ns later."""
    t = grid(stop, 0.1e-9)
    dout, rbl = [0.0] * len(t), [VDD] * len(t)
    for (start, _), access, bitline in zip(READ_STARTS, accesses, bitlines):
        for k, now in enumerate(t):
            if start <= now <= start + 25e-9:
                rbl[k] = bitline
            if access is not None and now < start + 26e-9:
                # A 0.4 ns ramp through VDD/2 at the access
                share = (now - start - 0.25e-9 - access * 1e-9) / 0.4e-9 + 0.5
                dout[k] = max(dout[k], VDD * min(max(share, 0.0), 1.0))
    lines = {name: word_line(t, [s for s, n in READ_STARTS if n == name], width) for name in ("v(rwl0)", "v(rwl15)")}
    write_dat(folder / "read.dat", {"time": t, **lines, "v(pre_n)": [0.0] * len(t), "v(dout)": dout, "rbl": rbl,
                                    "v(vm)": [VM] * len(t)})
    sweep = grid(VDD, 0.005)
    write_dat(folder / "iread.dat", {"v-sweep": sweep, "i_read": [20e-6 * v for v in sweep]})
    write_vtc(folder, VM)
    for name, stamp in zip(("wall_start.txt", "wall_stop.txt"), STAMPS):
        (folder / name).write_text(stamp + "\n")
    return folder


def write_vtc(folder, vm, gain=20.0):
    """The transfer curve of an inverter with its switching point at `vm`, swept in 1 mV steps."""
    vin = grid(VDD, 0.001)
    write_dat(folder / "vtc.dat", {"v-sweep": vin,
                                   "vt_out": [min(VDD, max(0.0, vm - gain * (v - vm))) for v in vin]})


def read_values(folder):
    return {name: value for name, (value, _) in column.read_figures(folder, VDD).items()}


def test_read_figures_of_a_plain_run(tmp_path):
    f = read_values(read_folder(tmp_path))
    assert f["read_ns"] == pytest.approx(0.6, abs=1e-6) and f["read_bound"] == 0.0
    assert f["margin1_v"] == pytest.approx(VM - 0.4) and f["margin0_v"] == pytest.approx(2.7 - VM)
    assert f["vm_v"] == VM and f["read_errors"] == 0.0
    assert f["vm_vtc_v"] == pytest.approx(VM, abs=1e-9)
    # 20 uA/V averaged from VM to VDD
    assert f["iread_ua"] == pytest.approx(20 * (VM + VDD) / 2)
    assert f["step_s_per_ns"] == pytest.approx(4.5 / 280)


@pytest.mark.parametrize("vm", [1.2, 1.8])
def test_vm_from_the_transfer_curve_is_where_the_output_falls_through_the_input(tmp_path, vm):
    write_vtc(tmp_path, vm)
    curve = read_columns(tmp_path / "vtc.dat", ["v-sweep", "vt_out"])
    assert column.transfer_vm(curve["v-sweep"], curve["vt_out"]) == pytest.approx(vm, abs=1e-9)


@pytest.mark.parametrize("vin, vout, says", [
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], "never falls through"),
    ([0.0, 1.0, 2.0], [3.0, 3.0, 2.5], "never falls through"),
    ([0.0, 0.0, 2.0], [3.0, 1.0, 0.0], "does not rise"),
    ([0.0, 1.0], [3.0], "as many outputs"),
])
def test_a_transfer_curve_without_a_crossing_or_garbled_fails(vin, vout, says):
    with pytest.raises(BenchError, match=says):
        column.transfer_vm(vin, vout)


def test_a_missing_transfer_curve_fails(tmp_path):
    (read_folder(tmp_path) / "vtc.dat").unlink()
    with pytest.raises(BenchError, match="no data file .*vtc.dat"):
        read_values(tmp_path)


def test_a_dout_crossing_just_inside_20_ns_is_the_access(tmp_path):
    f = read_values(read_folder(tmp_path, accesses=(19.9, 0.6, None, None)))
    assert f["read_ns"] == pytest.approx(19.9, abs=1e-6) and f["read_bound"] == 0.0
    assert f["read_errors"] == 0.0


def test_a_dout_crossing_just_past_20_ns_is_a_bound_and_an_error(tmp_path):
    f = read_values(read_folder(tmp_path, accesses=(0.5, 20.1, None, None)))
    assert (f["read_ns"], f["read_bound"]) == (20.0, 1.0)
    assert f["read_errors"] == 1.0


@pytest.mark.parametrize("accesses, greatest", [((1.2, 0.5, None, None), 1.2), ((0.5, 1.2, None, None), 1.2)])
def test_the_slower_read_sets_the_access(tmp_path, accesses, greatest):
    f = read_values(read_folder(tmp_path, accesses=accesses))
    assert f["read_ns"] == pytest.approx(greatest, abs=1e-6)


@pytest.mark.parametrize("bitlines, margin1, margin0", [
    ((0.3, 0.5, 2.8, 2.6), VM - 0.5, 2.6 - VM),
    ((0.5, 0.3, 2.6, 2.8), VM - 0.5, 2.6 - VM),
])
def test_the_least_margin_of_each_value_is_taken(tmp_path, bitlines, margin1, margin0):
    f = read_values(read_folder(tmp_path, bitlines=bitlines))
    assert f["margin1_v"] == pytest.approx(margin1) and f["margin0_v"] == pytest.approx(margin0)


def test_a_0_read_with_dout_high_at_the_sampling_instant_is_an_error(tmp_path):
    f = read_values(read_folder(tmp_path, accesses=(0.5, 0.6, None, 3.0)))
    assert f["read_errors"] == 1.0


def test_a_missing_iread_file_fails(tmp_path):
    (read_folder(tmp_path) / "iread.dat").unlink()
    with pytest.raises(BenchError, match="no data file .*iread.dat"):
        column.read_figures(tmp_path, VDD)


@pytest.mark.parametrize("name, text, says", [
    ("wall_start.txt", None, "no wall-clock stamp .*wall_start.txt"),
    ("wall_stop.txt", None, "no wall-clock stamp .*wall_stop.txt"),
    ("wall_stop.txt", "Thu 1 Jan\n", "wall_stop.txt holds no number"),
    ("wall_start.txt", "", "wall_start.txt holds no number"),
    ("wall_stop.txt", "999.0\n", "stops before it starts"),
])
def test_a_missing_or_garbled_wall_clock_stamp_fails(tmp_path, name, text, says):
    path = read_folder(tmp_path) / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(BenchError, match=says):
        column.read_figures(tmp_path, VDD)


def test_a_read_sampled_past_the_end_of_the_data_fails(tmp_path):
    # Short RWL pulses, so that the last one falls within the data
    read_folder(tmp_path, width=5e-9, stop=265e-9)
    with pytest.raises(BenchError, match="read at 251.250 ns ends before its sampling instant"):
        column.read_figures(tmp_path, VDD)


def test_mean_current_of_a_linear_current():
    v = grid(3.0, 0.1)
    assert column.mean_current(v, [2e-6 + 4e-6 * x for x in v], 1.25, 3.0) == pytest.approx(2e-6 + 4e-6 * 2.125)


@pytest.mark.parametrize("low, high", [(-0.1, 2.0), (1.0, 3.1), (-0.1, 3.1)])
def test_mean_current_outside_the_sweep_fails(low, high):
    v = grid(3.0, 0.1)
    with pytest.raises(BenchError, match="outside"):
        column.mean_current(v, [1e-6] * len(v), low, high)


def test_mean_current_without_a_swing_fails():
    with pytest.raises(BenchError, match="no swing"):
        column.mean_current([0.0, 3.0], [0.0, 1.0], 2.0, 2.0)


# Hold bench: hold.sp's log, with the holds that it sweeps

HOLDS = (-0.5, -0.4, -0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.75, 1, 1.5, 2)
REFERENCE = 1.95


def hold_log(losses, holds=HOLDS):
    """run.log text: {fall: {hold: loss in V}}, the 10 ns reference first at every fall."""
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * run"]
    for fall, by_hold in losses.items():
        lines.append(f"hold_point {fall:g} 10 {REFERENCE:.6g}")
        lines += [f"hold_point {fall:g} {h:g} {REFERENCE - by_hold.get(h, 0.0):.6g}" for h in holds]
        lines.append("Reset re-loads circuit * run")
    return "\n".join(lines) + "\n"


def hold_values(folder, text):
    (folder / "run.log").write_text(text)
    return {name: value for name, (value, _) in column.hold_figures(folder).items()}


def failing_below(hold, loss=0.05):
    """Losses that fail every hold shorter than `hold`."""
    return {h: loss for h in HOLDS if h < hold}


def test_hold_figures_of_a_plain_run(tmp_path):
    f = hold_values(tmp_path, hold_log({0.5: failing_below(-0.3), 2: failing_below(0.1)}))
    assert f == {"hold_ns": 0.1, "hold_below_sweep": 0.0, "hold_fall0p5_ns": -0.3, "loss_fall0p5_mv": 0.0,
                 "hold_fall2_ns": 0.1, "loss_fall2_mv": 0.0}


@pytest.mark.parametrize("loss, least", [(0.0099, -0.2), (0.0101, -0.1)])
def test_a_loss_of_10_mv_is_the_limit(tmp_path, loss, least):
    losses = {**failing_below(-0.2), -0.2: loss}
    f = hold_values(tmp_path, hold_log({0.5: losses, 2: losses}))
    assert f["hold_ns"] == least
    if least == -0.2:
        assert f["loss_fall0p5_mv"] == pytest.approx(9.9, abs=1e-6)


@pytest.mark.parametrize("falls", [{0.5: -0.3, 2: 0.2}, {0.5: 0.2, 2: -0.3}, {2: 0.2, 0.5: -0.3}])
def test_the_greater_hold_of_the_two_falls_is_taken(tmp_path, falls):
    f = hold_values(tmp_path, hold_log({fall: failing_below(hold) for fall, hold in falls.items()}))
    assert f["hold_ns"] == 0.2


def test_a_hold_that_fails_between_two_that_pass_sets_the_hold_above_it(tmp_path):
    losses = {**failing_below(-0.3), 0.3: 0.02}
    f = hold_values(tmp_path, hold_log({0.5: losses, 2: losses}))
    assert f["hold_ns"] == 0.4 and f["hold_below_sweep"] == 0.0


def test_a_least_hold_at_the_shortest_swept_sets_hold_below_sweep(tmp_path):
    f = hold_values(tmp_path, hold_log({0.5: {}, 2: failing_below(-0.4)}))
    assert (f["hold_ns"], f["hold_below_sweep"]) == (-0.4, 0.0)
    f = hold_values(tmp_path, hold_log({0.5: {}, 2: {}}))
    assert (f["hold_ns"], f["hold_below_sweep"]) == (-0.5, 1.0)


@pytest.mark.parametrize("text, says", [
    (hold_log({0.5: {}}).replace("hold_point 0.5 10 ", "hold_point 0.5 9 "), "no 10 ns reference"),
    (hold_log({0.5: {}}) + "hold_point 0.5 2 $&snh\n", "garbled hold line"),
    (hold_log({0.5: {}}) + "hold_point 0.5 2\n", "garbled hold line"),
    (hold_log({0.5: {}}) + "hold_point 0.5 2 1.95\n", "hold 2 ns at a 0.5 ns fall is printed twice"),
    ("Circuit: * run\nsnh = 1.95\n", "no hold_point line"),
    (hold_log({0.5: {}}, holds=(0,)), "fewer than two holds"),
    (hold_log({0.5: failing_below(3)}), "even a 2 ns hold loses 50.0 mV"),
])
def test_a_bad_hold_log_fails(tmp_path, text, says):
    with pytest.raises(BenchError, match=says):
        hold_values(tmp_path, text)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        column.hold_figures(tmp_path)


def drive_folder(folder, vt0=0.6, delay=0.2e-9, fall=2e-9, hold=2e-9):
    """vth0.dat and drive.dat of hold.sp's last write: WWL0 rises at 15 ns and falls in `fall` with its
    50 % point at 25.25 ns; WE falls `hold` after that point and WBL `delay` after WE."""
    gate, current = exponential(vt0, 0.08, True, 0.0, 3.0)
    write_dat(folder / "vth0.dat", {"v-sweep": gate, "id_mw": current})
    t = grid(40e-9, 0.01e-9)
    mid = 25.25e-9

    def ramp(now, at, length):
        return VDD * min(max(0.5 - (now - at) / length, 0.0), 1.0)
    wwl = [0.0 if now < 15e-9 else VDD * min((now - 15e-9) / 0.5e-9, 1.0) if now < mid else ramp(now, mid, fall)
           for now in t]
    we = [ramp(now, mid + hold, 0.5e-9) if now > 10e-9 else VDD for now in t]
    wbl = [ramp(now, mid + hold + delay, 0.5e-9) if now > 10e-9 else VDD for now in t]
    write_dat(folder / "drive.dat", {"time": t, "v(wwl0)": wwl, "v(we)": we, "wbl": wbl})
    return folder


@pytest.mark.parametrize("vt0, delay, off", [(0.6, 0.2e-9, 0.6), (0.9, 0.2e-9, 0.4), (0.6, 0.5e-9, 0.6)])
def test_the_hold_by_hand_is_the_time_wwl_stays_above_the_threshold_less_the_driver_delay(tmp_path, vt0, delay, off):
    # WWL falls 1.5 V a ns, so it reaches vt0 (1.5 - vt0) / 1.5 ns after its 50 % point
    hand, mw_off, wdrv = column.hold_by_hand(drive_folder(tmp_path, vt0, delay), VDD, W, L)
    assert mw_off == pytest.approx(off, abs=0.011) and wdrv == pytest.approx(delay * 1e9, abs=0.011)
    assert hand == pytest.approx(off - delay * 1e9, abs=0.02)


def test_the_hand_figures_join_the_hold_figures_with_the_supply(tmp_path):
    drive_folder(tmp_path)
    (tmp_path / "run.log").write_text(hold_log({0.5: {}, 2: failing_below(0.1)}))
    f = {name: value for name, (value, _) in column.hold_figures(tmp_path, VDD, W, L).items()}
    assert f["hold_ns"] == 0.1 and f["hold_hand_ns"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("change, says", [
    ("vth0", "no data file .*vth0.dat"),
    ("drive", "no data file .*drive.dat"),
    ("flat_we", "WWL0 or WE does not fall"),
    ("flat_wbl", "WBL does not follow WE down"),
])
def test_a_missing_or_flat_drive_fails(tmp_path, change, says):
    drive_folder(tmp_path)
    if change in ("vth0", "drive"):
        (tmp_path / f"{change}.dat").unlink()
    else:
        wave = read_columns(tmp_path / "drive.dat", ["time", "v(wwl0)", "v(we)", "wbl"])
        wave["v(we)" if change == "flat_we" else "wbl"] = [VDD] * len(wave["time"])
        write_dat(tmp_path / "drive.dat", wave)
    with pytest.raises(BenchError, match=says):
        column.hold_by_hand(tmp_path, VDD, W, L)


# Command line

LINE = re.compile(r"^\w+ = -?\d+(\.\d+)?(e[+-]\d+)? \S+$")


@pytest.fixture
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return monkeypatch


@pytest.mark.parametrize("bench, make, arguments", [
    ("write", write_folder, ["--vdd", "3"]),
    ("read", read_folder, ["--vdd", "3"]),
    ("hold", lambda folder: (drive_folder(folder) / "run.log").write_text(hold_log({0.5: {}, 2: {}})),
     ["--vdd", "3"]),
])
def test_every_printed_line_is_a_name_a_number_and_a_unit(tmp_path, capsys, clean_environment, bench, make, arguments):
    make(tmp_path)
    assert column.main([bench, str(tmp_path), *arguments]) == 0
    out, err = capsys.readouterr()
    assert err == "" and out
    assert [line for line in out.splitlines() if not LINE.match(line)] == []


@pytest.mark.parametrize("bench, arguments, says", [
    ("write", ["--vdd", "3"], "no data file"),
    ("read", ["--vdd", "3"], "no data file"),
    ("hold", ["--vdd", "3"], "no log"),
])
def test_a_missing_folder_fails_with_one_line_naming_it(tmp_path, capsys, clean_environment, bench, arguments, says):
    missing = tmp_path / "none"
    assert column.main([bench, str(missing), *arguments]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1
    assert err.startswith(f"column {bench}: {missing}: ") and says in err


def test_a_missing_file_fails_with_one_line_naming_the_folder(tmp_path, capsys, clean_environment):
    (read_folder(tmp_path) / "iread.dat").unlink()
    assert column.main(["read", str(tmp_path), "--vdd", "3"]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and err.startswith(f"column read: {tmp_path}: no data file")


def test_the_folder_and_supply_come_from_the_environment(tmp_path, capsys, clean_environment):
    clean_environment.setenv("SIGNOFF_DIR", str(write_folder(tmp_path)))
    clean_environment.setenv("SIGNOFF_VDD", "3.0")
    assert column.main(["write"]) == 0
    assert "level1_v = 1.9 V" in capsys.readouterr().out


@pytest.mark.parametrize("vdd, says", [("3V", "supply '3V' is not a number"), (None, "no supply")])
def test_a_supply_that_is_not_a_number_or_missing_fails(tmp_path, capsys, clean_environment, vdd, says):
    if vdd is not None:
        clean_environment.setenv("SIGNOFF_VDD", vdd)
    assert column.main(["write", str(write_folder(tmp_path))]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and says in err


def test_no_folder_fails(capsys, clean_environment):
    assert column.main(["hold"]) == 1
    assert "no run folder" in capsys.readouterr().err


# Device sizes of the decks against the gc3t record

def deck_params(name):
    text = (ROOT / "benches" / "column" / name).read_text()
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params.update((k, float(v)) for k, v in re.findall(r"(\w+)=(\S+)", line))
    return params


SIZES = ("w_write", "l_write", "w_storage", "l_storage", "w_read", "l_read")


@pytest.mark.parametrize("deck, needed", [
    ("write.sp", ("w_write", "l_write")),
    ("read.sp", ("w_storage", "l_storage", "w_read", "l_read")),
])
def test_every_device_size_in_a_deck_is_the_record(deck, needed):
    params = deck_params(deck)
    assert set(needed) <= set(params)
    assert {k: v for k, v in params.items() if k in SIZES} == {k: getattr(RECORD, k) for k in SIZES if k in params}
