"""GDS files for the checks."""
from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDSII stream: HEADER, 6 bytes long


def read_layout(path, error):
    """The layout of GDS file `path`; a missing, unreadable, empty or garbled file raises `error`."""
    source = Path(path)
    if not source.exists():
        raise error(f"GDS file {path} does not exist")
    if not source.is_file():
        raise error(f"GDS file {path} is not a file")
    try:
        with source.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as err:
        raise error(f"GDS file {path} cannot be read: {err.strerror}") from None
    if not head:
        raise error(f"GDS file {path} is empty")
    if head != GDS_HEADER:
        raise error(f"{path} is not a GDS file: it does not begin with a GDS HEADER record")
    layout = kdb.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as err:
        first = str(err).splitlines()[0] if str(err) else "no reason given"
        raise error(f"{path} is not a readable GDS file: {first}") from None
    return layout


def flat(layout, cell, pair):
    """The merged shapes of one GDS layer (layer, datatype) in `cell` and below it."""
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.begin_shapes(cell, index)).merged()
