"""Command line: a good cell writes its three views; bad input fails in one line and writes nothing."""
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
    (["cell", "gc3t", "--cs-extra", "2"], "not built yet"),
    (["cell", "pin_probe", "--wl", "0.9"], "pin_probe"),
])
def test_bad_input_fails_in_one_line_writing_nothing(tmp_path, capsys, argv, shown):
    out = tmp_path / "out"
    code, err = run(argv + ["--out", str(out)], capsys)
    assert code != 0
    assert len(err.splitlines()) == 1 and shown in err
    assert not out.exists() or not any(out.rglob("*"))
