"""Matched current mirror of unit fingers with a ratio list."""

from dholp.magic import Rect
from dholp.primitives.arrange import common_centroid, offsets, pitches, spread, whole
from dholp.primitives.row import Row, Unit

ARRANGEMENTS = ("common_centroid", "interdigitated")


class Mirror(Row):
    """Output k carries ratios[k] times the current of output 0, the diode-connected input.

    w and l are in um, at least 0.3 by 0.45 (nmos) or 0.4 (pmos), in 10 nm steps. ratios, units and
    dummies are whole counts of 1 or more. Common centroid rows keep every centroid less than half a
    pitch off the centre. Ports: D0 D1 ... then VSS (nmos) or VDD (pmos).
    """

    template = "mirror.spice.j2"

    def __init__(self, name, kind, w, l, ratios, units=1, arrangement="common_centroid", dummies=1):
        super().__init__(name, kind, w, l, dummies)
        if not isinstance(ratios, (list, tuple)) or len(ratios) < 2:
            raise ValueError("a mirror needs a ratio list of two or more entries, not %r" % (ratios,))
        for ratio in ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
                raise ValueError("mirror ratios must be whole numbers of 1 or more, not %r" % (ratio,))
        whole(units, 1, "units per ratio step")
        if arrangement not in ARRANGEMENTS:
            raise ValueError("arrangement must be one of %s, not %r" % (", ".join(ARRANGEMENTS), arrangement))
        self.ratios, self.units_per_step, self.arrangement = list(ratios), units, arrangement
        self.counts = [ratio * units for ratio in ratios]
        if arrangement == "interdigitated":
            self.order = spread(self.counts)
        else:
            # Only an odd units can be refused, so one more makes every count even.
            remedy = ('units=%d would put every centroid on the centre, or arrangement="interdigitated" '
                      'takes units=%d without the centroid limit' % (units + 1, units))
            self.order = common_centroid(self.counts, self.outputs, remedy)

    @property
    def outputs(self):
        return ["D%d" % index for index in range(len(self.ratios))]

    @property
    def ports(self):
        return self.outputs + [self.supply]

    @property
    def centroids(self):
        """(output, centroid offset from the row centre in pitches, as printed) for the netlist header."""
        return [(output, pitches(value)) for output, value in zip(self.outputs, offsets(self.order))]

    def active_units(self):
        seen = [0] * len(self.ratios)
        units = []
        for output in self.order:
            name = "M%d_%d" % (output, seen[output])
            seen[output] += 1
            units.append(Unit(name, self.outputs[output], "D0", self.supply, self.supply))
        return units

    def gate_nets(self):
        return ["D0"]

    def bus_nets(self):
        return [self.supply] + self.outputs

    def labelled_nets(self):
        return self.outputs

    def connect(self, layout, centre):
        # Diode connection by a Metal3 jumper from the gate bus up to the D0 bus. It sits over the gap
        # nearest the centre, because Magic drops a via1 that a via2 is painted on.
        x = centre if len(self.order) % 2 == 0 else centre - self.pitch / 2
        low, high = self.gate_bus_y(0), self.drain_bus_y(self.bus_nets().index("D0"))
        layout.via("metal2", "metal3", x, low)
        layout.via("metal2", "metal3", x, high)
        layout.paint("metal3", Rect(x - 0.15, low, x + 0.15, high))
        return {"D0": [x]}
