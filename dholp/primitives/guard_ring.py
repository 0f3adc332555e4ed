"""Closed guard ring: p+ taps in the substrate to VSS, or n+ taps in NWell to VDD."""

from dholp import spice
from dholp.magic import Layout, Rect, snap

CONTACT = 0.16
CONTACT_SPACE = 0.18
CORNER_GAP = 0.3             # between the contact strips of two sides
WELL_ENCLOSURE = 0.62        # NWell beyond an n ring

KINDS = {
    # kind: diffusion, contact, default net
    "p": ("hvpsd", "hvpsc", "VSS"),
    "n": ("hvnsd", "hvnsc", "VDD"),
}


class GuardRing:
    """Band of width µm around the box inner (a Rect in µm), with rows whole rows of contacts on every side.

    rows is 1 or more, and width at least the contact strip plus 0.2 µm (0.7 µm for two rows). net
    defaults to VSS for kind p and VDD for kind n, and it is the subcircuit's only port.
    """

    template = "guard_ring.spice.j2"

    def __init__(self, name, kind, inner, width=1.0, rows=2, net=None):
        if kind not in KINDS:
            raise ValueError("guard ring kind must be 'p' or 'n', not %r" % (kind,))
        if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
            raise ValueError("contact rows must be a whole number of at least 1, not %r" % (rows,))
        if not isinstance(inner, Rect):
            raise ValueError("the enclosed box must be a Rect")
        if inner.width <= 0 or inner.height <= 0:
            raise ValueError("the enclosed box is empty")
        strip = self.strip_width(rows)
        if width < strip + 0.2:
            raise ValueError("ring width %g um can't hold %d contact rows (needs %g um)"
                             % (width, rows, snap(strip + 0.2)))
        self.name, self.kind, self.inner = name, kind, inner
        self.width, self.rows = snap(width), rows
        self.net = net or KINDS[kind][2]

    @staticmethod
    def strip_width(rows):
        return rows * CONTACT + (rows - 1) * CONTACT_SPACE

    @property
    def outer(self):
        return self.inner.grow(self.width)

    @property
    def ports(self):
        return [self.net]

    def sides(self):
        """The four sides of the band: bottom, top, left, right."""
        o, i = self.outer, self.inner
        return [Rect(o.x1, o.y1, o.x2, i.y1), Rect(o.x1, i.y2, o.x2, o.y2),
                Rect(o.x1, i.y1, i.x1, i.y2), Rect(i.x2, i.y1, o.x2, i.y2)]

    def strips(self):
        """Contact strips, one for each side, kept apart at the corners."""
        o = self.outer
        inset = (self.width - self.strip_width(self.rows)) / 2
        left = Rect(o.x1 + inset, o.y1 + inset, o.x1 + self.width - inset, o.y2 - inset)
        right = left.moved(o.width - self.width, 0)
        start, stop = left.x2 + CORNER_GAP, right.x1 - CORNER_GAP
        bottom = Rect(start, o.y1 + inset, stop, o.y1 + self.width - inset)
        top = bottom.moved(0, o.height - self.width)
        return [bottom, top, left, right]

    def draw(self, layout):
        diffusion, contact, _ = KINDS[self.kind]
        if self.kind == "n":
            layout.paint("nwell", self.outer.grow(WELL_ENCLOSURE))
        for side in self.sides():
            layout.paint(diffusion, side)
            layout.paint("metal1", side)
        for strip in self.strips():
            layout.paint(contact, strip)
        bottom = self.sides()[0]
        layout.label(self.net, "metal1", Rect(bottom.cx, bottom.cy, bottom.cx, bottom.cy), port=1)

    def spice(self):
        return spice.render(self.template, ring=self)

    def layout(self):
        layout = Layout(self.name)
        self.draw(layout)
        return layout

    def magic_tcl(self, gds_path):
        return self.layout().tcl(gds_path)
