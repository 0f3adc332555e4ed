"""Cross-coupled differential pair in ABBA order."""

from dholp.magic import Rect, snap
from dholp.primitives.arrange import abba
from dholp.primitives.row import FINGER_GAP, Row, Unit

FENCE_WIDTH = 0.2


class DiffPair(Row):
    """Sides 1 and 2 share the tail S; w and l are the unit finger in µm, fingers the even count on each side.

    w and l are at least 0.3 by 0.45 µm (nmos) or 0.3 by 0.4 µm (pmos), in 10 nm steps, fingers at least 2 and
    dummies at least 1 at each end. The subcircuit's ports are G1 G2 D1 D2 S and the supply (VSS for nmos, VDD for
    pmos), which is also the body.
    """

    template = "diffpair.spice.j2"
    uniform = True

    def __init__(self, name, kind, w, l, fingers=2, dummies=1):
        super().__init__(name, kind, w, l, dummies)
        self.order = abba(fingers)
        self.fingers = fingers

    @property
    def ports(self):
        return ["G1", "G2", "D1", "D2", "S", self.supply]

    def active_units(self):
        seen = [0, 0]
        units = []
        for side in self.order:
            name = "M%d_%d" % (side + 1, seen[side])
            seen[side] += 1
            units.append(Unit(name, "D%d" % (side + 1), "G%d" % (side + 1), "S", self.supply))
        return units

    def terminals(self, index, unit, left, right, centre):
        # Fingers alternate S D, D S, so each drain column has its own source on one side and the
        # other side's drain across the gap, and the sources of two neighbours share a gap.
        if index % 2:
            return (left, unit.drain), (right, unit.source)
        return (left, unit.source), (right, unit.drain)

    def gate_nets(self):
        # supply tracks on both sides, so that G1 and G2 see the same neighbours
        return [self.supply, "G1", "G2", self.supply]

    def bus_nets(self):
        return ["S", "D1", "D2", "S"]

    def labelled_nets(self):
        return ["G1", "G2", "D1", "D2", "S"]

    def connect(self, layout, centre):
        # A Metal1 fence on the supply in every gap from the gate pads down through the gate tracks.
        # ABBA puts two gates of one side next to each other, and without the fences the outer G1
        # stubs, which face a dummy, get 0.1 fF more than the G2 stubs.
        gates = self.gate_nets()
        bottom = self.gate_bus_y(len(gates) - 1) - 0.2
        top = self.finger.gate_pad(*self.activ_origin(0)).y2
        for slot in range(self.dummies - 1, self.dummies + len(self.order)):
            x = snap(self.finger.activ(*self.activ_origin(slot)).x2 + FINGER_GAP / 2)
            layout.paint("metal1", Rect(x - FENCE_WIDTH / 2, bottom, x + FENCE_WIDTH / 2, top))
            for index in self.tracks_of(gates, self.supply):
                layout.via("metal1", "metal2", x, self.gate_bus_y(index))
        return {}
