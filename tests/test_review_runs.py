"""flow/review_runs.sh on a stand-in ngspice."""
import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "flow" / "review_runs.sh"

# A stand-in ngspice: case 1 prints FAKE_CRIT1 as its level, case 3 the level it was given
FAKE = r"""#!/usr/bin/env bash
[[ $1 == -v ]] && { echo "** ngspice-45 : stand-in"; exit 0; }
deck=$2
case $deck in
    case1_read_sampling.sp)
        [[ -n ${FAKE_CRIT1:-} ]] && echo "crit1_20ns = $FAKE_CRIT1 V"
        echo "vm = 1.5 V" ;;
    case3_write_before_hold.sp)
        echo "level = $(sed -n 's/^set crit1 = //p' "$deck") V"
        echo "ret_a = 40000 us"
        echo "bound_a = ${FAKE_BOUND:-0} flag" ;;
    *) echo "vm = 1.5 V" ;;
esac
"""


def run_script(tmp_path, **env):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    (bin_dir / "ngspice").write_text(FAKE)
    (bin_dir / "ngspice").chmod(0o755)
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True, exist_ok=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("set num_threads=1\n")
    full = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"), JOBS="2",
                PY=str(REPO / ".venv" / "bin" / "python"), **env)
    rundir = tmp_path / "run"
    done = subprocess.run(["bash", str(SCRIPT), str(rundir)], env=full, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, rundir


def test_case_3_and_case_4_time_against_the_level_that_case_1_printed_in_the_same_run(tmp_path):
    done, rundir = run_script(tmp_path, FAKE_CRIT1="0.911234")
    assert done.returncode == 0
    assert "crit1_20ns = 0.911234 V" in done.stdout
    for deck in ("case3_write_before_hold", "case4_we_hold", "case4_ff_cold"):
        assert "set crit1 = 0.911234\n" in (rundir / f"{deck}.sp").read_text()
    assert "level = 0.911234 V" in (rundir / "case3_write_before_hold.log").read_text()
    assert "lower bound" not in done.stdout


def test_the_decks_under_benches_carry_no_level_of_their_own():
    for deck in ("case3_write_before_hold", "case4_we_hold"):
        lines = (REPO / "benches" / "review" / f"{deck}.sp").read_text().splitlines()
        assert [l for l in lines if l.startswith("set crit1 =")] == ["set crit1 = from_case1"]


@pytest.mark.parametrize("crit1", ["", "garbled", "e"])
def test_a_case_1_without_a_level_stops_the_run_before_case_3(tmp_path, crit1):
    done, rundir = run_script(tmp_path, FAKE_CRIT1=crit1)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines()[-1] == "review_runs: case 1 printed no crit1_20ns (case1_read_sampling.log)"
    assert not (rundir / "case3_write_before_hold.log").exists()


def test_a_cell_that_holds_past_the_window_is_named_as_a_lower_bound(tmp_path):
    done, _ = run_script(tmp_path, FAKE_CRIT1="0.9", FAKE_BOUND="1")
    assert done.returncode == 0
    assert "case 3's cell a holds past the window; ret_a is a lower bound" in done.stdout
