"""Latch-up reach and wide-line space of a GDS."""
import heapq
import math
from dataclasses import dataclass
from functools import lru_cache
from itertools import combinations

import klayout.db as kdb

from ..grid import Grid
from ..tech import TECH, TechError, read
from ..units import nm
from .gdsfile import flat, read_layout

# Printed rule, tech rule and metal of each wide-line figure
WIDE_RULES = (
    ("M1.e", "M1.e", "Metal1"), ("M1.f", "M1.f", "Metal1"),
    ("M2.e", "Mn.e", "Metal2"), ("M2.f", "Mn.f", "Metal2"),
    ("M3.e", "Mn.e", "Metal3"), ("M3.f", "Mn.f", "Metal3"),
    ("M4.e", "Mn.e", "Metal4"), ("M4.f", "Mn.f", "Metal4"),
    ("M5.e", "Mn.e", "Metal5"), ("M5.f", "Mn.f", "Metal5"),
    ("TM2.bR", "TM2.bR", "TopMetal2"),
)
TOLERANCE_NM = 1.0          # bracket of the LU.b figure
SMALLEST_PIECE_NM = 0.25    # N+ pieces are split no finer
NODE_BUDGET = 400_000       # N+ pieces the LU.b search may evaluate


class RuleCheckError(ValueError):
    """A GDS file that the rule check cannot read."""


@dataclass(frozen=True)
class WideRule:
    """A space that holds beside a line wider than `width_nm` over a parallel run of more than `run_nm`."""
    name: str
    metal: str
    space_nm: int
    width_nm: int
    run_nm: int


@dataclass(frozen=True)
class Figure:
    """One measured figure of one cell against its limit."""
    rule: str
    limit_nm: int
    most: bool                  # the figure may be at most the limit (LU.b), else at least
    value_nm: float = None
    passed: bool = True
    note: str = ""              # stands in for the figure: "no N+ Activ", "no wide line", ...
    where_nm: tuple = None      # the worst point, or the middle of the least space
    upper_nm: float = None      # LU.b: the upper end of the figure's bracket


@dataclass(frozen=True)
class CellReport:
    path: str
    cell: str
    figures: tuple

    @property
    def failed(self):
        return [f for f in self.figures if not f.passed]


@dataclass(frozen=True)
class Layers:
    activ: tuple
    psd: tuple
    nsd_block: tuple
    nwell: tuple
    pwell_block: tuple
    metals: dict


@lru_cache(maxsize=None)
def tech_rules():
    """The layers, the LU.b limit and the wide-line rules, from the tech file."""
    grid = Grid.load(TECH)
    rules = read(TECH)["rules"]
    layers = Layers(activ=grid.layer("Activ"), psd=grid.layer("pSD"), nsd_block=grid.layer("nSD", "block"),
                    nwell=grid.layer("NWell"), pwell_block=grid.layer("PWell", "block"),
                    metals={metal: grid.layer(metal) for _, _, metal in WIDE_RULES})
    wide = []
    for name, rule, metal in WIDE_RULES:
        try:
            entry = rules[rule]
            wide.append(WideRule(name, metal, grid.rule(rule), nm(entry["wider_than"]), nm(entry["run_above"])))
        except (KeyError, TypeError, ValueError) as err:
            raise TechError(f"technology file {TECH}.yaml: rule {rule} needs value, wider_than and run_above "
                            f"({err})") from None
    return layers, grid.rule("LU.b"), tuple(wide)


def read_gds(path):
    """The layout of a GDS file; a missing, empty or garbled file, or one of no cell, raises RuleCheckError."""
    layout = read_layout(path, RuleCheckError)
    if not layout.top_cells():
        raise RuleCheckError(f"GDS file {path} holds no cell")
    return layout


def check_file(path):
    """A CellReport for every top cell of the GDS file `path`."""
    layers, lu_limit, wide = tech_rules()
    layout = read_gds(path)
    scale = layout.dbu * 1000
    reports = []
    for cell in layout.top_cells():
        regions = {name: flat(layout, cell, getattr(layers, name))
                   for name in ("activ", "psd", "nsd_block", "nwell", "pwell_block")}
        figures = [latch_up(regions, lu_limit, scale)]
        for rule in wide:
            figures.append(wide_space(flat(layout, cell, layers.metals[rule.metal]), rule, scale))
        reports.append(CellReport(str(path), cell.name, tuple(figures)))
    return reports


# LU.b

def substrate(regions):
    """N+ Activ and pSD ties outside NWell and PWell block, as the kit derives nactiv and ptap."""
    outside = regions["nwell"] + regions["pwell_block"]
    nplus = regions["activ"] - (regions["psd"] + regions["nsd_block"]) - outside
    ties = (regions["activ"] & regions["psd"]) - outside
    return nplus, ties


def latch_up(regions, limit_nm, scale=1.0):
    """The LU.b figure: the largest distance from a point of N+ Activ to the nearest tie."""
    nplus, ties = substrate(regions)
    if nplus.is_empty():
        return Figure("LU.b", limit_nm, True, note="no N+ Activ")
    if ties.is_empty():
        return Figure("LU.b", limit_nm, True, passed=False, note="N+ Activ, no pSD tie")
    index = TieIndex(convex_pieces(ties))
    search = Reach(index, limit_nm / scale, TOLERANCE_NM / scale, SMALLEST_PIECE_NM / scale)
    lower, upper, point, decided = search.run(convex_pieces(nplus))
    where = (point[0] * scale, point[1] * scale)
    if not decided:
        return Figure("LU.b", limit_nm, True, lower * scale, False, where_nm=where, upper_nm=upper * scale,
                      note=f"undecided between {lower * scale / 1000:.4f} and {upper * scale / 1000:.4f} um")
    return Figure("LU.b", limit_nm, True, lower * scale, upper <= search.limit, where_nm=where,
                  upper_nm=upper * scale)


def convex_pieces(region):
    """Every polygon of `region` cut into convex pieces, each a list of (x, y) in database units."""
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex(kdb.Polygon.PO_any):
            pieces.append([(float(p.x), float(p.y)) for p in piece.each_point()])
    return pieces


def box_of(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def is_box(points):
    if len(points) != 4:
        return False
    x0, y0, x1, y1 = box_of(points)
    return all(x in (x0, x1) and y in (y0, y1) for x, y in points)


def inside_convex(points, x, y):
    sign = 0
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        cross = (bx - ax) * (y - ay) - (by - ay) * (x - ax)
        if cross:
            if sign and (cross > 0) != (sign > 0):
                return False
            sign = cross
    return True


def segment_distance(x, y, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / length2))
    return math.hypot(x - ax - t * dx, y - ay - t * dy)


class Tie:
    """One convex piece of a tie, with the distance to it from any point."""

    def __init__(self, points):
        self.points = points
        self.box = box_of(points)
        self.rectangle = is_box(points)

    def distance(self, x, y):
        x0, y0, x1, y1 = self.box
        if self.rectangle:
            return math.hypot(max(x0 - x, 0.0, x - x1), max(y0 - y, 0.0, y - y1))
        if inside_convex(self.points, x, y):
            return 0.0
        pts = self.points
        return min(segment_distance(x, y, *a, *b) for a, b in zip(pts, pts[1:] + pts[:1]))


class TieIndex:
    """Ties in square buckets, so a nearest-tie search reads only the buckets around its point."""

    def __init__(self, pieces):
        self.ties = [Tie(points) for points in pieces]
        x0 = min(t.box[0] for t in self.ties)
        y0 = min(t.box[1] for t in self.ties)
        x1 = max(t.box[2] for t in self.ties)
        y1 = max(t.box[3] for t in self.ties)
        # Size the buckets to hold about one tie each
        self.size = max(math.sqrt(max(x1 - x0, 1.0) * max(y1 - y0, 1.0) / len(self.ties)), 1.0)
        self.buckets = {}
        for number, tie in enumerate(self.ties):
            bx0, by0, bx1, by1 = (self.bucket(v) for v in tie.box)
            for i in range(bx0, bx1 + 1):
                for j in range(by0, by1 + 1):
                    self.buckets.setdefault((i, j), []).append(number)
        self.span = (self.bucket(x0), self.bucket(y0), self.bucket(x1), self.bucket(y1))

    def bucket(self, v):
        return math.floor(v / self.size)

    def nearest(self, x, y):
        """(distance, tie number) of the tie nearest to (x, y)."""
        bx, by = self.bucket(x), self.bucket(y)
        ix0, iy0, ix1, iy1 = self.span
        best, found = math.inf, -1
        ring = 0
        while True:
            for key in self.ring(bx, by, ring):
                for number in self.buckets.get(key, ()):
                    d = self.ties[number].distance(x, y)
                    if d < best:
                        best, found = d, number
            # Stop once every bucket is read or no unread tie can be nearer
            if bx - ring <= ix0 and by - ring <= iy0 and bx + ring >= ix1 and by + ring >= iy1:
                return best, found
            margin = min(x - (bx - ring) * self.size, (bx + ring + 1) * self.size - x,
                         y - (by - ring) * self.size, (by + ring + 1) * self.size - y)
            if best <= margin:
                return best, found
            ring += 1

    def ring(self, bx, by, ring):
        """The keys of the occupied span's buckets at Chebyshev distance `ring` from (bx, by)."""
        ix0, iy0, ix1, iy1 = self.span
        if ring == 0:
            return [(bx, by)]
        keys = []
        for j in (by - ring, by + ring):
            if iy0 <= j <= iy1:
                keys.extend((i, j) for i in range(max(bx - ring, ix0), min(bx + ring, ix1) + 1))
        for i in (bx - ring, bx + ring):
            if ix0 <= i <= ix1:
                keys.extend((i, j) for j in range(max(by - ring + 1, iy0), min(by + ring - 1, iy1) + 1))
        return keys


class Reach:
    """Branch and bound over N+ pieces for the largest distance to the nearest tie.

    A piece's upper bound is the least of three: the distance at the middle of its box plus the reach
    to its farthest corner, the farthest corner from one near tie, and the farthest corner of a
    weighted sum of the distances to two near ties. The last is tight where a piece straddles the
    line midway between two ties, so a cell of identical ridges needs no fine split along them.
    """

    def __init__(self, index, limit, tolerance, smallest):
        self.index = index
        self.limit = limit
        self.tolerance = tolerance
        self.smallest = smallest
        self.nodes = 0

    def evaluate(self, points):
        x0, y0, x1, y1 = box_of(points)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        lower, worst, near = -1.0, None, set()
        for x, y in points:
            d, number = self.index.nearest(x, y)
            near.add(number)
            if d > lower:
                lower, worst = d, (x, y)
        centre, number = self.index.nearest(cx, cy)
        near.add(number)
        if centre > lower and inside_convex(points, cx, cy):
            lower, worst = centre, (cx, cy)
        reach = max(math.hypot(x - cx, y - cy) for x, y in points)
        upper = centre + reach
        ties = [self.index.ties[n] for n in near]
        corner = [[tie.distance(x, y) for x, y in points] for tie in ties]
        for distances in corner:
            upper = min(upper, max(distances))
        for a, b in combinations(corner, 2):
            upper = min(upper, weighted_bound(a, b))
        self.nodes += 1
        return lower, max(upper, lower), worst

    def run(self, pieces):
        """(lower, upper, worst point, decided) of the largest distance over every piece."""
        heap = []
        lower, worst = -1.0, None
        settled = -1.0      # the greatest upper bound of a piece too small to split
        for number, points in enumerate(pieces):
            low, high, point = self.evaluate(points)
            if low > lower:
                lower, worst = low, point
            heapq.heappush(heap, (-high, -low, -number, points))
        counter = len(pieces)
        while heap:
            upper = max(-heap[0][0], settled)
            if upper - lower < self.tolerance and not (lower <= self.limit < upper):
                break
            if self.nodes >= NODE_BUDGET:
                break
            high, _, _, points = heapq.heappop(heap)
            if -high <= lower:
                continue
            x0, y0, x1, y1 = box_of(points)
            if math.hypot(x1 - x0, y1 - y0) < self.smallest:
                settled = max(settled, -high)
                continue
            for half in split(points, x0, y0, x1, y1):
                low, high, point = self.evaluate(half)
                if low > lower:
                    lower, worst = low, point
                counter += 1
                heapq.heappush(heap, (-high, -low, -counter, half))
        upper = max(-heap[0][0] if heap else lower, settled, lower)
        decided = not (lower <= self.limit < upper)
        return lower, upper, worst, decided


def weighted_bound(a, b):
    """The least over 0 <= t <= 1 of the largest corner value of t * a + (1 - t) * b."""
    lines = [(bv, av - bv) for av, bv in zip(a, b)]
    candidates = [0.0, 1.0]
    for (c1, s1), (c2, s2) in combinations(lines, 2):
        if s1 != s2:
            t = (c2 - c1) / (s1 - s2)
            if 0.0 < t < 1.0:
                candidates.append(t)
    return min(max(c + s * t for c, s in lines) for t in candidates)


def split(points, x0, y0, x1, y1):
    """The two halves of a convex piece, cut across the longer side of its box."""
    if x1 - x0 >= y1 - y0:
        middle = (x0 + x1) / 2
        return [p for p in (clip(points, 0, middle, True), clip(points, 0, middle, False)) if p]
    middle = (y0 + y1) / 2
    return [p for p in (clip(points, 1, middle, True), clip(points, 1, middle, False)) if p]


def clip(points, axis, cut, below):
    """The part of a convex piece on one side of the line where coordinate `axis` equals `cut`."""
    def keep(p):
        return p[axis] <= cut if below else p[axis] >= cut

    kept = []
    for p, q in zip(points, points[1:] + points[:1]):
        if keep(p):
            kept.append(p)
        if keep(p) != keep(q) and p[axis] != cut and q[axis] != cut:
            t = (cut - p[axis]) / (q[axis] - p[axis])
            kept.append((p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1])))
    return kept if len(kept) >= 3 else None


# Space beside a wide line

def wide_space(metal, rule, scale=1.0):
    """The least space from a part of `metal` wider than the rule's width to other metal, over a
    parallel run of more than the rule's run, searched up to twice the rule's space."""
    half = round(rule.width_nm / 2 / scale)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Figure(rule.name, rule.space_nm, False, note="no wide line")
    search = round(2 * rule.space_nm / scale)
    run = round(rule.run_nm / scale) + 1
    options = (False, kdb.Region.Euclidian, None, run, None, True, kdb.Region.NoOppositeFilter,
               kdb.Region.NoRectFilter, False, kdb.Region.IgnoreProperties, kdb.Region.NeverIncludeZeroDistance)
    # A two-layer check skips edges of a polygon that overlaps the wide part, so the narrow rest of
    # each wide polygon is a layer of its own and the wide parts are checked against each other alone.
    pairs = list(wide.separation_check(metal - wide, search, *options).each())
    pairs += list(wide.space_check(search, *options).each())
    if not pairs:
        return Figure(rule.name, rule.space_nm, False,
                      note=f"nothing within {2 * rule.space_nm / 1000:.3f} um")
    least = min(pairs, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    centre = least.bbox().center()
    value = least.distance() * scale
    return Figure(rule.name, rule.space_nm, False, value, value >= rule.space_nm,
                  where_nm=(centre.x * scale, centre.y * scale))


# Report lines

def figure_line(figure):
    """One aligned line: the rule, the figure, its limit, pass or FAIL and where."""
    sense = "<=" if figure.most else ">="
    shown = figure.note if figure.value_nm is None else f"{figure.value_nm / 1000:.3f} um"
    limit = f"limit {sense} {figure.limit_nm / 1000:.3f} um"
    verdict = "pass" if figure.passed else "FAIL"
    text = f"  {figure.rule:<7} {shown:<24} {limit:<20} {verdict}"
    if figure.where_nm is not None:
        x, y = (v / 1000 for v in figure.where_nm)
        place = "worst point" if figure.most else "at"
        text += f"  {place} ({x:.3f}, {y:.3f}) um"
    if figure.value_nm is not None and figure.note:
        text += f"  {figure.note}"
    return text


def report_lines(report, seconds=None):
    head = f"{report.path}  {report.cell}"
    if seconds is not None:
        head += f"  {seconds:.3f} s"
    return [head] + [figure_line(f) for f in report.figures]
