"""Shared test fixtures."""
import os
import stat

import pytest

from linret.grid import Grid

TECH = "sg13g2_hv"


@pytest.fixture(scope="session")
def grid():
    return Grid.load(TECH)


def put_fake_ngspice(tmp_path, monkeypatch, body):
    """An `ngspice` shell script with `body`, first on the PATH; returns its folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return bin_dir


def write_dat(path, columns):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames: a header of names, then one row a point."""
    rows = zip(*columns.values())
    path.write_text(" " + " ".join(columns) + "\n" + "".join(" " + " ".join(repr(v) for v in row) + "\n"
                                                              for row in rows))
