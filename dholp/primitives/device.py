"""One finger of a kit 3.3 V MOS device, as the kit's Magic generator draws it."""

from dholp.magic import Rect

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Generator geometry for nf=1, gate contact at the bottom only and no vias, measured from
# Magic 8.3 with the kit's generator and held by tests/test_layout.py
CONTACT_COLUMN = 0.34        # Activ edge to gate edge
COLUMN_INSET = 0.02          # Activ edge to Metal1 column
COLUMN_WIDTH = 0.26
COLUMN_END = 0.07            # Metal1 column inside Activ, top and bottom
POLY_BELOW = 0.37            # poly extension below Activ, carrying the gate contact
POLY_ABOVE = 0.18
PAD_BOTTOM = 0.30            # gate contact Metal1, below Activ
PAD_TOP = 0.14
PAD_INSET = 0.02
WELL_MARGIN = 0.62           # NWell around a pmos finger

# Below 0.3 um the generator widens Activ around the contacts (Cnt.a plus twice Cnt.c), a shape
# that the rectangles above don't describe.
MIN_W = 0.3
# The generator rounds w and l up to this step, so a size between steps would be drawn larger
# than its netlist says.
SIZE_STEP = 0.01

MIN_L = {"nmos": 0.45, "pmos": 0.4}
LENGTH_RULES = {"nmos": "Gat.a3", "pmos": "Gat.a4"}


def on_step(value):
    """True where a length in um lies on the 10 nm step."""
    return abs(round(value / SIZE_STEP) * SIZE_STEP - value) <= 1e-9


def check_size(kind, w, l):
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError("%s must be a number of microns, not %r" % (name, value))
    if w < MIN_W:
        raise ValueError("w = %g um is below %g um, under which the kit's generator widens Activ around "
                         "the contacts, a shape the unit finger doesn't model" % (w, MIN_W))
    if l < MIN_L[kind]:
        raise ValueError("l = %g um is below %g um, the kit's least channel length of a 3.3 V %s (%s)"
                         % (l, MIN_L[kind], kind, LENGTH_RULES[kind]))
    for name, value in (("w", w), ("l", l)):
        if not on_step(value):
            raise ValueError("%s = %g um is off the 10 nm step on which the kit's generator draws device sizes"
                             % (name, value))


class Finger:
    """A single-finger device of w by l um, at least 0.3 by 0.45 (nmos) or 0.4 (pmos), in steps of 10 nm."""

    def __init__(self, kind, w, l):
        if kind not in MODELS:
            raise ValueError("device kind must be nmos or pmos, not %r" % (kind,))
        check_size(kind, w, l)
        self.kind, self.w, self.l = kind, float(w), float(l)

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def activ_width(self):
        return self.l + 2 * CONTACT_COLUMN

    @property
    def margin(self):
        return WELL_MARGIN if self.kind == "pmos" else 0.0

    def parameters(self):
        return {"w": "%g" % self.w, "l": "%g" % self.l, "nf": 1, "m": 1, "topc": 0, "botc": 1,
                "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": 0}

    def origin(self, ax, ay):
        """Lower left of the generator's bounding box for a finger whose Activ starts at (ax, ay)."""
        if self.kind == "pmos":
            return ax - WELL_MARGIN, ay - WELL_MARGIN
        return ax, ay - POLY_BELOW

    def activ(self, ax, ay):
        return Rect(ax, ay, ax + self.activ_width, ay + self.w)

    def columns(self, ax, ay):
        right = ax + self.activ_width
        bottom, top = ay + COLUMN_END, ay + self.w - COLUMN_END
        return (Rect(ax + COLUMN_INSET, bottom, ax + COLUMN_INSET + COLUMN_WIDTH, top),
                Rect(right - COLUMN_INSET - COLUMN_WIDTH, bottom, right - COLUMN_INSET, top))

    def gate_pad(self, ax, ay):
        return Rect(ax + CONTACT_COLUMN + PAD_INSET, ay - PAD_BOTTOM,
                    ax + self.activ_width - CONTACT_COLUMN - PAD_INSET, ay - PAD_TOP)
