"""Shared ngspice helpers."""
import pytest

from conftest import put_fake_ngspice
from linret import ngspice
from linret.ngspice import BenchError, Corner, kit_spiceinit, parse_figures, run_deck, run_small_deck, setup_text, void


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "   Error on line 3", "doAnalyses: Timestep too small",
                                  "Warning: singular matrix:  check node x", "ERROR: fatal error in ngspice",
                                  "tran simulation(s) aborted: error: bad", "Fatal: out of memory",
                                  "Warning: can't find model m1", "invalid number"])
def test_every_void_line_voids_the_run(line):
    assert void(line)


@pytest.mark.parametrize("line", ["Using KLU as Direct Linear Solver", "write1 = 1.2 ns", "Note: No compatibility mode selected!"])
def test_an_ordinary_line_does_not(line):
    assert not void(line)


def test_figures_with_a_note_line_and_without():
    text = "write_ns = 1.5 ns\nworst write R0C1, worst read R2C3\nread_ns = 0.9 ns\n"
    figures, notes = parse_figures(text, "post.log", notes=("worst write ",))
    assert figures == {"write_ns": (1.5, "ns"), "read_ns": (0.9, "ns")}
    assert notes == ["worst write R0C1, worst read R2C3"]
    with pytest.raises(BenchError, match="line 2: not a figure line"):
        parse_figures(text, "post.log")
    with pytest.raises(BenchError, match="holds no figure"):
        parse_figures("worst write R0C1\n", "post.log", notes=("worst write ",))


def kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_the_kit_start_up_file_or_one_line_naming_what_is_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        kit_spiceinit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no file .*nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit"):
        kit_spiceinit()
    root = kit(tmp_path, monkeypatch)
    assert kit_spiceinit() == root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def test_a_small_deck_gets_the_kit_start_up_file_unless_signoff_set_one(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    put_fake_ngspice(tmp_path, monkeypatch, 'echo "level = 1.9 V"')
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / "a").mkdir()
    run_small_deck(tmp_path / "a", "level", "Level\n.end\n")
    assert (tmp_path / "a" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "a" / "level.log").read_text() == "level = 1.9 V\n"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "b").mkdir()
    run_small_deck(tmp_path / "b", "level", "Level\n.end\n")
    assert not (tmp_path / "b" / ".spiceinit").exists()


@pytest.mark.parametrize("body, says", [("echo 'Warning: singular matrix:  check node x'", "singular matrix"),
                                        ("exit 1", "exit 1")])
def test_a_small_deck_that_fails_names_its_line_or_exit(tmp_path, monkeypatch, body, says):
    kit(tmp_path, monkeypatch)
    put_fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(BenchError, match=f"ngspice on level.sp: .*{says}"):
        run_small_deck(tmp_path, "level", "Level\n.end\n")


def test_the_solver_line_of_the_setup_and_a_solver_that_does_not_exist():
    assert setup_text(Corner("tt", 3.3, 27)).splitlines()[0] == ".options klu"
    assert setup_text(Corner("tt", 3.3, 27), solver="sparse").splitlines()[0] == ".options sparse"
    with pytest.raises(BenchError, match="solver 'bogus'"):
        setup_text(Corner("tt", 3.3, 27), solver="bogus")


@pytest.mark.parametrize("solver, printed, passes", [("klu", "KLU", True), ("klu", "SPARSE 1.3", False),
                                                     ("sparse", "SPARSE 1.3", True), ("sparse", "KLU", False)])
def test_a_run_whose_log_names_another_solver_fails(tmp_path, monkeypatch, solver, printed, passes):
    kit(tmp_path, monkeypatch)
    put_fake_ngspice(tmp_path, monkeypatch, f'echo "Using {printed} as Direct Linear Solver"; echo "x = 1 V"')
    for name in ("deck.sp", "cell.spice", "periphery.sp"):
        (tmp_path / name).write_text(".subckt cell a\n.ends\n" if name == "cell.spice" else "* empty\n")
    args = (tmp_path / "deck.sp", tmp_path / "run", Corner("tt", 3.3, 27), tmp_path / "cell.spice",
            tmp_path / "periphery.sp", {"x": "V"})
    if passes:
        assert run_deck(*args, solver=solver) == {"x": 1.0}
    else:
        with pytest.raises(BenchError, match=f"does not name {ngspice.SOLVERS[solver]}"):
            run_deck(*args, solver=solver)
