"""Move or remove a GDS label."""
import os
import re
import sys
import tempfile
import warnings
from dataclasses import dataclass

import gdstk

USAGE = "usage: python flow/move_label.py GDS LABEL LAYER/DATATYPE | --remove"
REMOVE = "--remove"
# LAYER and TEXTTYPE are two-byte records in GDSII.
MAX_NUMBER = 65535


class EditError(Exception):
    pass


@dataclass(frozen=True)
class LabelEdit:
    gds: str
    text: str
    pair: tuple | None      # (layer, texttype) to move to; None removes the label

    def what(self):
        return "removed" if self.pair is None else f"moved to {self.pair[0]}/{self.pair[1]}"


def parse_pair(word):
    match = re.fullmatch(r"(\d+)/(\d+)", word)
    if not match or max(int(n) for n in match.groups()) > MAX_NUMBER:
        raise EditError(f"{word}: not a LAYER/DATATYPE pair (two integers 0 to {MAX_NUMBER}, as 8/25)")
    return int(match[1]), int(match[2])


def read(path):
    """The library, or EditError. gdstk reports on the C stream, so fd 2 is caught while it reads."""
    if not os.path.isfile(path):
        raise EditError(f"{path}: no such file" if not os.path.exists(path) else f"{path}: not a file")
    saved = os.dup(2)
    with tempfile.TemporaryFile(mode="w+") as caught:
        os.dup2(caught.fileno(), 2)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                lib = gdstk.read_gds(path)
            error = None
        except (OSError, RuntimeError) as err:
            error = str(err)
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        caught.seek(0)
        said = [line.removeprefix("[GDSTK] ").strip() for line in caught if line.strip()]
    if error is not None:
        raise EditError(f"{path}: unreadable GDS ({said[-1] if said else error})")
    # A record that gdstk skips would be lost on writing; such a file is not rewritten.
    if said:
        raise EditError(f"{path}: gdstk reads it with a warning ({said[0]}); not rewritten")
    return lib


def top_cell(path, lib):
    tops = lib.top_level()
    if len(tops) != 1 or not isinstance(tops[0], gdstk.Cell):
        raise EditError(f"{path}: {len(tops)} top cells, one expected")
    return tops[0]


def apply(edit):
    """Edit the file; return the line that says what was done."""
    lib = read(edit.gds)
    top = top_cell(edit.gds, lib)
    found = [label for label in top.labels if label.text == edit.text]
    if not found:
        raise EditError(f"{edit.gds}: no label {edit.text} in the top cell {top.name}")
    if len(found) > 1:
        raise EditError(f"{edit.gds}: {len(found)} labels {edit.text} in the top cell {top.name}, one expected")
    label, = found
    was = f"{label.layer}/{label.texttype}"
    if edit.pair is None:
        top.remove(label)
    else:
        label.layer, label.texttype = edit.pair

    folder = os.path.dirname(os.path.abspath(edit.gds))
    # Write to a temporary name in the same folder and rename it, so a failed write leaves the file untouched.
    fd, tmp = tempfile.mkstemp(prefix=f".{os.path.basename(edit.gds)}.", suffix=".tmp", dir=folder)
    os.close(fd)
    try:
        os.chmod(tmp, os.stat(edit.gds).st_mode & 0o777)
        # Keep polygons unsplit and the file's own timestamp, so a file that gdstk wrote changes only in the label.
        lib.write_gds(tmp, max_points=0, timestamp=gdstk.gds_timestamp(edit.gds))
        os.replace(tmp, edit.gds)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    x, y = label.origin
    return f"{edit.gds}: label {edit.text} of {top.name} at ({x:.3f}, {y:.3f}) on {was} {edit.what()}"


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    _, path, text, target = argv
    try:
        edit = LabelEdit(path, text, None if target == REMOVE else parse_pair(target))
        print(f"move_label: {apply(edit)}")
    except (EditError, OSError) as err:
        print(f"move_label: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
