"""A row of unit fingers with dummies at both ends, bused in Metal2 and enclosed by a guard ring."""

from dholp import spice
from dholp.magic import Layout, Rect, snap
from dholp.primitives.device import Finger
from dholp.primitives.guard_ring import GuardRing

FINGER_GAP = 0.6             # Activ to Activ between neighbouring fingers
BUS_WIDTH = 0.4             # as wide as a via pad, to avoid Metal2 notches between pads
BUS_PITCH = 0.7
BUS_FIRST = 0.55             # Activ edge to the centre of the nearest bus, beyond the gate pad
STUB_WIDTH = 0.3
RING_CLEARANCE = 1.0         # contents to the inner edge of the ring
RING_WIDTH = 1.0

SUPPLY = {"nmos": ("p", "VSS"), "pmos": ("n", "VDD")}


# ROW
class Unit:
    """One finger of the row with the nets on its terminals."""

    __slots__ = ("name", "drain", "gate", "source", "body", "dummy")

    def __init__(self, name, drain, gate, source, body, dummy=False):
        self.name, self.drain, self.gate, self.source, self.body = name, drain, gate, source, body
        self.dummy = dummy


class Row:
    """Common layout of the mirror and the pair: subclasses give units, tracks and labelled nets.

    w and l are the unit finger's width and length in µm (at least 0.3 and 0.45 for nmos or 0.4
    for pmos, in 10 nm steps), and dummies is the whole number of dummy fingers at each end, at least 1.
    """

    template = None
    uniform = False          # every stub crosses every track of its side, and the signal tracks of a side are equal

    def __init__(self, name, kind, w, l, dummies=1):
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError("cell name must be an identifier, not %r" % (name,))
        self.finger = Finger(kind, w, l)
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise ValueError("a row needs at least one dummy finger at each end, not %r" % (dummies,))
        self.name, self.kind, self.w, self.l, self.dummies = name, kind, self.finger.w, self.finger.l, dummies
        self.ring_kind, self.supply = SUPPLY[kind]

    @property
    def model(self):
        return self.finger.model

    # subclasses
    def active_units(self):
        raise NotImplementedError

    def gate_nets(self):
        """Nets of the Metal2 tracks below the row, nearest first; a net may have several."""
        raise NotImplementedError

    def bus_nets(self):
        """Nets of the Metal2 tracks above the row, nearest first; a net may have several."""
        raise NotImplementedError

    def labelled_nets(self):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def terminals(self, index, unit, left, right, centre):
        """Nets of the left and right Metal1 columns of the index-th active finger."""
        # source outboard, drain toward the centre
        if (left.cx + right.cx) / 2 < centre:
            return (left, unit.source), (right, unit.drain)
        return (left, unit.drain), (right, unit.source)

    # netlist
    def units(self):
        ends = ["DL%d" % index for index in range(self.dummies)]
        left = [Unit(name, self.supply, self.supply, self.supply, self.supply, True) for name in ends]
        right = [Unit(name.replace("DL", "DR"), self.supply, self.supply, self.supply, self.supply, True)
                 for name in ends]
        return left + self.active_units() + right

    def spice(self):
        return spice.render(self.template, cell=self, units=self.units())

    # geometry
    @property
    def pitch(self):
        return snap(self.finger.activ_width + FINGER_GAP)

    def activ_origin(self, slot):
        return snap(slot * self.pitch), 0.0

    def gate_bus_y(self, index):
        return snap(-BUS_FIRST - 0.3 - index * BUS_PITCH)

    def drain_bus_y(self, index):
        return snap(self.w + BUS_FIRST + index * BUS_PITCH)

    def contents(self):
        """Bounding box of everything inside the ring."""
        units = self.units()
        last = self.finger.activ(*self.activ_origin(len(units) - 1))
        low = self.gate_bus_y(len(self.gate_nets()) - 1) - 0.2
        high = self.drain_bus_y(len(self.bus_nets()) - 1) + 0.2
        box = Rect(0, low, last.x2, high)
        if self.kind == "pmos":
            box = Rect(box.x1 - 0.62, min(box.y1, -0.62), box.x2 + 0.62, max(box.y2, self.w + 0.62))
        return box

    def ring(self):
        return GuardRing(self.name, self.ring_kind, self.contents().grow(RING_CLEARANCE), RING_WIDTH,
                         net=self.supply)

    @staticmethod
    def tracks_of(nets, net):
        return [index for index, name in enumerate(nets) if name == net]

    def layout(self):
        layout = Layout(self.name)
        finger = self.finger
        units = self.units()
        gates, buses = self.gate_nets(), self.bus_nets()
        ring = self.ring()
        ring.draw(layout)
        gate_taps = {net: [] for net in gates}
        bus_taps = {net: [] for net in buses}

        # FINGERS
        centre = (finger.activ(*self.activ_origin(0)).x1 + finger.activ(*self.activ_origin(len(units) - 1)).x2) / 2
        active = 0
        for slot, unit in enumerate(units):
            ax, ay = self.activ_origin(slot)
            layout.device(finger.model, "%s_%s" % (self.name, unit.name), finger.parameters(),
                          *finger.origin(ax, ay))
            left, right = finger.columns(ax, ay)
            pad = finger.gate_pad(ax, ay)

            if unit.dummy:
                plate = Rect(left.x1, pad.y1, right.x2, right.y2)
                layout.paint("metal1", plate)
                band = ring.sides()[2] if slot < len(units) / 2 else ring.sides()[3]
                strap_y = (plate.y1 + plate.y2) / 2
                x1, x2 = sorted((plate.cx, band.cx))
                layout.paint("metal1", Rect(x1, strap_y - 0.2, x2, strap_y + 0.2))
                continue

            for column, net in self.terminals(active, unit, left, right, centre):
                tracks = self.tracks_of(buses, net)
                top = self.drain_bus_y(len(buses) - 1 if self.uniform else tracks[-1])
                layout.paint("metal1", Rect(column.x1, column.y1, column.x2, top + 0.2))
                for index in tracks:
                    layout.via("metal1", "metal2", column.cx, self.drain_bus_y(index))
                bus_taps[net].append(column.cx)

            tracks = self.tracks_of(gates, unit.gate)
            bottom = self.gate_bus_y(len(gates) - 1 if self.uniform else tracks[-1])
            layout.paint("metal1", Rect(pad.cx - STUB_WIDTH / 2, bottom - 0.2, pad.cx + STUB_WIDTH / 2, pad.y2))
            for index in tracks:
                layout.via("metal1", "metal2", pad.cx, self.gate_bus_y(index))
            gate_taps[unit.gate].append(pad.cx)
            active += 1

        # BUSES
        for net, taps in self.connect(layout, centre).items():
            for found in (gate_taps, bus_taps):
                if net in found:
                    found[net].extend(taps)
        for nets, found, level in ((gates, gate_taps, self.gate_bus_y), (buses, bus_taps, self.drain_bus_y)):
            every = [x for taps in found.values() for x in taps]
            for index, net in enumerate(nets):
                y = level(index)
                taps = every if self.uniform else found[net]
                if net == self.supply:
                    # a supply track lands on the ring at both ends
                    ends = [ring.sides()[2].cx, ring.sides()[3].cx]
                    taps = found[net] + ends
                    for x in ends:
                        layout.via("metal1", "metal2", x, y)
                layout.paint("metal2", Rect(min(taps) - 0.2, y - BUS_WIDTH / 2, max(taps) + 0.2, y + BUS_WIDTH / 2))

        # LABELS
        for port, net in enumerate(self.labelled_nets(), start=2):
            if net in buses:
                y, taps = self.drain_bus_y(buses.index(net)), bus_taps[net]
            else:
                y, taps = self.gate_bus_y(gates.index(net)), gate_taps[net]
            x = snap((min(taps) + max(taps)) / 2)
            layout.label(net, "metal2", Rect(x, y, x, y), port=port)
        return layout

    def connect(self, layout, centre):
        """Extra wiring between tracks, such as a mirror's diode connection, as more taps for each net."""
        return {}

    def magic_tcl(self, gds_path):
        return self.layout().tcl(gds_path)
