"""Magic Tcl writer and batch runner."""

import re
import subprocess
from pathlib import Path

from dholp.kit import Kit, KitError, tool

GRID = 0.005

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}

# Magic's via types grow one 0.19 um cut inside a 0.2 um square (5 nm border)
VIA_CUT_REGION = 0.2
# Pads around a via. 0.4 um squares meet the Metal2 to Metal5 minimum area of 0.144 um2.
VIA_PAD = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fmt(value):
    text = "%.3f" % snap(value)
    text = text.rstrip("0").rstrip(".")
    return (text if text not in ("-0", "") else "0") + "um"


class Rect:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        if x2 < x1 or y2 < y1:
            raise ValueError("inverted rectangle (%g, %g, %g, %g)" % (x1, y1, x2, y2))
        self.x1, self.y1, self.x2, self.y2 = snap(x1), snap(y1), snap(x2), snap(y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def __iter__(self):
        return iter((self.x1, self.y1, self.x2, self.y2))

    def __eq__(self, other):
        return tuple(self) == tuple(other)

    def __repr__(self):
        return "Rect(%g, %g, %g, %g)" % tuple(self)


class Layout:
    """Tcl for one cell, painted in the cell's own microns."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []

    def box(self, rect):
        self.lines.append("box values %s %s %s %s" % tuple(fmt(v) for v in rect))

    def paint(self, layer, rect):
        self.box(rect)
        self.lines.append("paint %s" % layer)

    def label(self, text, layer, rect, port=None):
        self.box(rect)
        self.lines.append("label %s c %s" % (text, layer))
        if port is not None:
            self.lines.append("port make %d" % port)

    def via(self, lower, upper, x, y, pad=VIA_PAD):
        """A via stack from lower to upper metal, centred at (x, y), with a pad on every level."""
        first, last = METALS.index(lower), METALS.index(upper)
        if last <= first:
            raise ValueError("via from %s up to %s" % (lower, upper))
        cut = Rect(x, y, x, y).grow(VIA_CUT_REGION / 2)
        for level in range(first, last + 1):
            self.paint(METALS[level], Rect(x, y, x, y).grow(pad / 2))
        for level in range(first, last):
            self.paint(VIAS[(METALS[level], METALS[level + 1])], cut)

    def device(self, generator, name, parameters, x, y):
        """A kit device generator's cell with the lower left of its bounding box at (x, y)."""
        self.box(Rect(x, y, x, y))
        pairs = " ".join("%s %s" % (key, value) for key, value in parameters.items())
        self.lines.append("magic::gencell sg13g2::%s %s %s" % (generator, name, pairs))

    def tcl(self, gds_path):
        head = ["drc off", "crashbackups stop", "load %s -silent" % self.cell, "select top cell",
                "snap internal"]
        tail = ["select top cell", "save %s" % self.cell, "gds write %s" % gds_path, "quit -noprompt"]
        return "\n".join(head + self.lines + tail) + "\n"


def run(tcl_path, workdir, kit=None, timeout=600):
    """Runs Magic in batch on one Tcl file in workdir."""
    kit = kit or Kit()
    magic = tool("magic")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(Path(tcl_path).resolve())],
        cwd=workdir, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise KitError("magic failed on %s (exit %d):\n%s" % (tcl_path, result.returncode, log[-3000:]))
    return log


# EXTRACTION
CAPACITOR = re.compile(r"[Cc]\S*\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpn]?)(?:\s+\*\*FLOATING)?\s*$")
FEMTO = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}


def extract(gds, cell, workdir, kit=None):
    """Flat SPICE of one GDS cell from Magic's extraction, with every wiring capacitance kept."""
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    if not gds.is_file():
        raise KitError("no GDS to extract: %s" % gds)
    workdir.mkdir(parents=True, exist_ok=True)
    flat = cell + "_flat"
    netlist = workdir / (flat + ".spice")
    tcl = workdir / "extract.tcl"
    tcl.write_text("\n".join([
        "drc off", "crashbackups stop", "gds read %s" % gds, "load %s" % cell, "select top cell",
        "flatten %s" % flat, "load %s" % flat, "select top cell", "extract all",
        "ext2spice cthresh 0", "ext2spice -o %s" % netlist, "quit -noprompt"]) + "\n")
    log = run(tcl, workdir, kit)
    if not netlist.is_file():
        raise KitError("magic wrote no netlist for %s:\n%s" % (cell, log[-3000:]))
    return netlist.read_text()


def net_capacitance(netlist):
    """Total capacitance of every net in fF, to ground and to other nets, from the C lines of a netlist."""
    totals = {}
    for number, line in enumerate(netlist.splitlines(), start=1):
        if not line.startswith(("C", "c")):
            continue
        found = CAPACITOR.match(line)
        if not found:
            raise ValueError("line %d is no capacitor that can be read: %r" % (number, line))
        first, second, value, unit = found.groups()
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + float(value) * FEMTO[unit]
    return totals
