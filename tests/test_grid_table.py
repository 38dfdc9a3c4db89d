"""Grid table script tests."""
import subprocess
import sys
from pathlib import Path

import pytest
from laygo2.object.physical import Pin

from linret.cell import Canvas

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import grid_table  # noqa: E402

SCRIPT = Path(grid_table.__file__)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_gc3t_table_gives_its_ports_in_track_indices():
    result = run("gc3t")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert rows[0] == "gc3t: 2100 x 6300 nm = 5 Metal2 pitches x 15 Metal1 pitches"
    assert "| WBL | Metal2 | [1, 0] to [1, 15] | (320, 0, 520, 6300) |" in rows
    assert "| VSS | Metal1 | [1, 1] to [4, 1] | (420, 310, 1680, 530) |" in rows


@pytest.mark.parametrize("args, shown", [
    (["nope"], "unknown cell 'nope'"),
    (["gc3t", "--wl", "abc"], "'abc'"),
    (["gc3t", "--wl", "0.452"], "0.452"),
    ([], "usage"),
])
def test_bad_input_fails_in_one_line(args, shown):
    result = run(*args)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.count("\n") == 1 and shown in result.stderr


def test_port_off_the_tracks_fails(grid):
    c = Canvas("stray")
    c.design.append(Pin(xy=[[0, 100], [420, 320]], layer=["Metal1", "pin"], netname="A"))
    with pytest.raises(ValueError, match=r"stray: port A ends at \(0, 210\) nm, off the m1m2 tracks"):
        grid_table.tables(c.finish(420, 420, ["A"]), grid)
