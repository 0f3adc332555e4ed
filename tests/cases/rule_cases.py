import argparse
from collections import namedtuple
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
LISTING = HERE / "rule_cases.txt"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
ACTIV_PIN, METAL1_PIN, TOPMETAL1 = (1, 2), (8, 2), (126, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}  # narrow line width

# Expected verdicts, in the form the tests reduce each check's report to:
# latchup "PASS 19.950", "FAIL 20.050", "FAIL no-tie", "PASS no-N+", "FAIL no-Activ", "ERROR";
# wide_metal "FAIL M1.e 0.215", "PASS M1.e 0.220", "PASS none", "FAIL no-metal", "ERROR".
Case = namedtuple("Case", "file latchup wide plants draw")


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def polygon(cell, layer, points):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


# LATCH-UP

def tie(cell, left, bottom, right, top, contact=True, activ=ACTIV):
    box(cell, activ, left, bottom, right, top)
    box(cell, PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    if contact:
        x, y = (left + right) / 2, (bottom + top) / 2
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tie_and_nplus(far, near=15.0):
    """A 1 um tie bar with an N+ block beside it whose far edge is far um from the bar."""
    def draw(cell):
        tie(cell, 0, 0, 1, 10)
        box(cell, ACTIV, 1 + near, 4, 1 + far, 6)
    return draw


def corner_nplus(dx, dy):
    """A 1 um square tie, and a 1 um N+ square whose far corner is (dx, dy) from the tie corner."""
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        box(cell, ACTIV, dx, dy, 1 + dx, 1 + dy)
    return draw


def nplus_alone(cell):
    box(cell, ACTIV, 0, 0, 2, 2)


def tie_without_contact(cell):
    tie(cell, 0, 0, 1, 10, contact=False)
    box(cell, ACTIV, 2, 4, 4, 6)


def tie_in_nwell(cell):
    tie(cell, 0, 0, 1, 10)
    box(cell, NWELL, -1, -1, 2, 11)
    box(cell, ACTIV, 4, 4, 6, 6)


def activ_on_pin(cell):
    tie(cell, 0, 0, 1, 10, activ=ACTIV_PIN)
    box(cell, ACTIV_PIN, 2, 4, 4, 6)


def ntap_only(cell):
    tie(cell, 0, 0, 1, 10)
    box(cell, NWELL, 3, 0, 8, 10)
    box(cell, ACTIV, 4, 4, 6, 6)


def ring_around_nplus(half):
    """A contacted 1 um tie ring around a 30 um N+ square, the ring's inside edges half um from
    the centre of the square, which is then the point farthest from the tie."""
    def draw(cell):
        sides = [(-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
                 (-half - 1, -half, -half, half), (half, -half, half + 1, half)]
        for left, bottom, right, top in sides:
            tie(cell, left, bottom, right, top)
        box(cell, ACTIV, -15, -15, 15, 15)
    return draw


def two_nplus(worst_first):
    """Two N+ blocks beyond reach of one tie bar, 20.5 and 21 um at their far edges."""
    def draw(cell):
        tie(cell, 0, 0, 1, 30)
        blocks = [(21.0, 20), (20.5, 4)] if worst_first else [(20.5, 20), (21.0, 4)]
        for far, bottom in blocks:
            box(cell, ACTIV, 1 + far - 2, bottom, 1 + far, bottom + 2)
    return draw


# WIDE METAL

def line_pair(metal, width, run, space, overhang=2.0):
    """A line of the given width, longer than the run, with a narrow neighbour of length run."""
    layer = METALS[metal]

    def draw(cell):
        box(cell, layer, 0, 0, width, run + 2 * overhang)
        left = width + space
        box(cell, layer, left, overhang, left + NEIGHBOUR[metal], overhang + run)
    return draw


def jogged_neighbour(cell):
    layer = METALS["Metal1"]
    box(cell, layer, 0, 0, 0.305, 3.2)
    points = [(0.515, 1), (0.715, 1), (0.715, 2.2), (0.52, 2.2), (0.52, 1.6), (0.515, 1.6)]
    polygon(cell, layer, points)


def both_wide(cell):
    box(cell, METALS["Metal1"], 0, 0, 0.305, 1.005)
    box(cell, METALS["Metal1"], 0.52, 0, 0.825, 1.005)


def notch(cell):
    points = [(0, 0), (0.825, 0), (0.825, 1.505), (0.52, 1.505), (0.52, 0.5),
              (0.305, 0.5), (0.305, 1.505), (0, 1.505)]
    polygon(cell, METALS["Metal1"], points)


def metal1_on_pin(cell):
    box(cell, METAL1_PIN, 0, 0, 0.305, 5.005)
    box(cell, METAL1_PIN, 0.52, 2, 0.72, 3.005)


def topmetal1_only(cell):
    box(cell, TOPMETAL1, 0, 0, 20, 60)
    box(cell, TOPMETAL1, 24, 5, 26, 55)


def two_spaces(worst_first):
    """One wide Metal1 line with narrow neighbours at 0.21 um and 0.215 um on either side."""
    def draw(cell):
        layer = METALS["Metal1"]
        order = [("left", 0.21), ("right", 0.215)] if worst_first else [("left", 0.215), ("right", 0.21)]
        for side, gap in order:
            left = -gap - 0.2 if side == "left" else 0.305 + gap
            box(cell, layer, left, 1, left + 0.2, 2.005)
        box(cell, layer, 0, 0, 0.305, 3)
    return draw


# CASE TABLE

def spacing_cases(prefix, metal, rule, space, width, run, step=0.005):
    """Just under the space and at it with width and run just past their thresholds,
    then the failing space with the width or the run just short of its threshold."""
    planted = [
        ("under", width + step, run + step, space - step, "FAIL %s %.3f" % (rule, space - step)),
        ("at", width + step, run + step, space, "PASS %s %.3f" % (rule, space)),
        ("narrow", width - step, run + step, space - step, "PASS none"),
        ("short", width + step, run - step, space - step, "PASS none"),
    ]
    return [Case("%s_%s.gds" % (prefix, name), "FAIL no-Activ", verdict,
                 "%s line %.3f um wide, neighbour %.3f um away over %.3f um" % (metal, line, gap, length),
                 line_pair(metal, line, length, gap))
            for name, line, length, gap, verdict in planted]


CASES = [
    Case("lub_over.gds", "FAIL 20.050", "FAIL no-metal",
         "N+ block whose far edge is 20.050 um from a tie bar", tie_and_nplus(20.05)),
    Case("lub_at.gds", "PASS 20.000", "FAIL no-metal",
         "N+ block whose far edge is exactly 20 um from a tie bar", tie_and_nplus(20.0)),
    Case("lub_under.gds", "PASS 19.950", "FAIL no-metal",
         "N+ block whose far edge is 19.950 um from a tie bar", tie_and_nplus(19.95)),
    Case("lub_corner_over.gds", "FAIL 20.050", "FAIL no-metal",
         "N+ corner 12.03 um and 16.04 um off a tie corner (20.050 um)", corner_nplus(12.03, 16.04)),
    Case("lub_corner_under.gds", "PASS 19.950", "FAIL no-metal",
         "N+ corner 11.97 um and 15.96 um off a tie corner (19.950 um)", corner_nplus(11.97, 15.96)),
    Case("lub_beyond.gds", "FAIL 22.050", "FAIL no-metal",
         "N+ block wholly beyond reach, 20.050 um to 22.050 um from a tie bar",
         tie_and_nplus(22.05, near=20.05)),
    Case("lub_ring_over.gds", "FAIL 20.050", "FAIL no-metal",
         "N+ square in a tie ring whose inside edges are 20.050 um from its centre",
         ring_around_nplus(20.05)),
    Case("lub_ring_under.gds", "PASS 19.950", "FAIL no-metal",
         "N+ square in a tie ring whose inside edges are 19.950 um from its centre",
         ring_around_nplus(19.95)),
    Case("lub_no_tie.gds", "FAIL no-tie", "FAIL no-metal", "N+ and nothing else", nplus_alone),
    Case("lub_tie_no_contact.gds", "FAIL no-tie", "FAIL no-metal",
         "N+ 1 um from p+ Activ that carries no contact", tie_without_contact),
    Case("lub_tie_in_nwell.gds", "FAIL no-tie", "FAIL no-metal",
         "N+ 3 um from a contacted p+ Activ inside NWell", tie_in_nwell),
    Case("lub_no_nplus.gds", "PASS no-N+", "FAIL no-metal",
         "a tie and an N+ tap inside NWell, no N+ outside NWell", ntap_only),
    Case("lub_two_worst_first.gds", "FAIL 21.000", "FAIL no-metal",
         "N+ at 21.000 um drawn before N+ at 20.500 um", two_nplus(True)),
    Case("lub_two_worst_second.gds", "FAIL 21.000", "FAIL no-metal",
         "N+ at 20.500 um drawn before N+ at 21.000 um", two_nplus(False)),
]
CASES += spacing_cases("m1e", "Metal1", "M1.e", 0.22, 0.3, 1.0)
CASES += spacing_cases("m2e", "Metal2", "M2.e", 0.24, 0.39, 1.0)
CASES += spacing_cases("m5e", "Metal5", "M5.e", 0.24, 0.39, 1.0)
CASES += spacing_cases("m1f", "Metal1", "M1.f", 0.6, 10.0, 10.0)
CASES += spacing_cases("m3f", "Metal3", "M3.f", 0.6, 10.0, 10.0)
CASES += spacing_cases("tm2", "TopMetal2", "TM2.bR", 5.0, 5.0, 50.0)
CASES += [
    Case("m1e_both_wide.gds", "FAIL no-Activ", "FAIL M1.e 0.215",
         "two Metal1 lines 0.305 um wide, 0.215 um apart over 1.005 um", both_wide),
    Case("m1e_notch.gds", "FAIL no-Activ", "FAIL M1.e 0.215",
         "Metal1 U with 0.305 um arms and a 0.215 um notch 1.005 um deep", notch),
    Case("m1e_jogged.gds", "FAIL no-Activ", "FAIL M1.e 0.210",
         "Metal1 neighbour 0.210 um then 0.215 um from a 0.305 um line, 0.6 um each", jogged_neighbour),
    Case("m1e_two_worst_first.gds", "FAIL no-Activ", "FAIL M1.e 0.210",
         "Metal1 neighbours at 0.210 um, drawn first, and 0.215 um", two_spaces(True)),
    Case("m1e_two_worst_second.gds", "FAIL no-Activ", "FAIL M1.e 0.210",
         "Metal1 neighbours at 0.215 um, drawn first, and 0.210 um", two_spaces(False)),
    Case("lub_activ_pin.gds", "FAIL no-Activ", "FAIL no-metal",
         "tie and N+ drawn on the Activ pin datatype 1/2 only", activ_on_pin),
    Case("m1e_pin_only.gds", "FAIL no-Activ", "FAIL no-metal",
         "the m1e_under lines drawn on the Metal1 pin datatype 8/2 only", metal1_on_pin),
    Case("tm1_only.gds", "FAIL no-Activ", "FAIL no-metal",
         "wide TopMetal1 with a neighbour 4 um away, a layer neither check reads", topmetal1_only),
    Case("missing.gds", "ERROR", "ERROR", "no file at all", None),
    Case("empty.gds", "ERROR", "ERROR", "a file of zero bytes", None),
    Case("garbled.gds", "ERROR", "ERROR", "a text file named .gds", None),
]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        path = folder / case.file
        if path.exists():
            path.unlink()
        if case.file == "empty.gds":
            path.write_bytes(b"")
        elif case.file == "garbled.gds":
            path.write_text("HEADER 600\nBGNLIB\nthis is not a stream file\n")
        elif case.draw is not None:
            layout = db.Layout()
            layout.dbu = 0.001
            case.draw(layout.create_cell(path.stem))
            layout.write(str(path))


def listing():
    rows = [("file", "latchup", "wide_metal", "plants")]
    rows += [(case.file, case.latchup, case.wide, case.plants) for case in CASES]
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    lines = ["# Generated by tests/cases/rule_cases.py, which also writes the GDS. Do not edit."]
    for row in rows:
        lines.append("  ".join(value.ljust(width) for value, width in zip(row, widths)) + "  " + row[3])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LU.b and wide-metal cases.")
    parser.add_argument("outdir")
    parser.add_argument("--listing", default=str(LISTING))
    arguments = parser.parse_args(argv)
    write_cases(arguments.outdir)
    Path(arguments.listing).write_text(listing())


if __name__ == "__main__":
    main()
