"""PNG script tests."""
import subprocess
import sys
from pathlib import Path

from linret import gds
from linret.cells import pin_probe

PNG = Path(__file__).resolve().parent.parent / "flow" / "png.py"


def run(*args):
    return subprocess.run([sys.executable, str(PNG), *map(str, args)], capture_output=True, text=True)


def test_good_gds_gives_a_png(grid, tmp_path):
    gds.write_views(pin_probe.build(grid), grid, tmp_path)
    out = tmp_path / "pin_probe.png"
    result = run(tmp_path / "gds" / "pin_probe.gds", out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails_without_png(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "none.gds" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_garbled_gds_fails_without_png(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream" * 4)
    result = run(bad, tmp_path / "bad.png")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "bad.gds" in result.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bad.gds"]
