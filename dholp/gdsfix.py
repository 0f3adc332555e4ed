"""Adds the marker layers that Magic leaves out of its GDS for rppd and rhigh segments."""

import re
import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)

# Magic names each generated segment cell after its device, such as rppd_VMLE3K
RESISTOR_CELL = re.compile(r"^(rppd|rhigh)_[A-Z0-9]+$")


def resistor_cells(layout):
    for cell in layout.each_cell():
        found = RESISTOR_CELL.match(cell.name)
        if found:
            yield found.group(1), cell


def fix(path):
    """Draws EXTBlock over every rppd and rhigh segment, and nSD over every rhigh, in place."""
    layout = db.Layout()
    layout.read(str(path))
    psd = layout.find_layer(*PSD)
    fixed = []
    for kind, cell in resistor_cells(layout):
        outline = db.Region(cell.shapes(psd)) if psd is not None else db.Region()
        if outline.is_empty():
            raise ValueError("%s: resistor cell %s has no pSD to outline it" % (path, cell.name))
        outline.merge()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(outline)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(outline)
        fixed.append(cell.name)
    layout.write(str(path))
    return fixed


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        print("%s: %d resistor cells" % (argument, len(fix(argument))))
