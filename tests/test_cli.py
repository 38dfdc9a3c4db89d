"""Command line tests."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from linret.cli import main


def run(argv, capsys):
    try:
        code = main(argv)
    except SystemExit as stop:   # argparse rejects a value before main() returns
        code = stop.code
    return code, capsys.readouterr().err


def test_cell_gc3t_writes_layout_manifest_and_schematic(tmp_path, capsys):
    code, err = run(["cell", "gc3t", "--out", str(tmp_path)], capsys)
    assert (code, err) == (0, "")
    written = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    assert written == ["gds/gc3t.gds", "gds/gc3t.manifest.json", "spice/gc3t.spice"]


@pytest.mark.parametrize("argv, shown", [
    (["cell", "nope"], "nope"),
    (["cell", "gc3t", "--wl", "0.445"], "0.445"),
    (["cell", "gc3t", "--wl", "0.452"], "0.452"),
    (["cell", "gc3t", "--wl", "abc"], "abc"),
    (["cell", "gc3t", "--cs-extra", "2"], "the least is 2.0925 fF"),
    (["cell", "gc3t", "--cs-extra", "3.73"], "over the 15.0 um2"),
    (["cell", "gc3t", "--cs-extra", "-1"], "0 or more"),
    (["cell", "pin_probe", "--wl", "0.9"], "pin_probe"),
])
def test_bad_input_fails_in_one_line_writing_nothing(tmp_path, capsys, argv, shown):
    out = tmp_path / "out"
    code, err = run(argv + ["--out", str(out)], capsys)
    assert code != 0
    assert len(err.splitlines()) == 1 and shown in err
    assert not out.exists() or not any(out.rglob("*"))


# The client's command as typed, from a folder outside the repository (design review RL5).
REPO = Path(__file__).resolve().parent.parent
CLIENT = ["cell", "gc3t", "--wl", "0.45", "--cs-extra", "0"]
VIEWS = ["build/gds/gc3t_wl0p45.gds", "build/gds/gc3t_wl0p45.manifest.json", "build/spice/gc3t_wl0p45.spice"]


def files_under(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def test_installed_linret_runs_the_clients_command_outside_the_repository(tmp_path):
    bin_dir = Path(sys.executable).parent
    assert (bin_dir / "linret").is_file(), f"no linret command beside {sys.executable}: run `make venv`"
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    env.pop("PYTHONPATH", None)
    result = subprocess.run("linret " + " ".join(CLIENT), shell=True, cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("gc3t_wl0p45: 2.100 x ")
    assert files_under(tmp_path) == VIEWS


def test_package_as_shipped_carries_its_templates_and_tech_file(tmp_path):
    # setuptools' build_py copies what a wheel of linret would hold: the modules
    # and the package data that pyproject.toml names, nothing else of the tree.
    ship, work = tmp_path / "ship", tmp_path / "work"
    ship.mkdir()
    work.mkdir()
    built = subprocess.run([sys.executable, "-c", "import setuptools; setuptools.setup()", "--quiet",
                            "egg_info", "--egg-base", str(ship), "build_py", "--build-lib", str(ship / "lib")],
                           cwd=REPO, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert {"linret/schematics/gc3t.spice", "linret/schematics/pin_probe.spice",
            "linret/tech/sg13g2_hv.yaml"} <= set(files_under(ship / "lib"))
    env = dict(os.environ, PYTHONPATH=str(ship / "lib"))
    run = subprocess.run([sys.executable, "-c", "import sys, linret.cli; print(linret.cli.__file__); "
                          f"sys.exit(linret.cli.main({CLIENT!r}))"],
                         cwd=work, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0].startswith(str(ship / "lib"))
    assert files_under(work) == VIEWS
