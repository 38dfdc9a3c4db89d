"""Boxes of laygo2 shapes."""


def box_of(obj):
    """(x0, y0, x1, y1) of a laygo2 Rect or Pin, extensions included, as Python ints."""
    (ax, ay), (bx, by) = obj.xy.tolist()
    xs, ys = sorted((int(ax), int(bx))), sorted((int(ay), int(by)))
    hx, vy = int(getattr(obj, "hextension", 0) or 0), int(getattr(obj, "vextension", 0) or 0)
    return xs[0] - hx, ys[0] - vy, xs[1] + hx, ys[1] + vy
