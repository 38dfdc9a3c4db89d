"""VSS run-time study."""
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import put_fake_ngspice

from linret.ngspice import BenchError
from linret.checks import rate
from linret.checks.rate import Run

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RUSAGE = "Transient analysis time = 75.2104\n\nTransient timepoints = 412\n\nTransient iterations = 1320\n"


def one_line(err):
    text = str(err.value)
    assert text and "\n" not in text
    return text


# Deck

def test_cut_deck_stops_the_transient_and_drops_late_measures():
    text = rate.cut_deck((CASES / "rate_deck.sp").read_text(), 60)
    lines = text.splitlines()
    assert "tran 0.1n 60.05n 0 0.2n" in lines
    assert not any("1308.05n" in line for line in lines)
    assert [line.split()[2] for line in lines if line.startswith("meas")] == ["sn_early", "sn_edge"]
    assert "wrdata write0.dat v(wwl0)" in lines and lines[0] == "Rate test bench"


@pytest.mark.parametrize("text, says", [
    ("t\n.control\nrusage\n.endc\n", "0 transient lines, not one"),
    ("t\ntran 0.1n 10n\ntran 0.1n 20n\n", "2 transient lines, not one"),
    ("t\ntran 0.1n 30n\n", "lies past the deck's own stop"),
    ("t\ntran 0.1n 100n\nmeas tran x find v(a) at=soon\n", "deck line 3"),
])
def test_cut_deck_refuses(text, says):
    with pytest.raises(BenchError, match=says) as err:
        rate.cut_deck(text, 60)
    one_line(err)


# VSS pieces

def test_join_vss_joins_three_pieces_and_drops_exactly_their_resistors():
    text, counts = rate.join_vss((CASES / "rate_cells.spice").read_text())
    lines = text.splitlines()
    assert counts == {"signed": (3, 3), "joined": (0, 1)}
    assert [line.split()[0] for line in lines if line[:1] in "Rr"] == ["R3", "R4"]
    assert "R3 VSS SN 1.2k" in lines and "R4 VDD VDD__label2xt1 4.0" in lines
    assert "X0 SN WWL VSS VSS sg13_hv_nmos w=1u l=0.45u" in lines and "C0 VSS VDD 1.5f" in lines
    assert ".subckt tile WWL RWL VDD VSS" in lines and "VSS__" not in text


def test_a_netlist_without_vss_fails():
    with pytest.raises(BenchError, match="no VSS node") as err:
        rate.join_vss(".subckt tile A VDD vss\nR0 A VDD 1.0\n.ends\n")
    one_line(err)


@pytest.mark.parametrize("line, says", [("R9 VSS__label1xt2", "line 3: resistor R9"),
                                        ("R9 VSS__label1xt2 VSS 12.x5", "line 3: resistor value '12.x5'")])
def test_a_garbled_resistor_is_named_by_line(line, says):
    text = f".subckt tile VSS\nR0 VSS VSS__label1xt2 1.0\n{line}\n.ends\n"
    with pytest.raises(BenchError, match=says) as err:
        rate.join_vss(text)
    one_line(err)


# Logs

def test_parse_rusage_reads_the_three_lines():
    assert rate.parse_rusage("Circuit: x\n" + RUSAGE) == {"seconds": 75.2104, "points": 412, "iterations": 1320}


@pytest.mark.parametrize("missing", ["analysis time", "timepoints", "iterations"])
def test_parse_rusage_needs_every_line(missing):
    log = "\n".join(line for line in RUSAGE.splitlines() if missing not in line)
    with pytest.raises(BenchError, match=f"no 'Transient {missing}' line") as err:
        rate.parse_rusage(log)
    one_line(err)


def test_parse_rusage_refuses_a_void_run():
    with pytest.raises(BenchError, match="Timestep too small") as err:
        rate.parse_rusage("doAnalyses: TRAN:  Timestep too small; time = 4e-9\n" + RUSAGE)
    one_line(err)


# Figures

def test_median_of_an_even_count_is_the_mean_of_the_middle_two():
    assert rate.median([10.0, 1.0, 3.0, 2.0]) == 2.5
    assert rate.median([3.0, 1.0, 2.0]) == 2.0


@pytest.mark.parametrize("signed, joined, expected", [(60.0, 15.0, "4.000"), (15.0, 60.0, "0.250")])
def test_ratio_is_signed_over_joined(signed, joined, expected):
    runs = [Run("signed", 1, signed, 400, 1000), Run("joined", 1, joined, 400, 1000)]
    figures = {name: value for name, value, _ in rate.summary(runs)}
    assert figures["ratio"] == expected
    assert figures["signed_ms_per_iteration"] == f"{signed:.3f}"


def test_summary_takes_medians_per_iteration():
    runs = [Run("signed", 1, 70.0, 400, 1000), Run("joined", 1, 14.0, 400, 1000),
            Run("signed", 2, 80.0, 400, 1000), Run("joined", 2, 20.0, 400, 2000)]
    figures = {name: value for name, value, _ in rate.summary(runs)}
    assert (figures["signed_s"], figures["joined_s"]) == ("75.00", "17.00")
    assert figures["joined_ms_per_iteration"] == "12.000" and figures["ratio"] == "6.250"


# Runs on a fake ngspice

def fake_ngspice(tmp_path, monkeypatch, body):
    put_fake_ngspice(tmp_path, monkeypatch, body)
    for copy in rate.COPIES:
        (tmp_path / copy).mkdir()
    return tmp_path


@pytest.mark.parametrize("body, says", [
    ('echo "Error: unknown subckt: x1"\nexit 1', "exited 1: Error: unknown subckt"),
    ("printf 'Warning: singular matrix:  check node a\\n" + RUSAGE.replace("\n", "\\n") + "'",
     "ngspice: Warning: singular matrix"),
    ('echo "Transient analysis time = 1.5"', "no 'Transient timepoints' or 'Transient iterations' line"),
])
def test_a_failed_run_stops_with_one_line_naming_its_log(tmp_path, monkeypatch, body, says):
    root = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(BenchError, match=says) as err:
        rate.run_pairs(root, 2, log=lambda line: None)
    assert one_line(err).startswith(str(root / "signed" / "run_1.log"))
    assert not (root / "joined" / "run_1.log").exists()


def test_pairs_run_in_turn(tmp_path, monkeypatch):
    order = tmp_path / "order"
    body = (f'basename "$PWD" >> {order}\n'
            f'[ "$OMP_NUM_THREADS" = 1 ] || exit 3\n'
            "printf '" + RUSAGE.replace("\n", "\\n") + "'")
    root = fake_ngspice(tmp_path, monkeypatch, body)
    said = []
    runs = rate.run_pairs(root, 2, log=said.append)
    assert order.read_text().split() == ["signed", "joined", "signed", "joined"]
    assert [(r.pair, r.copy) for r in runs] == [(1, "signed"), (1, "joined"), (2, "signed"), (2, "joined")]
    assert said[0] == "pair 1 signed: 75.2 s, 1320 iterations, 57.0 ms an iteration"


# The flow script

def test_the_script_refuses_a_folder_that_holds_files(tmp_path):
    (tmp_path / "old.txt").write_text("x\n")
    done = subprocess.run([sys.executable, str(REPO / "flow" / "supply_rate.py"), str(tmp_path), "--pairs", "1"],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("supply_rate: ") and done.stderr.count("\n") == 1 and "is not empty" in done.stderr


def first_run_of_cases(tmp_path):
    folder = tmp_path / "signoff_run"
    folder.mkdir()
    (folder / "run.sp").write_text("rate run\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text((CASES / "rate_cells.spice").read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return lambda rundir, log: (folder, folder / ".spiceinit")


def test_a_study_writes_rate_txt_last(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf '" + RUSAGE.replace("\n", "\\n") + "'")
    monkeypatch.setattr(rate, "first_run", first_run_of_cases(tmp_path))
    rundir = tmp_path / "study"
    lines = rate.measure(rundir, 1, 60, log=lambda line: None)
    assert (rundir / "rate.txt").read_text().splitlines() == lines
    assert "ratio = 1.000 x" in lines and "signed_vss_resistors = 3 resistors" in lines
    assert "joined_vss_nodes = 1 nodes" in lines and "stop = 60.05 ns" in lines
    assert "VSS__" not in (rundir / "joined" / "cells.spice").read_text()
    assert "tran 0.1n 60.05n 0 0.2n" in (rundir / "rate.sp").read_text()
    assert f'deck = "{rundir / "rate.sp"}"' in (rundir / "rate.toml").read_text()


def test_a_failed_study_leaves_its_runs_but_no_rate_txt(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf '" + RUSAGE.replace("\n", "\\n") + "'\nexit 1")
    monkeypatch.setattr(rate, "first_run", first_run_of_cases(tmp_path))
    rundir = tmp_path / "study"
    with pytest.raises(BenchError, match="exited 1"):
        rate.measure(rundir, 1, 60, log=lambda line: None)
    assert (rundir / "signed" / "run_1.log").is_file() and not (rundir / "rate.txt").exists()


OP_WARNING = "Warning: singular matrix:  check node xdut.wbl[13]__label62xt7\n\n"


def test_an_operating_point_that_gmin_stepping_solves_keeps_the_run():
    log = OP_WARNING + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n" \
        "Initial Transient Solution\n" + RUSAGE
    assert rate.parse_rusage(log)["iterations"] == 1320


@pytest.mark.parametrize("after", [
    "Note: Starting dynamic gmin stepping\n\nInitial Transient Solution\n",
    "Initial Transient Solution\nNote: Dynamic gmin stepping completed\n",
    "",
])
def test_a_singular_matrix_not_solved_before_the_transient_voids_the_run(after):
    with pytest.raises(rate.BenchError, match="singular matrix"):
        rate.parse_rusage(OP_WARNING + after + RUSAGE)
