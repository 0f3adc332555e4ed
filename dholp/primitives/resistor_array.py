"""Ratio array of identical rppd or rhigh segments in one row, inside a p+ guard ring."""

from dholp import spice
from dholp.magic import Layout, Rect, snap
from dholp.primitives.arrange import common_centroid, doubled, named_counts, offsets, pitches, whole
from dholp.primitives.device import on_step
from dholp.primitives.guard_ring import GuardRing

KINDS = {"rppd": 0.5, "rhigh": 0.5}    # least width (Rppd.a, Rhi.a)
LEAST_LENGTH = 0.5                   # Rppd.e, Rhi.f

# Generator geometry of a straight segment with 'bar 0', measured from Magic 8.3 and held by
# tests/test_layout.py. Lengths are from the centre of the body.
HEAD_START = 0.20            # body end to the near edge of the Metal1 head
HEAD_HEIGHT = 0.16
HEAD_INSET = 0.02            # head inside the body edge
POLY_BEYOND = 0.43           # poly past the body end, where the generator puts its origin
OUTLINE_X = 0.20             # bounding box beyond the body, each side
OUTLINE_Y = 0.61

SEGMENT_GAP = 0.8            # bounding box to bounding box
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_FIRST = 0.6            # head to the centre of the nearest track
STUB_WIDTH = 0.3
RING_CLEARANCE = 1.0
RING_WIDTH = 1.0
SUPPLY = "VSS"


class Segment:
    __slots__ = ("name", "resistor", "index", "top", "bottom", "low", "high", "dummy")

    def __init__(self, name, resistor=None, index=0, dummy=False):
        self.name, self.resistor, self.index, self.dummy = name, resistor, index, dummy
        self.top = self.bottom = self.low = self.high = SUPPLY


class ResistorArray:
    """Every (name, count) of resistors is count equal segments in series.

    w and l are the segment body in um, each at least 0.5. Counts and dummies are whole numbers of
    1 or more, and every centroid must lie less than half a pitch off the centre. Ports: NAMEA
    NAMEB for each resistor in the given order, then VSS.
    """

    template = "resistor_array.spice.j2"

    def __init__(self, name, kind, w, l, resistors, dummies=1):
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError("cell name must be an identifier, not %r" % (name,))
        if kind not in KINDS:
            raise ValueError("resistor kind must be rppd or rhigh, not %r" % (kind,))
        for label, value, least in (("w", w, KINDS[kind]), ("l", l, LEAST_LENGTH)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < least:
                raise ValueError("segment %s must be at least %g um, not %r" % (label, least, value))
            if not on_step(value):
                raise ValueError("segment %s = %g um is off the 10 nm step on which the kit's generator draws "
                                 "resistor bodies" % (label, value))
        resistors = named_counts(resistors, "resistor", "segment", SUPPLY)
        self.name, self.kind, self.w, self.l = name, kind, float(w), float(l)
        self.resistors = [(label, count) for label, count in resistors]
        self.dummies = whole(dummies, 1, "dummy segments at each end")
        self.order = common_centroid([count for _, count in self.resistors], [label for label, _ in self.resistors],
                                     self.doubling())

    def doubling(self):
        """The refusal's remedy: doubled counts at half the segment length, where that length can be drawn."""
        counts = doubled([count for _, count in self.resistors], [label for label, _ in self.resistors])
        half = self.l / 2
        if half < LEAST_LENGTH:
            problem = "is below the least segment length of %g um" % LEAST_LENGTH
        elif not on_step(half):
            problem = "is off the 10 nm step"
        else:
            # Each resistor gains a pair of heads for every segment it had, so the ratios hold exactly.
            return ("counts %s (each doubled) at l = %.10g um, half of %.10g um, would keep each resistor's body length "
                    "and put every centroid on the centre" % (counts, half, self.l))
        return ("counts %s (each doubled) would put every centroid on the centre, but l = %.10g um, the half of %.10g um "
                "that keeps each resistor's body length, %s" % (counts, half, self.l, problem))

    @property
    def ports(self):
        return [label + end for label, _ in self.resistors for end in "AB"] + [SUPPLY]

    @property
    def centroids(self):
        """(resistor, centroid offset from the row centre in pitches, as printed) for the netlist header."""
        return [(label, pitches(value)) for (label, _), value in zip(self.resistors, offsets(self.order))]

    # NETLIST
    def segments(self):
        """Every segment from left to right, with the nets on its heads."""
        left = [Segment("DL%d" % index, dummy=True) for index in range(self.dummies)]
        right = [Segment("DR%d" % index, dummy=True) for index in range(self.dummies)]
        seen = [0] * len(self.resistors)
        middle = []
        for resistor in self.order:
            label, count = self.resistors[resistor]
            index = seen[resistor]
            seen[resistor] += 1
            segment = Segment("%s_%d" % (label, index), label, index)

            # series chain from left to right, turning at alternate ends
            node = lambda k: label + "A" if k == 0 else label + "B" if k == count else "%s_n%d" % (label, k)
            segment.low, segment.high = node(index), node(index + 1)
            if index % 2 == 0:
                segment.bottom, segment.top = segment.low, segment.high
            else:
                segment.top, segment.bottom = segment.low, segment.high
            middle.append(segment)
        return left + middle + right

    def spice(self):
        return spice.render(self.template, cell=self, segments=self.segments())

    # GEOMETRY
    @property
    def pitch(self):
        return snap(self.w + 2 * OUTLINE_X + SEGMENT_GAP)

    def centre(self, slot):
        return snap(slot * self.pitch), 0.0

    def heads(self, x, y):
        half = self.w / 2 - HEAD_INSET
        near = self.l / 2 + HEAD_START
        return (Rect(x - half, y + near, x + half, y + near + HEAD_HEIGHT),
                Rect(x - half, y - near - HEAD_HEIGHT, x + half, y - near))

    @staticmethod
    def tracks(spans):
        """Left-edge track assignment: nets whose spans don't come within a space share a track."""
        ends = []
        assigned = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            for track, end in enumerate(ends):
                if low - end >= TRACK_PITCH - TRACK_WIDTH - 1e-9:
                    ends[track] = high
                    assigned[net] = track
                    break
            else:
                assigned[net] = len(ends)
                ends.append(high)
        return assigned, len(ends)

    def routes(self):
        """Track of every net on each side: {side: (taps {net: [x]}, track {net: index}, count)}."""
        taps = {"top": {}, "bottom": {}}
        for slot, segment in enumerate(self.segments()):
            if segment.dummy:
                continue
            x, _ = self.centre(slot)
            taps["top"].setdefault(segment.top, []).append(x)
            taps["bottom"].setdefault(segment.bottom, []).append(x)
        routes = {}
        for side, found in taps.items():
            spans = {net: (min(xs) - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2) for net, xs in found.items()}
            assigned, count = self.tracks(spans)
            routes[side] = (found, assigned, count)
        return routes

    def track_y(self, side, track):
        offset = self.l / 2 + HEAD_START + HEAD_HEIGHT + TRACK_FIRST + track * TRACK_PITCH
        return snap(offset if side == "top" else -offset)

    def ring(self, routes):
        last = len(self.segments()) - 1
        top = self.track_y("top", routes["top"][2] - 1) + TRACK_WIDTH / 2
        bottom = self.track_y("bottom", routes["bottom"][2] - 1) - TRACK_WIDTH / 2
        half = self.w / 2 + OUTLINE_X
        contents = Rect(-half, bottom, last * self.pitch + half, top)
        return GuardRing(self.name, "p", contents.grow(RING_CLEARANCE), RING_WIDTH, net=SUPPLY)

    def layout(self):
        layout = Layout(self.name)
        routes = self.routes()
        ring = self.ring(routes)
        ring.draw(layout)
        bottom_band, top_band = ring.sides()[0], ring.sides()[1]
        parameters = {"w": "%g" % self.w, "l": "%g" % self.l, "m": 1, "nx": 1, "guard": 0, "bar": 0,
                      "vias": 0, "doports": 0, "dummy": 0, "snake": 0, "full_metal": 1}

        # SEGMENTS
        for slot, segment in enumerate(self.segments()):
            x, y = self.centre(slot)
            layout.device(self.kind, "%s_%s" % (self.name, segment.name), parameters,
                          x - self.w / 2, y - self.l / 2 - POLY_BEYOND)
            top, bottom = self.heads(x, y)
            if segment.dummy:
                layout.paint("metal1", Rect(x - STUB_WIDTH / 2, top.y1, x + STUB_WIDTH / 2, top_band.cy))
                layout.paint("metal1", Rect(x - STUB_WIDTH / 2, bottom_band.cy, x + STUB_WIDTH / 2, bottom.y2))
                continue
            for side, head, net in (("top", top, segment.top), ("bottom", bottom, segment.bottom)):
                track_y = self.track_y(side, routes[side][1][net])
                low, high = sorted((head.cy, track_y))
                layout.paint("metal1", Rect(x - STUB_WIDTH / 2, low - 0.2 * (side == "bottom"),
                                            x + STUB_WIDTH / 2, high + 0.2 * (side == "top")))
                layout.via("metal1", "metal2", x, track_y)

        # TRACKS
        for side, (taps, assigned, _) in routes.items():
            for net, xs in taps.items():
                y = self.track_y(side, assigned[net])
                layout.paint("metal2", Rect(min(xs) - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2,
                                            max(xs) + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2))

        # LABELS
        port = 2
        for label, _ in self.resistors:
            for end in "AB":
                net = label + end
                side = "bottom" if net in routes["bottom"][0] else "top"
                x = routes[side][0][net][0]
                y = self.track_y(side, routes[side][1][net])
                layout.label(net, "metal2", Rect(x, y, x, y), port=port)
                port += 1
        return layout

    def magic_tcl(self, gds_path):
        return self.layout().tcl(gds_path)
