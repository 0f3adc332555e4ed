import argparse
import math
import sys

import klayout.db as db

from dholp.checks.gds import ACTIV, CONT, GATPOLY, METAL1, MIM, NWELL, POLYRES, PSD, THICKGATEOX, Gds, GdsError

CONTACT_ROWS = 2
CONTACT_PITCH = 0.34         # centre to centre along a row, and from either end of a side
ROW_TOLERANCE = 0.08         # contact centres this close across a side share a row
SUPPLY = {"p": "VSS", "n": "VDD"}

# A row through a corner may end at most one pitch, half a contact and the 0.07 um Activ
# enclosure of Cont (Cnt.c) from the outer edge. Beyond that, one more contact would fit.
CORNER_REACH = CONTACT_PITCH + 0.08 + 0.07

# NWell enclosure of the n+ taps of an n ring, inside and outside ThickGateOx
WELL_RULES = (("NW.e1", 0.62, True), ("NW.e", 0.24, False))

# Closing an open band with growing steps finds the gap that keeps it from being a loop.
CLOSING_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0)

SIDES = ("bottom", "top", "left", "right")
CORNERS = (("bottom-left", "bottom", "left"), ("bottom-right", "bottom", "right"),
           ("top-left", "top", "left"), ("top-right", "top", "right"))

# device, plural, ring kind it needs
DEVICES = (("nmos gate", "nmos gates", "p"), ("pmos gate", "pmos gates", "n"),
           ("resistor body", "resistor bodies", "p"), ("MIM capacitor", "MIM capacitors", "p"))
ARTICLE = {"p": "a p", "n": "an n"}


class Ring:
    """One band of ring diffusion, with its outline once closed."""

    def __init__(self, kind, band, closed=None, gaps=None):
        self.kind = kind
        self.band = band
        self.closed = closed if closed is not None else band
        self.gaps = gaps if gaps is not None else db.Region()
        self.hole = self.closed.holes()
        self.outer = self.closed.bbox()
        self.inner = self.hole.bbox()

    @property
    def is_loop(self):
        return self.gaps.is_empty() and self.hole.count() == 1

    def is_rectangular(self):
        area = self.outer.area() - self.inner.area()
        return self.hole.count() == 1 and self.closed.area() == area

    def bands(self):
        """Each side's part of the band. Bottom and top take the corners."""
        o, i = self.outer, self.inner
        return {"bottom": db.Box(o.left, o.bottom, o.right, i.bottom),
                "top": db.Box(o.left, i.top, o.right, o.top),
                "left": db.Box(o.left, i.bottom, i.left, i.top),
                "right": db.Box(i.right, i.bottom, o.right, i.top)}

    def straight(self, side):
        """The side between the inner corners, as (box, along x)."""
        o, i = self.outer, self.inner
        if side == "bottom":
            return db.Box(i.left, o.bottom, i.right, i.bottom), True
        if side == "top":
            return db.Box(i.left, i.top, i.right, o.top), True
        if side == "left":
            return db.Box(o.left, i.bottom, i.left, i.top), False
        return db.Box(i.right, i.bottom, o.right, i.top), False

    def corner(self, name):
        """The corner square, and the outer end of the run of each side that meets there."""
        o, i = self.outer, self.inner
        vertical, horizontal = name.split("-")
        bottom, left = vertical == "bottom", horizontal == "left"
        square = db.Box(o.left if left else i.right, o.bottom if bottom else i.top,
                        i.left if left else o.right, i.bottom if bottom else o.top)
        return square, {vertical: o.left if left else o.right, horizontal: o.bottom if bottom else o.top}

    def nearest_side(self, point):
        def gap(box):
            return math.hypot(max(box.left - point.x, 0, point.x - box.right),
                              max(box.bottom - point.y, 0, point.y - box.top))
        bands = self.bands()
        return min(SIDES, key=lambda side: gap(bands[side]))

    def side_of(self, box):
        centre, inner = box.center(), self.inner
        if centre.y < inner.bottom:
            return "bottom"
        if centre.y > inner.top:
            return "top"
        return "left" if centre.x < inner.left else "right"


class Report:

    def __init__(self, cell):
        self.cell = cell
        self.lines = []

    def ring(self, kind, place, finding):
        self.lines.append("%s: %s ring, %s: %s" % (self.cell, kind, place, finding))

    def cell_problem(self, finding):
        self.lines.append("%s: %s" % (self.cell, finding))


def um(gds, value):
    return "%.3f" % gds.um(value)


# FINDING RINGS
def close_bands(gds, bands):
    """Loops made by closing open bands over their gaps, and the bands that stay open."""
    loops, remaining = [], bands.dup()
    for step in CLOSING_STEPS:
        size = gds.units(step)
        for polygon in remaining.sized(size).sized(-size).each():
            if polygon.holes() == 1:
                closed = db.Region(polygon)
                loops.append((remaining & closed, closed))
                remaining -= closed
    return loops, remaining


def corner(gds, polygon):
    return "(%s, %s) um" % (um(gds, polygon.bbox().left), um(gds, polygon.bbox().bottom))


def find_rings(gds, report):
    activ, psd, nwell = gds.region(ACTIV), gds.region(PSD), gds.region(NWELL)
    diffusion = {"p": (activ & psd) - nwell, "n": (activ & nwell) - psd}
    # Merge again with corners that only touch kept apart, or a band that meets itself at a
    # point would count as a closed loop.
    diffusion = {kind: region.merged(True, 0) for kind, region in diffusion.items()}
    rings = []
    for kind in ("p", "n"):
        open_bands = db.Region()
        for polygon in diffusion[kind].each():
            if polygon.holes() == 1:
                rings.append(Ring(kind, db.Region(polygon)))
            elif polygon.holes() > 1:
                report.ring(kind, "loop", "band at %s with %d holes, needs 1" % (corner(gds, polygon), polygon.holes()))
            else:
                open_bands.insert(polygon)
        loops, remaining = close_bands(gds, open_bands)
        rings += [Ring(kind, band, closed, closed - band) for band, closed in loops]
        for polygon in remaining.each():
            report.ring(kind, "loop", "open band at %s with no hole, needs a closed loop" % corner(gds, polygon))
    rings.sort(key=lambda ring: (ring.kind != "p", ring.outer.left, ring.outer.bottom))
    return rings


# RING CHECKS
def check_gaps(gds, ring, report):
    widest = {}
    for gap in ring.gaps.each():
        box = gap.bbox()
        side = ring.side_of(box)
        length = box.width() if side in ("bottom", "top") else box.height()
        widest[side] = max(widest.get(side, 0), length)
    for side in SIDES:
        if side in widest:
            report.ring(ring.kind, side + " side", "diffusion gap of %s um, needs a closed loop" % um(gds, widest[side]))


def rows_of(centres, along, tolerance):
    """Contact centres grouped into rows, each sorted along the side."""
    across = 1 if along else 0
    rows = []
    for centre in sorted(centres, key=lambda point: point[across]):
        if rows and centre[across] - rows[-1][0][across] <= tolerance:
            rows[-1].append(centre)
        else:
            rows.append([centre])
    return [sorted(point[0 if along else 1] for point in row) for row in rows]


def corner_rows(gds, ring, side, square, end, centres):
    """(rows, worst step, farthest first contact) of a side's rows that run from its straight part into a corner."""
    box, along = ring.straight(side)
    extended = box + square
    depth = square.width() if along else square.height()
    inside = [point for point in centres if extended.contains(db.Point(*point))]
    through, worst, reach = 0, 0, 0
    for row in rows_of(inside, along, gds.units(ROW_TOLERANCE)):
        distances = sorted(abs(position - end) for position in row)
        if distances[0] >= depth or distances[-1] < depth:
            continue
        through += 1
        reach = max(reach, distances[0])
        worst = max([worst] + [second - first for first, second in zip(distances, distances[1:]) if first < depth])
    return through, worst, reach


def check_corners(gds, ring, centres, report):
    """Corner findings, and the worst step each side takes into the corners it carries."""
    steps = {}
    for name, *sides in CORNERS:
        square, ends = ring.corner(name)
        found = [(side,) + corner_rows(gds, ring, side, square, ends[side], centres) for side in sides]
        carried = [item for item in found if item[1]]
        if not carried:
            report.ring(ring.kind, name + " corner", "0 contact rows, needs %d" % CONTACT_ROWS)
            continue
        # The corner belongs to the side whose rows continue into it at the smaller step.
        side, through, worst, reach = min(carried, key=lambda item: item[2])
        steps[side] = max(steps.get(side, 0), worst)
        if through < CONTACT_ROWS:
            report.ring(ring.kind, name + " corner", "%d contact row%s, needs %d"
                        % (through, "" if through == 1 else "s", CONTACT_ROWS))
        if reach > gds.units(CORNER_REACH):
            report.ring(ring.kind, name + " corner", "contact rows end %s um from the outer edge, needs at most %.3f um"
                        % (um(gds, reach), CORNER_REACH))
    return steps


def check_contacts(gds, ring, contacts, report):
    pitch = gds.units(CONTACT_PITCH)
    centres = [(box.center().x, box.center().y) for box in (shape.bbox() for shape in contacts.each())]
    corner_steps = check_corners(gds, ring, centres, report)
    for side in SIDES:
        box, along = ring.straight(side)
        start, stop = (box.left, box.right) if along else (box.bottom, box.top)
        inside = [point for point in centres if box.contains(db.Point(*point))]
        full, worst = 0, 0
        # A row that stops more than one pitch short of either inner corner is not counted, so a
        # half-length row shows up as a missing row.
        for row in rows_of(inside, along, gds.units(ROW_TOLERANCE)):
            if row[0] - start > pitch or stop - row[-1] > pitch:
                continue
            full += 1
            worst = max([worst] + [second - first for first, second in zip(row, row[1:])])
        worst = max(worst, corner_steps.get(side, 0))
        if full < CONTACT_ROWS:
            report.ring(ring.kind, side + " side", "%d contact row%s, needs %d"
                        % (full, "" if full == 1 else "s", CONTACT_ROWS))
        if worst > pitch:
            report.ring(ring.kind, side + " side", "contact pitch %s um, needs at most %.3f um"
                        % (um(gds, worst), CONTACT_PITCH))


def check_metal(gds, ring, metal, contacts, report):
    uncovered = ring.band - metal
    bare = contacts.not_inside(metal)
    for side, band in ring.bands().items():
        along = side in ("bottom", "top")
        pieces = uncovered & db.Region(band)
        if not pieces.is_empty():
            boxes = [piece.bbox() for piece in pieces.each()]
            largest = max(boxes, key=lambda box: (box.area(), -box.left, -box.bottom))
            length, depth = (largest.width(), largest.height()) if along else (largest.height(), largest.width())
            report.ring(ring.kind, side + " side", "%s um by %s um of the band without Metal1"
                        % (um(gds, length), um(gds, depth)))
        count = sum(1 for shape in bare.each() if band.contains(shape.bbox().center()))
        if count:
            report.ring(ring.kind, side + " side", "%d contact%s without Metal1" % (count, "" if count == 1 else "s"))
    pieces = metal.interacting(ring.band).count()
    if pieces > 1:
        report.ring(ring.kind, "loop", "Metal1 in %d pieces, needs 1" % pieces)


def check_well(gds, ring, nwell, thick, report):
    for rule, limit, in_thick in WELL_RULES:
        part = ring.band & thick if in_thick else ring.band - thick
        least = {}
        for pair in nwell.enclosing_check(part, gds.units(limit)).each():
            side = ring.nearest_side(pair.bbox().center())
            least[side] = min(least.get(side, math.inf), pair.distance())
        for side in SIDES:
            if side in least:
                report.ring(ring.kind, side + " side", "NWell enclosure %s um, needs at least %.3f um (%s)"
                            % (um(gds, least[side]), limit, rule))


def check_label(gds, ring, metal, report):
    supply = SUPPLY[ring.kind]
    ring_metal = metal.interacting(ring.band)
    found = []
    for text, x, y in gds.labels(METAL1):
        point = db.Box(gds.units(x), gds.units(y), gds.units(x), gds.units(y)).enlarged(1, 1)
        if not ring_metal.interacting(db.Region(point)).is_empty():
            found.append(text)
    wrong = sorted(set(text for text in found if text != supply))
    if wrong:
        report.ring(ring.kind, "label", "Metal1 labelled %s, needs %s" % (" ".join(wrong), supply))
    elif not found:
        report.ring(ring.kind, "label", "no %s label on the ring Metal1" % supply)


# DEVICES
def devices(gds):
    gates = gds.region(GATPOLY) & gds.region(ACTIV)
    nwell = gds.region(NWELL)
    return list(zip(DEVICES, (gates - nwell, gates & nwell, gds.region(POLYRES), gds.region(MIM))))


def innermost(rings, polygon):
    """The ring with the smallest hole around a polygon, or None."""
    shape = db.Region(polygon)
    around = [ring for ring in rings if not shape.inside(ring.hole).is_empty()]
    return min(around, key=lambda ring: ring.hole.area()) if around else None


def check_devices(gds, rings, report):
    found = devices(gds)
    total = sum(region.count() for _, region in found)
    if not rings:
        if total:
            report.cell_problem("no ring around %d device%s" % (total, "" if total == 1 else "s"))
        else:
            report.cell_problem("no ring and no device, nothing to check")
        return
    holes = db.Region()
    for ring in rings:
        holes += ring.hole
    for (single, plural, kind), region in found:
        outside = region.not_inside(holes)
        if not outside.is_empty():
            first = min((shape.bbox() for shape in outside.each()), key=lambda box: (box.left, box.bottom))
            nearest = min(rings, key=lambda ring: ring.outer.center().distance(first.center()))
            count = outside.count()
            report.ring(nearest.kind, "hole", "%d %s outside, first at (%s, %s) um"
                        % (count, single if count == 1 else plural, um(gds, first.left), um(gds, first.bottom)))

        wrong = [shape for shape in region.inside(holes).each() if innermost(rings, shape).kind != kind]
        if wrong:
            first = min(wrong, key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
            count = len(wrong)
            report.ring(innermost(rings, first).kind, "hole", "%d %s inside, needs %s ring, first at (%s, %s) um"
                        % (count, single if count == 1 else plural, ARTICLE[kind],
                           um(gds, first.bbox().left), um(gds, first.bbox().bottom)))


# ONE FILE
def check(path):
    """Problem lines of one GDS, and its top cell's name."""
    gds = Gds(path)
    report = Report(gds.name)
    rings = find_rings(gds, report)
    metal, contacts = gds.region(METAL1), gds.region(CONT)
    nwell, thick = gds.region(NWELL), gds.region(THICKGATEOX)
    for ring in rings:
        if not ring.is_loop:
            check_gaps(gds, ring, report)
            continue
        if not ring.is_rectangular():
            report.ring(ring.kind, "loop", "not a rectangular band")
            continue
        own = contacts.interacting(ring.band)
        check_contacts(gds, ring, own, report)
        check_metal(gds, ring, metal, own, report)
        if ring.kind == "n":
            check_well(gds, ring, nwell, thick, report)
        check_label(gds, ring, metal, report)
    check_devices(gds, rings, report)
    return gds.name, [ring.kind for ring in rings], report.lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.checks.rings",
                                     description="Guard ring closure, contact rows, Metal1 and supply label.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            name, kinds, lines = check(path)
        except GdsError as error:
            lines, name = [str(error)], None
        except Exception as error:
            lines, name = ["%s: check failed (%s: %s)" % (path, type(error).__name__, error)], None
        if lines:
            failed += 1
            for line in lines:
                print(line)
        else:
            print("PASS %s: %s" % (name, ", ".join("%s ring" % kind for kind in kinds)))
    print("rings: %d of %d files pass" % (len(arguments.gds) - failed, len(arguments.gds)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
