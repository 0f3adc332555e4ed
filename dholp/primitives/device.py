"""One finger of a kit 3.3 V MOS device, as the kit's Magic generator draws it."""

from dholp.magic import Rect

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Generator geometry for nf=1, gate contact at the bottom only and no vias, measured from
# Magic 8.3 with the kit's generator and held by tests/test_device_geometry.py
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

MIN_W = 1.0
MIN_L = 0.5


def check_size(w, l):
    for name, value, least in (("w", w, MIN_W), ("l", l, MIN_L)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError("%s must be a number of microns, not %r" % (name, value))
        if value < least:
            raise ValueError("%s = %g um is below the least %s of %g um that the unit finger supports"
                             % (name, value, name, least))
        if abs(round(value / 0.005) * 0.005 - value) > 1e-9:
            raise ValueError("%s = %g um is off the 5 nm grid" % (name, value))


class Finger:
    def __init__(self, kind, w, l):
        if kind not in MODELS:
            raise ValueError("device kind must be nmos or pmos, not %r" % (kind,))
        check_size(w, l)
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
