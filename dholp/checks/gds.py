"""Reading a built GDS for the layout checks."""

from pathlib import Path

import klayout.db as db

# SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
POLYRES = (128, 0)  # resistor body marker
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TEXT_DATATYPE = 25  # labels sit on the drawing layer's datatype 25


class GdsError(Exception):
    """A GDS that can't be read, or that holds nothing to check."""


class Gds:
    """The top cell of one GDS, flattened on demand, with lengths in microns."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise GdsError("%s: no such GDS" % self.path)
        if self.path.stat().st_size == 0:
            raise GdsError("%s: empty file" % self.path)
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise GdsError("%s: can't read GDS (%s)" % (self.path, str(error).splitlines()[0]))
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise GdsError("%s: %d top cells, expected one" % (self.path, len(tops)))
        self.top = tops[0]
        if self.top.bbox().empty():
            raise GdsError("%s: top cell %s holds no shapes" % (self.path, self.top.name))
        self.dbu = self.layout.dbu

    @property
    def name(self):
        return self.top.name

    def region(self, layer):
        """Every shape of a drawing layer in the cell and below it, merged."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def nothing_on(self, named):
        """A finding for a cell with no shapes on any of the named layers [(name, layer)], else None."""
        if any(not self.region(layer).is_empty() for _, layer in named):
            return None
        names = ["%s (%d/%d)" % (name, layer[0], layer[1]) for name, layer in named]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]
        stray = self.stray_datatypes([layer for _, layer in named])
        found = " (shapes on %s only)" % ", ".join(stray) if stray else ""
        return "no shapes on %s, nothing to check%s" % (listed, found)

    def stray_datatypes(self, layers):
        """Each "layer/datatype" with shapes on the GDS layer number of one of layers but another datatype."""
        found = []
        numbers = set(layer[0] for layer in layers)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer in numbers and (info.layer, info.datatype) not in layers and info.datatype != TEXT_DATATYPE:
                if not db.Region(self.top.begin_shapes_rec(index)).is_empty():
                    found.append((info.layer, info.datatype))
        return ["%d/%d" % pair for pair in sorted(found)]

    def labels(self, layer):
        """(text, x, y) of every label on a drawing layer in the top cell, in microns."""
        index = self.layout.find_layer(layer[0], TEXT_DATATYPE)
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found.append((shape.text.string, point.x * self.dbu, point.y * self.dbu))
        return found

    def um(self, value):
        """Database units to microns."""
        return value * self.dbu

    def units(self, microns):
        """Microns to database units, on the grid."""
        return int(round(microns / self.dbu))


def run_check(check, name, paths):
    """Runs check(path) -> (lines, clean) on every file, prints its lines and returns the exit status."""
    status = 0
    for path in paths:
        try:
            lines, clean = check(path)
        except GdsError as error:
            lines, clean = ["ERROR %s %s" % (name, error)], False
        print("\n".join(lines), flush=True)
        if not clean:
            status = 1
    return status
