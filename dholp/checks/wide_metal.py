import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

from dholp.checks.gds import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, Gds, GdsError, run_check

# RULES (um)
M1_SPACE, M1_WIDTH = 0.22, 0.3  # M1.e
MX_SPACE, MX_WIDTH = 0.24, 0.39  # M2.e to M5.e
LINE_RUN = 1.0  # run of M1.e to M5.e
WIDE_SPACE, WIDE_WIDTH, WIDE_RUN = 0.6, 10.0, 10.0  # M1.f to M5.f
TM2_SPACE, TM2_WIDTH, TM2_RUN = 5.0, 5.0, 50.0  # TM2.bR
MARGIN = 2.0  # a clean cell reports its tightest pair within this many times the space

NAME = "wide-metal"
LAYERS = [("Metal1", METAL1), ("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4), ("Metal5", METAL5),
          ("TopMetal2", TOPMETAL2)]
Rule = namedtuple("Rule", "name layer space width run")

RULES = [Rule("M1.e", METAL1, M1_SPACE, M1_WIDTH, LINE_RUN)]
RULES += [Rule("M%d.e" % number, layer, MX_SPACE, MX_WIDTH, LINE_RUN)
          for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))]
RULES += [Rule("M%d.f" % number, layer, WIDE_SPACE, WIDE_WIDTH, WIDE_RUN)
          for number, layer in ((1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))]
RULES += [Rule("TM2.bR", TOPMETAL2, TM2_SPACE, TM2_WIDTH, TM2_RUN)]


def wide_part(metal, width):
    """The parts of the metal wider than width (database units), by opening with half of it."""
    if width % 2:
        raise ValueError("width threshold of %d database units is odd" % width)
    return metal.sized(-width // 2).sized(width // 2)


def wide_run(pair, wide_edges):
    """Length of a facing edge pair along which at least one side bounds a wide part."""
    # The run is measured along the pair itself: the projection check clips both edges
    # to the stretch where they face each other, and only the stretches lying on the
    # boundary of a wide part count. Spans from the two sides are merged, not added.
    first = pair.first
    length = math.hypot(first.dx(), first.dy())
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length

    def span(edge):
        ends = sorted(point.x * ux + point.y * uy for point in (edge.p1, edge.p2))
        return ends[0], ends[1]

    low = max(span(pair.first)[0], span(pair.second)[0])
    high = min(span(pair.first)[1], span(pair.second)[1])
    spans = []
    for edge in (pair.first, pair.second):
        for piece in (db.Edges([edge]) & wide_edges).each():
            start, end = span(piece)
            start, end = max(start, low), min(end, high)
            if end > start:
                spans.append((start, end))

    total, reached = 0.0, -math.inf
    for start, end in sorted(spans):
        start = max(start, reached)
        if end > start:
            total += end - start
            reached = end
    return total


def pairs(metal, wide_edges, space, run):
    """(space, centre) of every facing pair closer than space with a wide run above run."""
    # Projection metric, so only the parts of edges that face each other are measured,
    # and shielded, so a line between two others hides them from each other.
    found = []
    checked = metal.space_check(space, False, db.Region.Projection, None, None, None)
    for pair in checked.each():
        if wide_run(pair, wide_edges) > run:
            found.append((pair.distance(), pair.bbox().center()))
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def check(path):
    """Report lines and verdict for one GDS; a GDS that can't be read raises GdsError."""
    gds = Gds(path)
    cell = gds.name
    missing = gds.nothing_on(LAYERS)
    if missing:
        return ["FAIL %s %s: %s" % (NAME, cell, missing)], False

    def place(point):
        return "(%.3f, %.3f)" % (gds.um(point.x), gds.um(point.y))

    lines = []
    tightest = None
    for rule in RULES:
        metal = gds.region(rule.layer)
        if metal.is_empty():
            continue
        wide = wide_part(metal, gds.units(rule.width))
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        space, run = gds.units(rule.space), gds.units(rule.run)

        violations = pairs(metal, wide_edges, space, run)
        for distance, centre in violations:
            lines.append("FAIL %s %s: space %.3f um at %s, below %g um"
                         % (rule.name, cell, gds.um(distance), place(centre), rule.space))
        if violations:
            distance, centre = violations[0]
            lines.append("WORST %s %s: %.3f um at %s" % (rule.name, cell, gds.um(distance), place(centre)))
            continue

        near = pairs(metal, wide_edges, gds.units(rule.space * MARGIN), run)
        if near and (tightest is None or near[0][0] / space < tightest[0]):
            tightest = (near[0][0] / space, rule, near[0])

    if lines:
        return lines, False
    if tightest is None:
        return ["PASS %s %s: no wide line within %g times its space of a neighbour" % (NAME, cell, MARGIN)], True
    _, rule, (distance, centre) = tightest
    return ["PASS %s %s: tightest %s space %.3f um at %s, limit %g um"
            % (NAME, cell, rule.name, gds.um(distance), place(centre), rule.space)], True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.checks.wide_metal",
                                     description="Metal spacing beside wide lines (M1.e to M5.e, M1.f to M5.f, TM2.bR)")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    return run_check(check, NAME, arguments.gds)


if __name__ == "__main__":
    sys.exit(main())
