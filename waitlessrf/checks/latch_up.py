import math
import sys
from dataclasses import dataclass

import klayout.db as db

from .layout import ACTIV, CONT, NSD_BLOCK, NWELL, PSD, picometres_per_unit, read_gds, region, um

PWELL_BLOCK = (46, 21)

# LU.b of the kit's layout rules, section 7.2
LIMIT_NM = 20_000

# The tie grown by a polygon of this many sides inscribed in a circle brackets the true distance
# within 0.03 %, 6 nm at 20 um. An area inside that band is tried once more at the limit with the finer
# polygon, whose band is under the database unit.
SIDES = 128
FINE_SIDES = 2048


class LatchUpError(Exception):
    pass


@dataclass
class Area:
    box: db.DBox
    point: db.DPoint
    distance: float
    bound: float


def _disc(radius, sides=SIDES):
    """A polygon inside the circle of `radius`, its vertices rounded inward."""
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


class Ties:
    def __init__(self, ties):
        self.polygons = list(ties.each())
        self.pieces = ties.decompose_convex_to_region()
        self.edges = [edge for polygon in self.polygons for edge in polygon.each_edge()]

    def near(self, area, radius):
        """The ties that can reach into `area` within `radius`."""
        return self.pieces.interacting(db.Region(area.bbox().enlarged(radius + 1, radius + 1)))

    def covers(self, area, radius, sides=SIDES):
        """True when the ties, grown by the inscribed polygon of `radius`, cover the area."""
        pieces = self.near(area, radius)
        grown = pieces.minkowski_sum(_disc(radius, sides)) if radius > 0 else pieces
        return (area - grown).is_empty()

    def uncovered(self, area, radius):
        pieces = self.near(area, radius)
        return area - (pieces.minkowski_sum(_disc(radius)) if radius > 0 else pieces)

    def distance(self, point):
        """Exact distance from a point to the nearest tie, zero inside one."""
        if any(polygon.inside(point) for polygon in self.polygons):
            return 0.0
        return min(_segment_distance(point, edge) for edge in self.edges)


def _segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def _vertices(residue):
    for polygon in residue.each():
        yield from polygon.each_point_hull()
        for hole in range(polygon.holes()):
            yield from polygon.each_point_hole(hole)


def _farthest(area, ties, ceiling, limit):
    """The point of `area` farthest from the ties, its exact distance and an upper bound on the
    area's distance, in database units.

    The farthest vertex is taken first and proved when the ties, grown by the inscribed polygon just
    around that distance, cover the area. Otherwise a bisection finds the least such radius and the
    farthest vertex of what is left uncovered just under it."""
    point = max(_vertices(area), key=ties.distance)
    distance = ties.distance(point)
    radius = math.ceil(distance / math.cos(math.pi / SIDES)) + 1
    if ties.covers(area, radius):
        high = radius
    else:
        low, high = radius, ceiling
        while high - low > 1:
            middle = (low + high) // 2
            if ties.covers(area, middle):
                high = middle
            else:
                low = middle
        point = max(_vertices(ties.uncovered(area, low)), key=ties.distance)
        distance = max(distance, ties.distance(point))

    # an area within the limit whose bound lies past it is tried at the limit itself
    if distance <= limit < high and (ties.covers(area, limit) or ties.covers(area, limit, FINE_SIDES)):
        high = limit
    return point, distance, high


def measure(gds_path):
    """Every N+ area outside NWell with the point farthest from a substrate tie, worst first."""
    layout, top = read_gds(gds_path, LatchUpError)
    picometres = picometres_per_unit(layout, gds_path, LatchUpError)
    if top.bbox().empty():
        raise LatchUpError(f"top cell {top.name} is empty")
    scale = layout.dbu
    limit = LIMIT_NM * 1000 // picometres
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        return [], "has no Activ shapes"

    # the kit's derivations: N+ is Activ without pSD or nSD:block, and the substrate is outside NWell and PWell:block
    substrate_excluded = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    plus = region(layout, top, PSD)
    n_areas = ((activ - plus - region(layout, top, NSD_BLOCK)) - substrate_excluded).merged()
    if n_areas.is_empty():
        return [], "has no N+ Activ in the substrate"

    # a contact counts only inside its tie, not one that touches the tie's edge from outside
    p_substrate = ((activ & plus) - substrate_excluded).merged()
    tie_region = p_substrate.interacting(region(layout, top, CONT).inside(p_substrate))
    if tie_region.is_empty():
        raise LatchUpError(f"{n_areas.count()} N+ Activ areas lie in the substrate and there is no substrate tie "
                           f"(P+ Activ outside NWell with a contact inside it)")

    ties = Ties(tie_region)
    extent = (n_areas + tie_region).bbox()
    ceiling = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / SIDES)) + 2
    areas = []
    for polygon in n_areas.each():
        point, distance, bound = _farthest(db.Region(polygon), ties, ceiling, limit)
        areas.append(Area(polygon.bbox().to_dtype(scale), point.to_dtype(scale), distance * scale, bound * scale))
    areas.sort(key=lambda area: -area.distance)
    return areas, f"has {len(areas)} N+ {'area' if len(areas) == 1 else 'areas'} in the substrate"


def judge(areas):
    """The areas that break the limit; one whose figure can't be told from the limit counts as breaking it."""
    limit = LIMIT_NM / 1000
    return [area for area in areas if area.distance > limit or area.bound > limit]


def _place(area):
    box = area.box
    corners = ", ".join(um(round(value * 1e6)) for value in (box.left, box.bottom, box.right, box.top))
    return (f"N+ area ({corners}) um reaches {area.distance:.3f} um from the nearest substrate tie, "
            f"farthest at ({um(round(area.point.x * 1e6))}, {um(round(area.point.y * 1e6))}) um")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m waitlessrf.checks.latch_up GDS", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        areas, summary = measure(path)
    except LatchUpError as error:
        print(f"latch-up check {path}: FAIL: {error}", file=sys.stderr)
        return 1
    limit = um(LIMIT_NM * 1000)
    if not areas:
        print(f"latch-up check {path}: {summary}, so LU.b has nothing to judge")
        return 0
    failing = judge(areas)
    for area in failing:
        if area.distance > LIMIT_NM / 1000:
            verdict = f"over {limit} um"
        else:
            verdict = f"and its bound of {area.bound:.4f} um can't be told from {limit} um"
        print(f"latch-up check {path}: FAIL: {_place(area)}, {verdict}", file=sys.stderr)
    if failing:
        return 1
    print(f"latch-up check {path}: {summary}, all within {limit} um; worst: {_place(areas[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
