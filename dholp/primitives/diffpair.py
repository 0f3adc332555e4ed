"""Cross-coupled differential pair in ABBA order."""

from dholp.primitives.arrange import abba
from dholp.primitives.row import Row, Unit


class DiffPair(Row):
    """Sides 1 and 2 share the tail S; fingers counts the fingers of each side."""

    template = "diffpair.spice.j2"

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

    def gate_nets(self):
        return ["G1", "G2"]

    def bus_nets(self):
        return ["S", "D1", "D2"]

    def labelled_nets(self):
        return ["G1", "G2", "D1", "D2", "S"]
