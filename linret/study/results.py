"""Results files of the studies."""
import csv
from pathlib import Path

from ..ngspice import BenchError

REPO = Path(__file__).resolve().parents[2]
# Columns that a results file holds per figure, beside the ones that name its run
FIGURE_FIELDS = ("figure", "value", "unit")
NUMBERS = ("vdd", "temp")


def new_folder(study):
    """The study folder `study`, made; one that holds files or lies inside the repository is refused."""
    study = Path(study).resolve()
    if study.exists() and any(study.iterdir()):
        raise BenchError(f"study folder {study} is not empty")
    if str(study).startswith(str(REPO) + "/"):
        raise BenchError(f"study folder {study} is inside the repository")
    study.mkdir(parents=True, exist_ok=True)
    return study


def write(path, fields, rows):
    """A results file of `fields`, one row a figure."""
    with open(path, "w", newline="") as f:
        out = csv.DictWriter(f, fields)
        out.writeheader()
        out.writerows(rows)


def read(path, fields):
    """{run: {figure: value}} from a results file of `fields`. A run is the tuple of the fields that
    name it, in their order, with the supply and temperature as numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    keys = [name for name in fields if name not in FIGURE_FIELDS]
    table = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != list(fields):
            raise BenchError(f"{path}: header {reader.fieldnames} is not {list(fields)}")
        for n, row in enumerate(reader, start=2):
            try:
                key = tuple(float(row[k]) if k in NUMBERS else row[k] for k in keys)
                table.setdefault(key, {})[row["figure"]] = float(row["value"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}, line {n}: garbled row {row}") from None
    return table
