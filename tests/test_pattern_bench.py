"""Pattern bench tests."""
import math
from pathlib import Path

import pytest

from conftest import write_dat
from linret.cells.gc3t import Gc3tParams
from linret.ngspice import BenchError
from linret.post import pattern
from linret.study import step_cap

ROOT = Path(__file__).resolve().parents[1]
RECORD = Gc3tParams()
VDD = 3.0
LEVEL = 1.9
VM = 1.5
LN10 = math.log(10)
ROWS = (0, 15)
NS = 1e-9


def ramp(now, start, low, high, edge=0.5 * NS):
    """A level that moves from low to high over `edge` from `start`."""
    if now <= start:
        return low
    if now >= start + edge:
        return high
    return low + (high - low) * (now - start) / edge


def line(t, pulses):
    """A word line from (start of rise, start of fall) pairs, 0.5 ns edges."""
    out = []
    for now in t:
        level = 0.0
        for rise, fall in pulses:
            if rise <= now <= fall + 0.5 * NS:
                level = ramp(now, rise, 0.0, VDD) if now < fall else ramp(now, fall, VDD, 0.0)
        out.append(level)
    return out


def run_folder(folder, tau=None, read_delay=None, flip=None, sweep_level=LEVEL):
    """A run folder of the pattern deck over rows 0 and 15.

    tau: {(row, column, value): ns} for a write's time constant (1 ns for a 1 and 0.2 ns for a 0
    otherwise); read_delay: {(row, column): ns} from RWL's 50 % to DOUT's for a read of a 1 (0.8 ns
    otherwise); flip: the (phase, row, column) reads whose DOUT is wrong at the sampling instant.
    """
    tau, read_delay, flip = tau or {}, read_delay or {}, set(flip or ())
    cycles = pattern.schedule(ROWS)
    end = pattern.stop_time(cycles) * NS
    t = [k * 0.02 * NS for k in range(int(end / (0.02 * NS)) + 1)]

    # Sweep: MW's current falls through 100 nA x W/L at the write level
    limit = 100e-9 * RECORD.w_write / RECORD.l_write
    levels = [1.5 + 0.005 * k for k in range(301)]
    write_dat(folder / "sweep.dat", {"v-sweep": levels,
                                     "id_mw": [limit * math.exp(-(v - sweep_level) / 0.08) for v in levels]})

    # Writes: SN moves exponentially toward 0 or LEVEL from each WWL's 50 % rise
    for r in ROWS:
        writes = [c for c in cycles if c.kind == "write" and r in c.rows]
        pulses = [((c.start + 1) * NS, (c.start + 11) * NS) for c in writes]
        columns = {"time": t, f"v(wwl{r})": line(t, pulses)}
        for col in range(16):
            wave, level, k = [], 1.0, 0
            for now in t:
                # Hold the level reached at each fall
                while k < len(writes) and now >= (writes[k].start + 11.25) * NS:
                    value = writes[k].data[col]
                    goal = LEVEL if value else 0.0
                    constant = tau.get((r, col, value), 1.0 if value else 0.2)
                    level = goal + (level - goal) * math.exp(-10.0 / constant)
                    k += 1
                live = next((c for c in writes if (c.start + 1.25) * NS <= now < (c.start + 11.25) * NS), None)
                if live:
                    value = live.data[col]
                    goal = LEVEL if value else 0.0
                    constant = tau.get((r, col, value), 1.0 if value else 0.2) * NS
                    wave.append(goal + (level - goal) * math.exp(-(now - (live.start + 1.25) * NS) / constant))
                else:
                    wave.append(level)
            columns[f"sn_r{r}c{col}"] = wave
        write_dat(folder / f"write{r}.dat", columns)

    # Reads: DOUT rises for a 1 and RBL falls; both recover once RWL falls
    reads = [c for c in cycles if c.kind == "read"]
    columns = {"time": t}
    for r in range(16):
        columns[f"v(rwl{r})"] = line(t, [((c.start + 1) * NS, (c.start + 22) * NS) for c in reads if c.rows[0] == r])
    phase_of = {}
    for c in reads:
        phase_of[c] = sum(1 for d in reads if d.rows == c.rows and d.start < c.start)
    douts = {col: [] for col in range(16)}
    rbls = {col: [] for col in range(16)}
    for now in t:
        live = next((c for c in reads if c.start * NS <= now < (c.start + 23.5) * NS), None)
        for col in range(16):
            one = live is not None and live.data[col] == 1
            if live is not None and (phase_of[live], live.rows[0], col) in flip:
                one = not one
            if one:
                cross = (live.start + 1.25 + read_delay.get((live.rows[0], col), 0.8)) * NS
                dout = ramp(now, cross - 0.1 * NS, 0.0, VDD, 0.2 * NS) if now < (live.start + 23) * NS \
                    else ramp(now, (live.start + 23) * NS, VDD, 0.0)
                rbl = ramp(now, (live.start + 1.25) * NS, VDD, 0.0, 1 * NS)
            else:
                dout, rbl = 0.0, VDD
            douts[col].append(dout)
            rbls[col].append(rbl)
    columns.update({f"v(dout{col})": douts[col] for col in range(16)})
    columns.update({f"rbl{col}": rbls[col] for col in range(16)})
    columns["v(vm)"] = [VM] * len(t)
    write_dat(folder / "reads.dat", columns)
    return folder


def values(folder):
    out, worst, bits = pattern.figures(folder, VDD, ROWS)
    return {k: v for k, (v, _) in out.items()}, worst, bits


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_folder(tmp_path_factory.mktemp("plain"))


# Deck

def test_the_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "pattern.sp").read_text() == pattern.deck()


def test_every_wwl_pulse_is_10_ns_and_we_falls_0p5_ns_after_it():
    for c in pattern.schedule():
        if c.kind == "write":
            rise = c.start + pattern.WWL_RISE + pattern.EDGE / 2
            fall = c.start + 11.0 + pattern.EDGE / 2
            assert fall - rise == pytest.approx(10.0)
            assert "VWE we 0" in pattern.deck()
    deck = pattern.deck()
    we = deck.split("VWE we 0 pwl(")[1].split(")")[0].replace("+", " ").split()
    assert we[:10] == ["0", "0", "2n", "0", "2.5n", "{vdd}", "13.5n", "{vdd}", "14n", "0"]


def test_no_read_overlaps_a_write():
    cycles = pattern.schedule()
    for a, b in zip(cycles, cycles[1:]):
        length = pattern.WRITE_CYCLE if a.kind == "write" else pattern.READ_CYCLE
        assert a.start + length <= b.start + 1e-9
    for c in cycles:
        if c.kind == "read":
            assert pattern.RWL_RISE + pattern.EDGE / 2 + pattern.SAMPLE_NS < pattern.RWL_FALL


def test_every_cell_is_written_both_ways_and_read_as_both_values():
    cycles = pattern.schedule()
    for r in range(16):
        for col in range(16):
            timed = [c.data[col] for c in cycles if c.kind == "write" and c.timed and r in c.rows]
            read = [c.data[col] for c in cycles if c.kind == "read" and r in c.rows]
            assert sorted(timed) == [0, 1] and sorted(read) == [0, 1]
    opening = [c for c in cycles if not c.timed]
    assert [c.rows for c in opening] == [tuple(range(0, 16, 2)), tuple(range(1, 16, 2))]


@pytest.mark.parametrize("rows", [(), (3, 3), (16,), (-1,)])
def test_bad_rows_fail(rows):
    with pytest.raises(BenchError, match="rows"):
        pattern.schedule(rows)


# Figures

def test_plain_run(plain):
    f, worst, bits = values(plain)
    assert f["bit_errors"] == 0
    assert f["write1_ns"] == pytest.approx(LN10, rel=0.01)
    assert f["write0_ns"] == pytest.approx(0.2 * LN10, rel=0.01)
    assert f["write_ns"] == f["write1_ns"]
    assert f["read_ns"] == pytest.approx(0.8, abs=0.01)
    assert f["margin1_v"] == pytest.approx(VM, abs=1e-6)
    assert f["margin0_v"] == pytest.approx(VDD - VM, abs=1e-6)
    assert f["level1_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert f["writes_timed"] == 64 and f["reads_sampled"] == 64 and len(bits) == 64


def test_one_bit_error_is_counted(tmp_path):
    f, _, bits = values(run_folder(tmp_path, flip={(0, 15, 2)}))
    assert f["bit_errors"] == 1
    assert [b for b in bits if b[3] != b[4]] == [(0, 15, 2, 0, 1)]


def test_a_write_not_crossed_when_wwl_falls_fails_the_run(tmp_path):
    run_folder(tmp_path, tau={(15, 4, 1): 10.1 / LN10})
    with pytest.raises(BenchError, match=r"R15C4: the write of a 1 has reached 1\.\d+ V when WWL15 falls"):
        values(tmp_path)


def test_a_write_crossed_just_before_wwl_falls_is_timed(tmp_path):
    f, worst, _ = values(run_folder(tmp_path, tau={(15, 4, 1): 9.9 / LN10}))
    assert f["write_ns"] == pytest.approx(9.9, abs=0.02)
    assert worst["write"] == "R15C4 0->1"


def test_a_read_just_past_20_ns_fails_the_run(tmp_path):
    run_folder(tmp_path, read_delay={(0, 6): 20.05})
    with pytest.raises(BenchError, match=r"R0C6: the read of a 1 leaves DOUT6 at .* below 50 %"):
        values(tmp_path)


def test_a_read_just_inside_20_ns_is_timed(tmp_path):
    f, worst, _ = values(run_folder(tmp_path, read_delay={(0, 6): 19.9}))
    assert f["read_ns"] == pytest.approx(19.9, abs=0.01)
    assert worst["read"] == "R0C6"


@pytest.mark.parametrize("slow, fast", [((0, 3), (15, 8)), ((15, 8), (0, 3))])
def test_the_slower_write_of_two_is_the_figure_in_either_order(tmp_path, slow, fast):
    # R0C3 and R15C8 each hold a 1 in the checkerboard's inverse or in the checkerboard
    value = {(0, 3): 1, (15, 8): 1}
    tau = {(*slow, value[slow]): 3.0, (*fast, value[fast]): 2.0}
    f, worst, _ = values(run_folder(tmp_path, tau=tau))
    assert f["write1_ns"] == pytest.approx(3.0 * LN10, rel=0.01)
    assert worst["write1"] == f"R{slow[0]}C{slow[1]} 0->1"


@pytest.mark.parametrize("slow, fast", [((0, 0), (15, 1)), ((15, 1), (0, 0))])
def test_the_slower_read_of_two_is_the_figure_in_either_order(tmp_path, slow, fast):
    f, worst, _ = values(run_folder(tmp_path, read_delay={slow: 3.0, fast: 2.0}))
    assert f["read_ns"] == pytest.approx(3.0, abs=0.01)
    assert worst["read"] == f"R{slow[0]}C{slow[1]}"


def test_a_missing_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "write15.dat").unlink()
    with pytest.raises(BenchError, match="no data file .*write15.dat"):
        values(tmp_path)


def test_an_empty_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "reads.dat").write_text("")
    with pytest.raises(BenchError, match="reads.dat is empty"):
        values(tmp_path)


def test_a_garbled_file_fails(tmp_path):
    run_folder(tmp_path)
    text = (tmp_path / "write0.dat").read_text().splitlines()
    text[5] = text[5].replace(" ", " x", 1)
    (tmp_path / "write0.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match="write0.dat, line 6: a value is not a number"):
        values(tmp_path)


def test_main_prints_one_line_and_fails_on_a_missing_folder(tmp_path, capsys):
    assert pattern.main([str(tmp_path / "none"), "--vdd", "3.0", "--rows", "0,15"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("pattern: ") and "run.sp" in err[0]


def test_main_prints_the_figures_and_writes_the_bits(plain, capsys, monkeypatch):
    # Keep the made-up sweep in place of the one that main runs on the run's models
    monkeypatch.setattr(pattern, "level_sweep", lambda folder: None)
    assert pattern.main([str(plain), "--vdd", "3.0", "--rows", "0,15"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0 bits" in out and "write_ns = " in out and "read_ns = " in out
    assert (plain / "bits.csv").read_text().splitlines()[0] == "phase,row,column,written,read"


def test_main_refuses_garbled_rows(capsys):
    assert pattern.main(["--deck", "--rows", "0,x"]) == 1
    assert "rows '0,x'" in capsys.readouterr().err


# Step-cap study

@pytest.mark.parametrize("a, b", [(1.0, 2.0), (2.0, 1.0)])
def test_the_largest_change_is_found_in_either_order(a, b):
    reference = {"write x": 1.0, "write y": 1.0}
    other = {"write x": 1.0 + a / 100, "write y": 1.0 + b / 100}
    percent, edge = step_cap.deviation(reference, other)
    assert percent == pytest.approx(2.0)
    assert edge == ("write y" if b > a else "write x")


def test_runs_that_time_different_edges_fail():
    with pytest.raises(BenchError, match="different edges"):
        step_cap.deviation({"write x": 1.0}, {"write y": 1.0})


def test_a_log_without_the_transient_usage_fails(tmp_path):
    (tmp_path / "run.log").write_text("Transient analysis time = 5\n")
    with pytest.raises(BenchError, match="does not give"):
        step_cap.rusage(tmp_path / "run.log")


# Hand calculation of read access

TILE = """* a stand-in for the extracted tile
.subckt gcram16 RBL[5] DOUT[5] VDD VSS
C1 rbl[5]__a_1_2 VSS 10f
R1 rbl[5] rbl[5]__a_1_2 5
X1 DOUT[5] rbl[5] VSS VSS sg13_hv_nmos ad=0p pd=0u as=0p ps=0u w=1u l=1u
.ends
"""


def test_read_by_hand_is_c_dv_over_i(plain, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for f in plain.iterdir():
        (folder / f.name).write_bytes(f.read_bytes())
    (folder / "cells.spice").write_text(TILE)
    levels = [0.01 * k for k in range(301)]
    write_dat(folder / "iread.dat", {"v-sweep": levels, "i_read": [100e-6] * len(levels)})
    hand = pattern.read_by_hand(folder, VDD, column=5, rows=ROWS)
    # 10 fF of wiring and Cox W L = 4.65 fF of gate, over 1.5 V at 100 uA
    assert hand["wiring_ff"] == pytest.approx(10.0) and hand["gate_ff"] == pytest.approx(4.65)
    assert hand["hand_ns"] == pytest.approx(14.65e-15 * 1.5 / 100e-6 * 1e9, rel=1e-6)
    assert hand["simulated_ns"] == pytest.approx(0.8, abs=0.01) and hand["simulated_cell"].endswith("C5")


def test_read_by_hand_without_a_netlist_fails(plain):
    with pytest.raises(BenchError, match="no netlist"):
        pattern.read_by_hand(plain, VDD, rows=ROWS)


# Figures for the page

def _figures_module():
    import sys
    sys.path.insert(0, str(ROOT / "flow"))
    import pattern_figures
    return pattern_figures


def test_the_bits_of_a_run_are_read_back(plain):
    bits = _figures_module().read_bits
    rows = ["phase,row,column,written,read"] + [f"{p},{r},{c},1,1" for p in (0, 1) for r in range(16) for c in range(16)]
    path = plain / "all.csv"
    path.write_text("\n".join(rows) + "\n")
    assert len(bits(path)) == 512


@pytest.mark.parametrize("text, message", [
    (None, "no bits file"),
    ("phase,row,col,written,read\n", "header"),
    ("phase,row,column,written,read\n0,0,x,1,1\n", "garbled row"),
    ("phase,row,column,written,read\n0,0,0,1,1\n", "holds 1 reads, not 512"),
])
def test_missing_garbled_or_short_bits_fail(tmp_path, text, message):
    path = tmp_path / "bits.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        _figures_module().read_bits(path)


@pytest.mark.parametrize("changes, kept", [
    ([("0.01", 0.0, 0.0), ("0.1", -0.3, 0.99), ("0.5", 0.2, 1.01)], "0.1"),
    ([("0.01", 0.0, 0.0), ("0.1", 1.01, -0.3), ("0.5", 0.2, 0.2)], "0.01"),
    ([("0.01", 0.0, 0.0), ("0.1", -0.99, -0.99), ("0.5", -1.01, 0.0)], "0.1"),
])
def test_the_coarsest_cap_stops_at_the_first_figure_past_1_percent(changes, kept):
    assert step_cap.coarsest(changes) == kept


def test_a_change_from_a_zero_reference_fails():
    with pytest.raises(BenchError, match="not positive"):
        step_cap.change(0.0, 1.0)


# Sweeps of single devices on the run's own models

def signoff_like_run(folder, process="tt", vdd=3.3, temp=27, sn_read=None):
    """A run folder with the head of a deck as signoff writes it, and a log."""
    models = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* run at {process}", f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}", ".option seed=1 klu", f".temp {temp}",
             f".param vdd={vdd}", ".include cells.spice", "* the deck", ".end"]
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("" if sn_read is None else f"sn_read             =  {sn_read}\n")
    return folder


def test_the_write_level_sweeps_one_mw_alone_on_the_runs_models(tmp_path):
    from linret.ngspice import read_columns
    from linret.post.write import write_level
    folder = signoff_like_run(tmp_path / "run")
    pattern.level_sweep(folder)
    sweep = read_columns(folder / "sweep.dat", ["v-sweep", "id_mw"])
    assert sweep["v-sweep"][0] == pytest.approx(1.65) and sweep["v-sweep"][-1] == pytest.approx(3.3)
    # The column study's level at tt, 3.3 V, 27 degC is 2.2581 V
    assert write_level(sweep["v-sweep"], sweep["id_mw"], RECORD.w_write, RECORD.l_write) == pytest.approx(2.258, abs=0.005)


def test_the_read_current_sweep_takes_sn_from_the_log(tmp_path):
    from linret.ngspice import read_columns
    folder = signoff_like_run(tmp_path / "run", sn_read=2.2)
    pattern.read_sweep(folder)
    assert "VISN isn 0 2.2" in (folder / "iread.sp").read_text()
    current = read_columns(folder / "iread.dat", ["v-sweep", "i_read"])["i_read"]
    assert current[0] == pytest.approx(0.0, abs=1e-9) and current[-1] > 10e-6


def test_a_log_without_sn_read_fails(tmp_path):
    with pytest.raises(BenchError, match="gives no sn_read"):
        pattern.read_sweep(signoff_like_run(tmp_path / "run"))


@pytest.mark.parametrize("text, message", [
    (None, "no deck"),
    ("* run\n.temp 27\n.param vdd=3.3\n", "does not include cells.spice"),
    ("* run\n.temp 27\n.param vdd=3.3\n.include cells.spice\n", "names no MOS corner"),
    ("* run\n.lib x/cornerMOShv.lib mos_tt\n.param vdd=3.3\n.include cells.spice\n", "no supply or temperature"),
    ("* run\n.lib x/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=high\n.include cells.spice\n", "gives no number"),
])
def test_a_missing_or_garbled_model_header_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.sp").write_text(text)
    with pytest.raises(BenchError, match=message):
        pattern.model_header(tmp_path)


def test_an_ngspice_error_in_a_sweep_fails_with_its_line(tmp_path):
    folder = signoff_like_run(tmp_path / "run", process="nokit")
    with pytest.raises(BenchError, match="ngspice on level.sp"):
        pattern.level_sweep(folder)
