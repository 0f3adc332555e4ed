import argparse
import math
import sys

import klayout.db as db

from dholp.checks.gds import ACTIV, CONT, NWELL, PSD, Gds, GdsError, run_check

RULE = "LU.b"
REACH = 20.0  # um from any N+ outside NWell to a substrate tie
CIRCLE_SIDES = 512  # radius error under 0.4 nm at 20 um, below the 1 nm grid


def nplus_and_ties(gds):
    """N+ areas outside NWell, and the substrate ties that carry a contact."""
    activ = gds.region(ACTIV)
    psd = gds.region(PSD)
    nwell = gds.region(NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).overlapping(gds.region(CONT))
    return nplus, ties


def disk(centre, radius):
    # The polygon is drawn around the circle with flat sides facing the axes, so an
    # axis-aligned reach is exact and a diagonal one errs outward by well under a grid step.
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (step + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(centre.x + outer * math.cos(angle)),
                               round(centre.y + outer * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius, cache):
    """Everything within radius (database units) of a tie."""
    if radius in cache:
        return cache[radius]
    covered = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            nx, ny = -dy * radius / length, dx * radius / length
            band = [(edge.p1.x + nx, edge.p1.y + ny), (edge.p2.x + nx, edge.p2.y + ny),
                    (edge.p2.x - nx, edge.p2.y - ny), (edge.p1.x - nx, edge.p1.y - ny)]
            covered.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in band]))
            covered.insert(disk(edge.p1, radius))
    covered.merge()
    cache[radius] = covered
    return covered


def distance_to(point, ties):
    """Exact Euclidean distance in database units from a point outside the ties."""
    best = math.inf
    for polygon in ties.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
            along = min(1.0, max(0.0, along))
            best = min(best, math.hypot(point.x - edge.p1.x - along * dx,
                                        point.y - edge.p1.y - along * dy))
    return best


def farthest(area, ties, cache):
    """(distance, point) of the point of an N+ area farthest from every tie, on the grid."""
    box = area.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    outside = 0
    inside = math.ceil(max(corner.distance(anchor) for corner in corners)) + 1

    # bisection on the grid, keeping what is left uncovered at the last miss
    left = area.dup()
    while inside - outside > 1:
        radius = (inside + outside) // 2
        uncovered = area - reach(ties, radius, cache)
        if uncovered.is_empty():
            inside = radius
        else:
            outside = radius
            left = uncovered

    # exact distance at the corners and centres of the last uncovered slivers
    best, where = -1.0, None
    for polygon in left.each():
        for point in [edge.p1 for edge in polygon.each_edge()] + [polygon.bbox().center()]:
            distance = distance_to(point, ties)
            if distance > best:
                best, where = distance, point
    return round(best), where


def check(path):
    """Report lines and verdict for one GDS; a GDS that can't be read raises GdsError."""
    gds = Gds(path)
    cell = gds.name
    missing = gds.nothing_on([("Activ", ACTIV)])
    if missing:
        return ["FAIL %s %s: %s" % (RULE, cell, missing)], False
    nplus, ties = nplus_and_ties(gds)
    if nplus.is_empty():
        return ["PASS %s %s: no N+ outside NWell" % (RULE, cell)], True

    def place(point):
        return "(%.3f, %.3f)" % (gds.um(point.x), gds.um(point.y))

    if ties.is_empty():
        lines = ["FAIL %s %s: N+ at %s has no substrate tie in the cell"
                 % (RULE, cell, place(area.bbox().center())) for area in nplus.each()]
        return lines + ["WORST %s %s: no substrate tie" % (RULE, cell)], False

    found = []
    cache = {}
    for area in nplus.each():
        found.append(farthest(db.Region(area), ties, cache))
    found.sort(key=lambda item: (-item[0], item[1].x, item[1].y))
    limit = gds.units(REACH)
    worst, where = found[0]
    if worst <= limit:
        return ["PASS %s %s: farthest N+ is %.3f um from a tie, at %s"
                % (RULE, cell, gds.um(worst), place(where))], True
    lines = ["FAIL %s %s: N+ at %s is %.3f um from the nearest tie, above %g um"
             % (RULE, cell, place(point), gds.um(distance), REACH)
             for distance, point in found if distance > limit]
    return lines + ["WORST %s %s: %.3f um at %s" % (RULE, cell, gds.um(worst), place(where))], False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.checks.latchup",
                                     description="LU.b: every N+ outside NWell within %g um of a substrate tie" % REACH)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    return run_check(check, RULE, arguments.gds)


if __name__ == "__main__":
    sys.exit(main())
