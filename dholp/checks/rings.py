import argparse
import sys

import klayout.db as db

from dholp.checks.gds import ACTIV, CONT, GATPOLY, METAL1, MIM, NWELL, POLYRES, PSD, Gds, GdsError

CONTACT_ROWS = 2
CONTACT_PITCH = 0.34         # centre to centre along a row, and from either end of a side
ROW_TOLERANCE = 0.08         # contact centres this close across a side share a row
SUPPLY = {"p": "VSS", "n": "VDD"}

# Closing an open band with growing steps finds the gap that keeps it from being a loop.
CLOSING_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0)

SIDES = ("bottom", "top", "left", "right")
DEVICES = (("gate", "gates"), ("resistor body", "resistor bodies"), ("MIM capacitor", "MIM capacitors"))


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


def check_contacts(gds, ring, contacts, report):
    pitch = gds.units(CONTACT_PITCH)
    centres = [(box.center().x, box.center().y) for box in (shape.bbox() for shape in contacts.each())]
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
            longest = max((piece.bbox().width() if along else piece.bbox().height()) for piece in pieces.each())
            report.ring(ring.kind, side + " side", "Metal1 missing over %s um of the band" % um(gds, longest))
        count = sum(1 for shape in bare.each() if band.contains(shape.bbox().center()))
        if count:
            report.ring(ring.kind, side + " side", "%d contact%s without Metal1" % (count, "" if count == 1 else "s"))
    pieces = metal.interacting(ring.band).count()
    if pieces > 1:
        report.ring(ring.kind, "loop", "Metal1 in %d pieces, needs 1" % pieces)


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
    activ = gds.region(ACTIV)
    return list(zip(DEVICES, (gds.region(GATPOLY) & activ, gds.region(POLYRES), gds.region(MIM))))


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
    for (single, plural), region in found:
        outside = region.not_inside(holes)
        if outside.is_empty():
            continue
        first = min((shape.bbox() for shape in outside.each()), key=lambda box: (box.left, box.bottom))
        nearest = min(rings, key=lambda ring: ring.outer.center().distance(first.center()))
        count = outside.count()
        report.ring(nearest.kind, "hole", "%d %s outside, first at (%s, %s) um"
                    % (count, single if count == 1 else plural, um(gds, first.left), um(gds, first.bottom)))


# ONE FILE
def check(path):
    """Problem lines of one GDS, and its top cell's name."""
    gds = Gds(path)
    report = Report(gds.name)
    rings = find_rings(gds, report)
    metal, contacts = gds.region(METAL1), gds.region(CONT)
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
