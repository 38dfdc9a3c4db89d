"""Placement files of cell arrays."""
from dataclasses import dataclass
from pathlib import Path

from .units import GridError, nm

HEADER = ("cell", "row", "col", "x_um", "y_um", "orient")
# The writer's transforms; a cell says which of them keep it on its tracks
ORIENTATIONS = ("R0", "MX", "MY", "R180")


class PlacementError(ValueError):
    """A placement file that cannot be read, or a line that does not place the array's cell."""


@dataclass(frozen=True)
class Placed:
    """One line of a placement file: a cell's slot, its lower-left corner in nm and its orientation."""
    row: int
    col: int
    x: int
    y: int
    orient: str
    line: int


def _text(path):
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise PlacementError(f"{path}: no such placement file") from None
    except IsADirectoryError:
        raise PlacementError(f"{path}: is a folder, not a placement file") from None
    except OSError as err:
        raise PlacementError(f"{path}: cannot read the placement file ({err.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as err:
        line = data[:err.start].count(b"\n") + 1
        raise PlacementError(f"{path}, line {line}: not UTF-8 text (byte {data[err.start]:#04x})") from None


def _whole(path, number, field, text):
    try:
        return int(text, 10)
    except ValueError:
        raise PlacementError(f"{path}, line {number}: {field} {text!r} is not a whole number") from None


def _length(path, number, field, text):
    try:
        return nm(text)
    except GridError as err:
        raise PlacementError(f"{path}, line {number}: {field} {text!r}: {err}") from None


def read(path, cell, rows, cols, pitch, allowed, known):
    """Check a placement file against an array of `rows` x `cols` of `cell` and return its lines.

    pitch: (width, height) of the cell in nm; allowed: the orientations that keep
    the cell on its tracks; known: every cell name linret builds. Every cell of a
    row takes one orientation. The first fault
    raises PlacementError naming the file and line; a missing slot names the file
    and the slot.
    """
    width, height = pitch
    lines = _text(path).splitlines()
    placed, seen, row_orient, header = [], {}, {}, None
    for number, raw in enumerate(lines, 1):
        text = raw.strip()
        # Skip blank lines and comments
        if not text or text.startswith("#"):
            continue
        fields = [f.strip() for f in text.split(",")]
        if header is None:
            header = number
            if tuple(fields) != HEADER:
                raise PlacementError(f"{path}, line {number}: header {text!r} is not {','.join(HEADER)}")
            continue
        if len(fields) != len(HEADER):
            raise PlacementError(f"{path}, line {number}: {len(fields)} fields, not the {len(HEADER)} of "
                                 f"{','.join(HEADER)}")
        name, row_text, col_text, x_text, y_text, orient = fields
        # Check the cell
        if name not in known:
            raise PlacementError(f"{path}, line {number}: unknown cell {name!r}: linret builds "
                                 f"{', '.join(sorted(known))}")
        if name != cell:
            raise PlacementError(f"{path}, line {number}: cell {name} is not the array's cell {cell}")
        # Check the slot
        row = _whole(path, number, "row", row_text)
        col = _whole(path, number, "col", col_text)
        if not 0 <= row < rows:
            raise PlacementError(f"{path}, line {number}: row {row} is outside the array's rows 0 to {rows - 1}")
        if not 0 <= col < cols:
            raise PlacementError(f"{path}, line {number}: col {col} is outside the array's columns 0 to {cols - 1}")
        if (row, col) in seen:
            raise PlacementError(f"{path}, line {number}: row {row}, col {col} is placed twice "
                                 f"(first on line {seen[row, col]})")
        seen[row, col] = number
        # Check the corner against the slot
        x = _length(path, number, "x_um", x_text)
        y = _length(path, number, "y_um", y_text)
        if x != col * width:
            raise PlacementError(f"{path}, line {number}: x_um {x_text} is not col {col}'s corner "
                                 f"{col * width / 1000:g} um ({cell} is {width / 1000:g} um wide)")
        if y != row * height:
            raise PlacementError(f"{path}, line {number}: y_um {y_text} is not row {row}'s corner "
                                 f"{row * height / 1000:g} um ({cell} is {height / 1000:g} um high)")
        # Check the orientation
        if orient not in ORIENTATIONS:
            raise PlacementError(f"{path}, line {number}: unknown orientation {orient!r}: use one of "
                                 f"{', '.join(ORIENTATIONS)}")
        if orient not in allowed:
            raise PlacementError(f"{path}, line {number}: orientation {orient} moves {cell}'s bit lines off "
                                 f"their tracks; {cell} takes {' or '.join(allowed)}")
        # Keep one orientation a row: the word lines run edge to edge through the row
        first = row_orient.setdefault(row, (orient, number))
        if first[0] != orient:
            raise PlacementError(f"{path}, line {number}: row {row} takes {orient} here and {first[0]} on line "
                                 f"{first[1]}; {cell}'s word lines run edge to edge, so a row takes one orientation")
        placed.append(Placed(row, col, x, y, orient, number))
    if header is None:
        raise PlacementError(f"{path}: empty: no header line {','.join(HEADER)}")
    # Name the first empty slot
    for row in range(rows):
        for col in range(cols):
            if (row, col) not in seen:
                raise PlacementError(f"{path}: no line places row {row}, col {col} "
                                     f"({len(placed)} of the {rows * cols} cells of {rows} x {cols})")
    return placed
