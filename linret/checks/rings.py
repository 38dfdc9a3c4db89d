"""Guard rings of a GDS file."""
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from ..grid import Grid
from ..tech import TECH
from .gdsfile import flat, read_layout

LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
SHOWN_ALONE = 5         # N+ Activ shapes or N-wells in no ring, printed one by one


class RingCheckError(ValueError):
    """A GDS file that the ring check cannot read."""


@dataclass(frozen=True)
class Limit:
    """A least space from a ring's Activ to one derived layer inside its hole."""
    name: str               # as printed: "N+ Activ", "GatPoly", ...
    layer: str              # the derived layer measured
    rule: str               # the tech rules that make the limit
    limit_nm: int
    held: bool              # counted among what the ring holds


@dataclass(frozen=True)
class Space:
    limit: Limit
    value_nm: float = None  # None: nothing of the layer in the hole
    where_nm: tuple = None

    @property
    def passed(self):
        return self.value_nm is None or self.value_nm >= self.limit.limit_nm


@dataclass(frozen=True)
class Ring:
    number: int
    kind: str               # "ptap" or "ntap"
    box_nm: tuple
    closed: bool
    filled: bool            # an ntap ring whose own well covers its hole
    contacts: int
    bare_contacts: int      # contacts on the ring that Metal1 does not cover
    metal_closed: bool
    holds: tuple            # (name, count) of what lies in the hole, or in the box of an open ring
    spaces: tuple

    @property
    def label(self):
        return "ntap filled" if self.filled else self.kind

    @property
    def problems(self):
        found = []
        if not self.closed:
            found.append("open")
        if not self.contacts:
            found.append("no contacts")
        if self.bare_contacts:
            found.append(f"{self.bare_contacts} of {self.contacts} contacts not under Metal1")
        if self.closed and not self.metal_closed:
            found.append("Metal1 not closed")
        for space in self.spaces:
            if not space.passed:
                x, y = (v / 1000 for v in space.where_nm)
                found.append(f"{space.limit.name} {um(space.value_nm)} < {um(space.limit.limit_nm)} um "
                             f"({space.limit.rule}) at ({x:.3f}, {y:.3f}) um")
        return found


@dataclass(frozen=True)
class Held:
    """An N+ region or an N-well and the ring that holds it (None: no ring)."""
    kind: str               # "N+ region" or "N-well"
    box_nm: tuple
    shapes: int
    ring: int = None
    how: str = ""           # N-wells: "inside", "filled" or "well of"
    note: str = ""          # why no ring holds it

    @property
    def passed(self):
        return self.ring is not None


@dataclass(frozen=True)
class FileReport:
    path: str
    cell: str
    rings: tuple
    regions: tuple
    wells: tuple

    @property
    def failed_rings(self):
        return [ring for ring in self.rings if ring.problems]

    @property
    def loose_shapes(self):
        return sum(region.shapes for region in self.regions if not region.passed)

    @property
    def loose_wells(self):
        return sum(1 for well in self.wells if not well.passed)

    @property
    def failed(self):
        return bool(self.failed_rings or self.loose_shapes or self.loose_wells)


@lru_cache(maxsize=None)
def tech_limits():
    """The GDS layers and the spaces of each kind of ring, from the tech file."""
    grid = Grid.load(TECH)
    layers = {name: grid.layer(name) for name in LAYERS}
    r = grid.rule
    limits = {
        "ptap": (Limit("N+ Activ", "nplus", "Act.b", r("Act.b"), True),
                 Limit("GatPoly", "gatpoly", "pSD.c1 + pSD.j1", r("pSD.c1") + r("pSD.j1"), False),
                 Limit("N-well", "nwell", "NW.f1", r("NW.f1"), True)),
        "ntap": (Limit("N+ Activ", "nplus", "NW.e1 + NW.d1", r("NW.e1") + r("NW.d1"), True),
                 Limit("N-well", "other_wells", "NW.e1 + NW.b1", r("NW.e1") + r("NW.b1"), True),
                 Limit("ptap", "ptap", "NW.e1 + NW.f1", r("NW.e1") + r("NW.f1"), True)),
        "ntap filled": (Limit("P+ Activ", "pplus", "Act.b", r("Act.b"), True),
                        Limit("pSD", "psd", "pSD.d", r("pSD.d"), False)),
    }
    return layers, limits


def read_gds(path):
    """The layout and its one top cell; a file the check cannot use raises RingCheckError."""
    layout = read_layout(path, RingCheckError)
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"GDS file {path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:4]) + (", ..." if len(tops) > 4 else "")
        raise RingCheckError(f"GDS file {path} has {len(tops)} top cells ({names}); the ring check reads one")
    if tops[0].bbox().empty():
        raise RingCheckError(f"GDS file {path} holds no shapes")
    return layout, tops[0]


def derive(drawn):
    """The tap, diffusion and well layers that the rings are judged by."""
    activ, psd, nwell = drawn["Activ"], drawn["pSD"], drawn["NWell"]
    return {
        "ptap": ((activ & psd) - nwell).merged(),
        "ntap": ((activ & nwell) - psd).merged(),
        "nplus": ((activ - nwell) - psd).merged(),
        "pplus": ((activ & psd) & nwell).merged(),
        "nwell": nwell,
        "psd": psd,
        "gatpoly": drawn["GatPoly"],
        "cont": drawn["Cont"],
        "metal1": drawn["Metal1"],
    }


def check_file(path):
    """A FileReport of the rings, N+ regions and N-wells of the GDS file `path`."""
    layers, limits = tech_limits()
    layout, cell = read_gds(path)
    drawn = {name: flat(layout, cell, pair) for name, pair in layers.items()}
    if drawn["Activ"].is_empty():
        raise RingCheckError(f"GDS file {path} holds no Activ {layers['Activ'][0]}/{layers['Activ'][1]}, "
                             "so it has nothing for a ring to hold")
    scale = layout.dbu * 1000
    layer = derive(drawn)

    # Rings
    taps = []
    for kind in ("ptap", "ntap"):
        for polygon in layer[kind].each():
            if polygon.holes() or open_contents(kind, polygon, layer):
                taps.append((kind, polygon))
    taps.sort(key=lambda tap: (-tap[1].bbox().area(), tap[1].bbox().left, tap[1].bbox().bottom))
    rings, closed = [], {"ptap": [], "ntap": []}
    for number, (kind, polygon) in enumerate(taps, 1):
        ring, holes = measure_ring(number, kind, polygon, layer, limits, scale)
        rings.append(ring)
        if ring.closed:
            closed[kind].append((ring, polygon, holes))

    # N+ regions and N-wells
    regions = group_nplus(layer["nplus"], closed["ptap"], scale)
    wells = hold_wells(layer, closed["ntap"], scale)
    return FileReport(str(path), cell.name, tuple(rings), tuple(regions), tuple(wells))


def open_contents(kind, polygon, layer):
    """(name, count) of what lies in the box of a tap shape without a hole; empty when nothing does."""
    box = kdb.Region(polygon.bbox())
    found = [("N+ Activ", layer["nplus"].inside(box).count())]
    if kind == "ptap":
        found.append(("N-well", layer["nwell"].inside(box).count()))
    else:
        own = layer["nwell"].overlapping(kdb.Region(polygon))
        found.append(("N-well", (layer["nwell"] - own).inside(box).count()))
        found.append(("P+ Activ", layer["pplus"].inside(box).count()))
    return tuple((name, count) for name, count in found if count)


def holes_of(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def measure_ring(number, kind, polygon, layer, limits, scale):
    """The Ring of one tap polygon, and its holes."""
    ring = kdb.Region(polygon)
    ring_holes = holes_of(polygon)
    hole_region = kdb.Region()
    for hole in ring_holes:
        hole_region.insert(hole)

    # Contacts and the Metal1 loop
    contacts = layer["cont"].overlapping(ring)
    bare = contacts.not_inside(layer["metal1"])
    metal_holes = kdb.Region()
    for piece in (layer["metal1"] & ring).merged().each():
        for hole in holes_of(piece):
            metal_holes.insert(hole)
    metal_closed = bool(ring_holes) and all(kdb.Region(hole).inside(metal_holes).count() for hole in ring_holes)

    # Own well, and whether it fills the hole
    filled = False
    targets = dict(layer)
    if kind == "ntap":
        own = layer["nwell"].overlapping(ring)
        filled = bool(ring_holes) and (hole_region - own).is_empty()
        targets["other_wells"] = layer["nwell"] - own

    # Spaces to what the hole holds
    spaces, holds = [], []
    if ring_holes:
        reach = round(hole_region.bbox().width() + hole_region.bbox().height()) + 1
        for limit in limits["ntap filled" if filled else kind]:
            inside = targets[limit.layer].overlapping(hole_region)
            if limit.held:
                holds.append((limit.name, inside.count()))
            value, where = least_space(ring, inside, round(limit.limit_nm / scale), reach)
            if value is None:
                spaces.append(Space(limit))
            else:
                spaces.append(Space(limit, value * scale, (where[0] * scale, where[1] * scale)))
    else:
        holds = list(open_contents(kind, polygon, layer))

    box = polygon.bbox()
    return Ring(number, kind, tuple(v * scale for v in (box.left, box.bottom, box.right, box.top)),
                bool(ring_holes), filled, contacts.count(), bare.count(), metal_closed,
                tuple(holds), tuple(spaces)), ring_holes


def least_space(ring, targets, limit, reach):
    """(space, (x, y)) from the ring to the nearest target, in database units; (None, None) with no target."""
    if targets.is_empty():
        return None, None
    touching = targets.interacting(ring)
    if not touching.is_empty():
        centre = (touching.sized(1) & ring).bbox().center()
        return 0, (centre.x, centre.y)

    # Widen the search fourfold until a pair turns up. No target in the hole lies farther from the ring
    # than the hole's half perimeter, so the search stops there.
    distance = max(2 * limit, 1)
    while True:
        pairs = ring.separation_check(targets, distance, metrics=kdb.Region.Euclidian)
        if not pairs.is_empty() or distance >= reach:
            break
        distance = min(4 * distance, reach)
    if pairs.is_empty():
        raise RuntimeError("no space found from a ring to a shape in its hole")
    least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    centre = least.bbox().center()
    return least.distance(), (centre.x, centre.y)


def group_nplus(nplus, ptap_rings, scale):
    """Held entries of N+ Activ: one per ring that holds some, one per shape in no ring."""
    holder = {}
    for ring, _, holes in ptap_rings:
        for hole in holes:
            area = hole.area()
            for shape in nplus.inside(kdb.Region(hole)).each():
                if shape not in holder or area < holder[shape][0]:
                    holder[shape] = (area, ring.number)
    groups, loose = {}, []
    for shape in nplus.each():
        if shape in holder:
            groups.setdefault(holder[shape][1], []).append(shape.bbox())
        else:
            loose.append(shape.bbox())
    regions = [Held("N+ region", nm_box(boxes, scale), len(boxes), number)
               for number, boxes in sorted(groups.items())]
    loose.sort(key=lambda box: (box.bottom, box.left))
    regions += [Held("N+ region", nm_box([box], scale), 1, note="in no closed ptap ring") for box in loose]
    return regions


def hold_wells(layer, ntap_rings, scale):
    """Held entries of the N-wells, each with the ntap ring that holds it."""
    wells = []
    for well in layer["nwell"].each():
        region = kdb.Region(well)
        box = nm_box([well.bbox()], scale)
        own = [(ring, holes) for ring, polygon, holes in ntap_rings if kdb.Region(polygon).inside(region).count()]
        pplus = layer["pplus"].inside(region)

        # Filled ring holding every P+ Activ of the well
        filled = [(ring, holes) for ring, holes in own if ring.filled]
        if filled:
            held = kdb.Region()
            for _, holes in filled:
                for hole in holes:
                    held.insert(hole)
            if pplus.not_inside(held).is_empty():
                wells.append(Held("N-well", box, 1, filled[0][0].number, "filled"))
                continue

        # Separate ring around the well
        outer = None
        for ring, _, holes in ntap_rings:
            for hole in holes:
                if region.inside(kdb.Region(hole)).count() and (outer is None or hole.area() < outer[0]):
                    outer = (hole.area(), ring.number)
        if outer is not None:
            wells.append(Held("N-well", box, 1, outer[1], "inside"))
        elif own and pplus.is_empty():
            wells.append(Held("N-well", box, 1, own[0][0].number, "well of"))
        elif own:
            ring = own[0][0]
            why = "" if ring.filled else ", whose well does not fill it"
            wells.append(Held("N-well", box, 1, note=f"P+ Activ outside the hole of ring {ring.number}{why}"))
        else:
            wells.append(Held("N-well", box, 1, note="in no closed ntap ring"))
    return wells


def nm_box(boxes, scale):
    x0 = min(box.left for box in boxes)
    y0 = min(box.bottom for box in boxes)
    x1 = max(box.right for box in boxes)
    y1 = max(box.top for box in boxes)
    return tuple(v * scale for v in (x0, y0, x1, y1))


# Report lines

def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def box_text(box_nm):
    x0, y0, x1, y1 = box_nm
    return f"({um(x0)}, {um(y0)}) to ({um(x1)}, {um(y1)}) um"


def plural(number, noun):
    if noun.endswith("Activ") or noun == "ptap" or number == 1:
        return f"{number} {noun}"
    return f"{number} {noun}s"


def ring_line(ring):
    parts = [f"  ring {ring.number}", ring.label, box_text(ring.box_nm), "closed" if ring.closed else "open",
             plural(ring.contacts, "contact"), "Metal1 closed" if ring.metal_closed else "Metal1 open"]
    held = ", ".join(plural(count, name) for name, count in ring.holds if count) or "nothing"
    parts.append(("holds " if ring.closed else "around ") + held)
    if ring.spaces:
        shown = []
        for space in ring.spaces:
            value = "none" if space.value_nm is None else um(space.value_nm)
            sense = ">=" if space.passed else "<"
            shown.append(f"{space.limit.name} {value} {sense} {um(space.limit.limit_nm)}")
        parts.append("spaces " + ", ".join(shown) + " um")
    problems = ring.problems
    parts.append("FAIL  " + "; ".join(problems) if problems else "pass")
    return "  ".join(parts)


def held_line(held, number=None):
    if held.kind == "N+ region":
        name = f"  N+ region {number}" if held.passed else "  N+ Activ"
        what = plural(held.shapes, "N+ Activ") if held.passed else ""
    else:
        name, what = f"  N-well {number}", ""
    if not held.passed:
        tail = f"{held.note}  FAIL"
    elif held.how == "filled":
        tail = f"held by ring {held.ring}, its well filling the hole  pass"
    elif held.how == "well of":
        tail = f"well of ring {held.ring}  pass"
    else:
        tail = f"held by ring {held.ring}  pass"
    return "  ".join(part for part in (name, box_text(held.box_nm), what, tail) if part)


def report_lines(report, seconds=None):
    head = f"{report.path}  {report.cell}"
    if seconds is not None:
        head += f"  {seconds:.3f} s"
    lines = [head] + [ring_line(ring) for ring in report.rings]
    lines += loose_lines([r for r in report.regions if r.passed], [r for r in report.regions if not r.passed],
                         "N+ Activ in no closed ptap ring")
    lines += loose_lines([w for w in report.wells if w.passed], [w for w in report.wells if not w.passed],
                         "N-wells in no ntap ring")
    return lines


def loose_lines(held, loose, more):
    lines = [held_line(entry, number) for number, entry in enumerate(held, 1)]
    lines += [held_line(entry, len(held) + number) for number, entry in enumerate(loose[:SHOWN_ALONE], 1)]
    if len(loose) > SHOWN_ALONE:
        lines.append(f"  and {len(loose) - SHOWN_ALONE} more {more}")
    return lines
