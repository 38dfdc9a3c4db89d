"""GDS to PNG."""
import os
import sys
import tempfile
from dataclasses import dataclass

import klayout.db as db
import klayout.lay as lay          # renders without a display

LYP = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


@dataclass(frozen=True)
class Render:
    width_px: int = 800
    min_height_px: int = 200
    max_height_px: int = 1600
    margin: float = 0.04          # free border, as a fraction of the cell's extent
    font_size: int = 2            # label font: KLayout's size steps, 0 the smallest
    background: str = "#000000"   # the kit's colours are chosen for a dark canvas


class RenderError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set; the kit's layer properties cannot be read")
    path = os.path.join(root, *LYP)
    if not os.path.isfile(path):
        raise RenderError(f"no layer properties at {path}")
    return path


def top_cell(gds):
    """Reads the file once to name a bad input before the view loads it."""
    if not os.path.isfile(gds):
        raise RenderError(f"{gds}: no such file" if not os.path.exists(gds) else f"{gds}: not a file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise RenderError(f"{gds}: unreadable ({str(err).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RenderError(f"{gds}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise RenderError(f"{gds}: the top cell {tops[0].name} is empty")
    return tops[0].name, tops[0].dbbox()


def render(gds, png, style=Render()):
    lyp = layer_properties()
    name, box = top_cell(gds)
    height = round(style.width_px * box.height() / box.width() * (1 + 2 * style.margin))
    height = min(max(height, style.min_height_px), style.max_height_px)

    view = lay.LayoutView()
    view.set_config("background-color", style.background)
    view.set_config("grid-visible", "false")
    view.set_config("default-font-size", str(style.font_size))
    index = view.load_layout(gds, False)
    view.load_layer_props(lyp)
    view.cellview(index).cell_name = name
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * style.margin, box.height() * style.margin))

    out_dir = os.path.dirname(os.path.abspath(png))
    if not os.path.isdir(out_dir):
        raise RenderError(f"{png}: its folder does not exist")
    # Render to a temporary name and rename it, so a failed render leaves no PNG.
    fd, tmp = tempfile.mkstemp(prefix=".png-", suffix=".png", dir=out_dir)
    os.close(fd)
    try:
        os.chmod(tmp, 0o644)
        view.save_image(tmp, style.width_px, height)
        if os.path.getsize(tmp) == 0:
            raise RenderError(f"{gds}: KLayout wrote an empty image")
        os.replace(tmp, png)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    return name, style.width_px, height


def main(argv):
    if len(argv) != 3:
        print("usage: python flow/png.py IN.gds OUT.png", file=sys.stderr)
        return 2
    try:
        name, w, h = render(argv[1], argv[2])
    except (RenderError, OSError, RuntimeError) as err:
        print(f"png: {err}", file=sys.stderr)
        return 1
    print(f"png: {argv[2]}: {name}, {w} x {h} px")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
