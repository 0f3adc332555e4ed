"""Common-centroid array of square cap_cmim units with a ring of dummy units, inside a p+ guard ring."""

from dholp import spice
from dholp.magic import Layout, Rect, snap
from dholp.primitives.arrange import named_counts, spread, whole
from dholp.primitives.device import on_step
from dholp.primitives.guard_ring import GuardRing

MIN_SIDE = 6.0
MAX_SIDE = 30.0

PLATE_MARGIN = 0.6           # Metal5 bottom plate beyond the MIM
TOP_INSET = 0.2              # TopMetal1 top plate inside the MIM
COLUMN_GAP = 1.0             # bottom plate to bottom plate
LINE_WIDTH = 0.4             # Metal4 lines in the channels
LINE_PITCH = 0.8
LINE_FIRST = 1.4             # bottom plate edge to the first line of a channel
TOP_CLEARANCE = 1.7          # last top-plate line to the next row's bottom plate
BOTTOM_CLEARANCE = 1.0       # last bottom-plate line to the next row's bottom plate
TAB_WIDTH = 1.0              # Metal5 tab of a bottom plate
TOP_TAB = 1.64               # TopMetal1 tab of a top plate, at its least width
TOPVIA_REGION = 0.62         # one TopVia1 cut with its 0.1 um border
ISLAND = 1.0                 # Metal5 under a TopVia1
STRAP_WIDTH = 0.4
STRAP_PITCH = 0.8
STRAP_GAP = 1.5              # array edge to the nearest strap
RING_CLEARANCE = 3.0
RING_WIDTH = 1.0
SUPPLY = "VSS"


class CapArray:
    """Capacitor k is counts[k] units in parallel, with NAMET on the top plate and NAMEB on the bottom plate.

    side is the MIM side of one square unit in µm, 6 to 30 in steps of 10 nm. capacitors is a list of
    (name, count) pairs with whole counts of 1 or more, and rows, a whole number of 1 or more, must
    divide the total count. The subcircuit's ports are NAMET NAMEB of each capacitor in list order,
    then VSS.
    """

    template = "cap_array.spice.j2"

    def __init__(self, name, side, capacitors, rows):
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError("cell name must be an identifier, not %r" % (name,))
        if not isinstance(side, (int, float)) or isinstance(side, bool) or not MIN_SIDE <= side <= MAX_SIDE:
            raise ValueError("unit side must be %g um to %g um, not %r" % (MIN_SIDE, MAX_SIDE, side))
        if not on_step(side):
            raise ValueError("unit side %g um is off the 10 nm step on which the kit's generator draws cap_cmim"
                             % side)
        capacitors = named_counts(capacitors, "capacitor", "unit", SUPPLY)
        total = sum(count for _, count in capacitors)
        whole(rows, 1, "rows")
        if total % rows:
            raise ValueError("%d units don't fill %d rows" % (total, rows))
        self.name, self.side = name, float(side)
        self.capacitors = [(label, count) for label, count in capacitors]
        self.rows, self.columns = rows, total // rows
        self.grid = self.centroid_grid()

    @property
    def ports(self):
        return [label + end for label, _ in self.capacitors for end in "TB"] + [SUPPLY]

    def centroid_grid(self):
        """Capacitor index of every active unit, point-symmetric about the centre of the grid."""
        counts = [count for _, count in self.capacitors]
        cells = self.rows * self.columns
        odd = [index for index, count in enumerate(counts) if count % 2]
        if len(odd) > cells % 2:
            raise ValueError("a point-symmetric grid of %d units takes %s odd unit count, not %s"
                             % (cells, "one" if cells % 2 else "no", ", ".join(str(counts[i]) for i in odd)))
        half = spread([count // 2 for count in counts]) if cells > 1 else []
        flat = half + odd + half[::-1]
        return [flat[row * self.columns:(row + 1) * self.columns] for row in range(self.rows)]

    # NETLIST
    def units(self):
        """(name, top net, bottom net, row, column, dummy) over the whole grid, dummies included."""
        found = []
        seen = [0] * len(self.capacitors)
        dummies = 0
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                inside = 0 < row <= self.rows and 0 < column <= self.columns
                if inside:
                    index = self.grid[row - 1][column - 1]
                    label = self.capacitors[index][0]
                    found.append(("%s_%d" % (label, seen[index]), label + "T", label + "B", row, column, False))
                    seen[index] += 1
                else:
                    found.append(("D%d" % dummies, SUPPLY, SUPPLY, row, column, True))
                    dummies += 1
        return found

    def spice(self):
        units = sorted(self.units(), key=lambda unit: (unit[5], unit[0]))
        return spice.render(self.template, cell=self, units=units)

    # GEOMETRY
    @property
    def plate(self):
        return self.side + 2 * PLATE_MARGIN

    @property
    def pitch_x(self):
        return snap(self.plate + COLUMN_GAP)

    def channel_nets(self):
        """Lines of each channel, from the bottom: top plates of the row below, then bottom plates of the row above."""
        channels = []
        for below in range(self.rows + 1):
            tops = sorted({self.capacitors[index][0] + "T" for index in self.grid[below - 1]}) if below else []
            bottoms = sorted({self.capacitors[index][0] + "B" for index in self.grid[below]}) \
                if below < self.rows else []
            channels.append((tops, bottoms))
        return channels

    def channel_lines(self, tops, bottoms):
        """Offsets of the lines above the lower plate's edge, and the height the channel needs."""
        offsets = {}
        y = LINE_FIRST
        for net in tops + bottoms:
            offsets[net] = y
            y += LINE_PITCH
        height = 0.0
        if tops:
            height = max(height, offsets[tops[-1]] + TOP_CLEARANCE)
        if bottoms:
            height = max(height, offsets[bottoms[-1]] + BOTTOM_CLEARANCE)
        return offsets, height

    @property
    def channel_height(self):
        return snap(max(self.channel_lines(*nets)[1] for nets in self.channel_nets()))

    @property
    def pitch_y(self):
        return snap(self.plate + self.channel_height)

    def centre(self, row, column):
        return snap(column * self.pitch_x), snap(row * self.pitch_y)

    def line_y(self, channel, offset):
        # Every tab, line and landing is centred on the grid, so that a fixed width stays exact when
        # Rect snaps both edges. A quarter or half of the side is often off the grid, and a 1.64 µm
        # TopMetal1 tab around it came out 1.635 µm wide (TM1.a).
        return snap(self.centre(channel, 0)[1] + self.plate / 2 + offset)

    def nets(self):
        return [label + end for label, _ in self.capacitors for end in "TB"]

    def strap_x(self, net):
        left = self.centre(0, 0)[0] - self.plate / 2
        return snap(left - STRAP_GAP - self.nets().index(net) * STRAP_PITCH)

    def ring(self):
        x1 = self.strap_x(self.nets()[-1]) - STRAP_WIDTH / 2
        x2 = self.centre(0, self.columns + 1)[0] + self.plate / 2
        y1 = self.centre(0, 0)[1] - self.plate / 2
        y2 = self.centre(self.rows + 1, 0)[1] + self.plate / 2
        return GuardRing(self.name, "p", Rect(x1, y1, x2, y2).grow(RING_CLEARANCE), RING_WIDTH, net=SUPPLY)

    def layout(self):
        layout = Layout(self.name)
        ring = self.ring()
        ring.draw(layout)
        half = self.side / 2
        parameters = {"w": "%g" % self.side, "l": "%g" % self.side, "nx": 1, "ny": 1, "dummy": 0,
                      "doports": 0}
        channels = [self.channel_lines(*nets)[0] for nets in self.channel_nets()]
        spans = {}

        # UNITS
        for name, top, bottom, row, column, dummy in self.units():
            x, y = self.centre(row, column)
            layout.device("cap_cmim", "%s_%s" % (self.name, name), parameters,
                          x - half - PLATE_MARGIN, y - half - PLATE_MARGIN)
            if dummy:
                self.tie_dummy(layout, ring, x, y, row, column)
                continue

            # bottom plate down into the channel below
            line = self.line_y(row - 1, channels[row - 1][bottom])
            tab = snap(x + half / 2)
            layout.paint("metal5", Rect(tab - TAB_WIDTH / 2, line - 0.2, tab + TAB_WIDTH / 2, y - half))
            layout.via("metal4", "metal5", tab, line)
            spans.setdefault((row - 1, bottom), []).append(tab)

            # top plate up into the channel above, through TopVia1 and Metal5 down to Metal4
            line = self.line_y(row, channels[row][top])
            tab = snap(x - half / 2)
            landing = self.top_landing(layout, tab, y + half - TOP_INSET - TOP_TAB, line)
            spans.setdefault((row, top), []).append(landing)

        # LINES AND STRAPS
        reach = {}
        for (channel, net), xs in spans.items():
            line = self.line_y(channel, channels[channel][net])
            strap = self.strap_x(net)
            layout.paint("metal4", Rect(strap - STRAP_WIDTH / 2, line - LINE_WIDTH / 2,
                                        max(xs) + 0.2, line + LINE_WIDTH / 2))
            layout.via("metal3", "metal4", strap, line)
            reach.setdefault(net, []).append(line)
        for port, net in enumerate(self.nets(), start=2):
            strap, lines = self.strap_x(net), reach[net]
            layout.paint("metal3", Rect(strap - STRAP_WIDTH / 2, min(lines) - 0.2,
                                        strap + STRAP_WIDTH / 2, max(lines) + 0.2))
            middle = snap((min(lines) + max(lines)) / 2)
            layout.label(net, "metal3", Rect(strap, middle, strap, middle), port=port)
        return layout

    def top_landing(self, layout, x, start, line):
        """TopMetal1 tab from a top plate to a TopVia1 at the line, then Metal5 across to a Via4."""
        layout.paint("metal6", Rect(x - TOP_TAB / 2, start, x + TOP_TAB / 2, line + TOP_TAB / 2))
        layout.paint("metal5", Rect(x - ISLAND / 2, line - ISLAND / 2, x + ISLAND / 2 + 1.0, line + ISLAND / 2))
        layout.paint("via5", Rect(x, line, x, line).grow(TOPVIA_REGION / 2))
        landing = snap(x + 1.0)
        layout.via("metal4", "metal5", landing, line)
        return landing

    def tie_dummy(self, layout, ring, x, y, row, column):
        """Both plates of a dummy to the ring, outward from the array."""
        half = self.side / 2
        bottom, top, left, right = ring.sides()
        if row == 0:
            band, direction = bottom, (0, -1)
        elif row == self.rows + 1:
            band, direction = top, (0, 1)
        elif column == 0:
            band, direction = left, (-1, 0)
        else:
            band, direction = right, (1, 0)
        dx, dy = direction

        # Metal5 tab from the bottom plate to the middle of the ring band
        if dx:
            end = band.cx
            x1, x2 = sorted((x + dx * half, end))
            tab = Rect(x1, y - TAB_WIDTH, x2, y + TAB_WIDTH)
            via_x, via_y = end, y
            landing = (x + dx * (half + 2.0), y)
        else:
            end = band.cy
            y1, y2 = sorted((y + dy * half, end))
            tab = Rect(x - TAB_WIDTH, y1, x + TAB_WIDTH, y2)
            via_x, via_y = x, end
            landing = (x, y + dy * (half + 2.0))
        layout.paint("metal5", tab)
        for lower, upper in (("metal1", "metal2"), ("metal2", "metal3"), ("metal3", "metal4"), ("metal4", "metal5")):
            layout.via(lower, upper, via_x, via_y)

        # TopMetal1 from the top plate out past the MIM to a TopVia1 on the tab
        lx, ly = landing
        reach = (lx + dx * TOP_TAB / 2, ly + dy * TOP_TAB / 2)
        if dx:
            x1, x2 = sorted((x + dx * (half - TOP_INSET - TOP_TAB), reach[0]))
            layout.paint("metal6", Rect(x1, y - TOP_TAB / 2, x2, y + TOP_TAB / 2))
        else:
            y1, y2 = sorted((y + dy * (half - TOP_INSET - TOP_TAB), reach[1]))
            layout.paint("metal6", Rect(x - TOP_TAB / 2, y1, x + TOP_TAB / 2, y2))
        layout.paint("via5", Rect(lx, ly, lx, ly).grow(TOPVIA_REGION / 2))

    def magic_tcl(self, gds_path):
        return self.layout().tcl(gds_path)
