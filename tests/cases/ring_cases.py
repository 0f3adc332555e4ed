import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, MIM, THICKGATEOX, POLYRES = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (36, 0), (44, 0), (128, 0))
LABEL = (8, 25)
LISTING = Path(__file__).with_name("ring_cases.txt")

# RING GEOMETRY (nm)
INNER = db.Box(0, 0, 6000, 4000)
WIDTH = 1000
OUTER = INNER.enlarged(WIDTH, WIDTH)
ROWS = (330, 670)            # contact centres in from the outer edge
CONTACT = 160
PITCH = 340
END = 130                    # least distance from the end of a run to a contact centre
IMPLANT = 30                 # pSD beyond the ring diffusion
WELL = 620                   # NWell beyond an n ring
SIDES = ("bottom", "top", "left", "right")
BESIDE = db.Box(9000, 0, 15000, 4000)      # hole of a second ring right of the first
AROUND = INNER.enlarged(3500, 3500)        # hole of a second ring around the first
THICK = db.Box(-8000, -8000, 20000, 12000)

# DEVICES (nm)
GATE_ACTIV = db.Box(700, 1000, 1700, 3000)
GATE_POLY = db.Box(1000, 700, 1400, 3300)
GATE_WELL = GATE_ACTIV.enlarged(400, 400)
RESISTOR = db.Box(2500, 1000, 3000, 3000)
PLATE = db.Box(4000, 1000, 5300, 3000)
OUTSIDE = 7500               # shift that puts a device beyond the right side


def uniform(pitch, length=6000):
    return [pitch] * ((length - 2 * END) // pitch)


def with_gaps(gaps, length=6000):
    """Steps at PITCH with the given steps spread evenly along the run."""
    regular = [PITCH] * ((length - 2 * END - sum(gaps)) // PITCH)
    for order, gap in enumerate(gaps):
        regular.insert((order + 1) * len(regular) // (len(gaps) + 1) + order, gap)
    return regular


def run(side, inner=INNER):
    """(start, stop, across positions) of a side's rows. Left and right run through the corners."""
    outer = inner.enlarged(WIDTH, WIDTH)
    if side == "bottom":
        return inner.left, inner.right, [outer.bottom + offset for offset in ROWS]
    if side == "top":
        return inner.left, inner.right, [outer.top - offset for offset in ROWS]
    if side == "left":
        return outer.bottom, outer.top, [outer.left + offset for offset in ROWS]
    return outer.bottom, outer.top, [outer.right - offset for offset in ROWS]


def full_rows(inner=INNER):
    rows = {}
    for side in SIDES:
        start, stop, _ = run(side, inner)
        rows[side] = [uniform(PITCH, stop - start)] * 2
    return rows


def contacts(rows, inner=INNER):
    """Contact boxes for {side: [outer row, inner row]}. A row is its steps, centred on the run,
    or (first, steps) with the first centre that far from the start of the run."""
    boxes = []
    for side in SIDES:
        start, stop, across = run(side, inner)
        for position, steps in zip(across, rows[side]):
            if steps is None:
                continue
            if isinstance(steps, tuple):
                along, steps = start + steps[0], steps[1]
            else:
                along = start + (stop - start - sum(steps)) // 2
            for step in [0] + steps:
                along += step
                x, y = (along, position) if side in ("bottom", "top") else (position, along)
                boxes.append(db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    return boxes


class Case:

    def __init__(self, name, plants, says, kind="p", rows=None, label="default", gap=(), cut=(),
                 devices=None, ring=True, outside=False, content=None, bar=None, metal_only=False,
                 drop=(), metal_sides=False, well=(WELL,) * 4, well_hole=None, thick=True, other=None):
        self.name, self.plants, self.says = name, plants, says
        self.kind, self.label, self.gap, self.cut = kind, label, gap, cut
        self.rows = full_rows()
        self.rows.update(rows or {})
        self.devices = devices if devices is not None else ("pmos",) if kind == "n" else ("nmos",)
        self.ring, self.outside, self.content = ring, outside, content
        self.bar, self.metal_only, self.drop, self.metal_sides = bar, metal_only, drop, metal_sides
        self.well, self.well_hole, self.thick = well, well_hole, thick
        self.other = other          # (kind, hole, NWell hole) of a second, clean ring

    @property
    def file(self):
        return self.name + ".gds"

    @property
    def verdict(self):
        return "PASS" if self.says[0].startswith("PASS") else "FAIL"

    def lines(self, path):
        return [line.format(path=path) for line in self.says]

    def write(self, folder):
        path = Path(folder) / self.file
        if self.content is not None:
            if self.content != "missing":
                path.write_bytes(self.content)
            return path
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)

        def paint(layer, shape):
            cell.shapes(layout.layer(*layer)).insert(shape)

        if self.ring:
            draw_ring(paint, self.kind, rows=self.rows, label=self.label, gaps=self.gap, cuts=self.cut,
                      bar=self.bar, drop=self.drop, metal_sides=self.metal_sides, beyond=self.well,
                      hole=self.well_hole)
        if self.other:
            kind, inner, hole = self.other
            draw_ring(paint, kind, inner, hole=hole)
        if self.metal_only:
            paint(METAL1, INNER)
        if self.thick:
            paint(THICKGATEOX, THICK)
        shift = db.Trans(OUTSIDE, 0) if self.outside else db.Trans()
        for device in self.devices:
            if device in ("nmos", "pmos"):
                paint(ACTIV, GATE_ACTIV.transformed(shift))
                paint(GATPOLY, GATE_POLY.transformed(shift))
            if device == "pmos":
                paint(PSD, GATE_ACTIV.enlarged(100, 100).transformed(shift))
                paint(NWELL, GATE_WELL.transformed(shift))
            if device == "resistor":
                paint(GATPOLY, RESISTOR.transformed(shift))
                paint(POLYRES, RESISTOR.transformed(shift))
            if device == "mim":
                paint(MIM, PLATE.transformed(shift))
        layout.write(str(path))
        return path


def sides(inner):
    outer = inner.enlarged(WIDTH, WIDTH)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def well(inner, beyond, hole=None):
    """NWell over a ring, (left, bottom, right, top) beyond its outer edges, and with a hole of
    the same form inside its inner edges if hole is given."""
    outer = inner.enlarged(WIDTH, WIDTH)
    left, bottom, right, top = beyond
    region = db.Region(db.Box(outer.left - left, outer.bottom - bottom, outer.right + right, outer.top + top))
    if hole:
        left, bottom, right, top = hole
        region -= db.Region(db.Box(inner.left + left, inner.bottom + bottom, inner.right - right, inner.top - top))
    return region


def draw_ring(paint, kind, inner=INNER, rows=None, label="default", gaps=(), cuts=(), bar=None, drop=(),
              metal_sides=False, beyond=(WELL,) * 4, hole=None):
    outer = inner.enlarged(WIDTH, WIDTH)
    band = db.Region(outer) - db.Region(inner)
    diffusion, metal = band.dup(), band.dup()
    for gap in gaps:
        diffusion -= db.Region(gap)
    if bar:
        diffusion += db.Region(bar)
        paint(PSD, bar.enlarged(IMPLANT, IMPLANT))
    for cut in cuts:
        metal -= db.Region(cut)
    paint(ACTIV, diffusion)
    for shape in sides(inner) if metal_sides else [metal]:
        paint(METAL1, shape)

    if kind == "p":
        paint(PSD, db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    else:
        paint(NWELL, well(inner, beyond, hole))

    for box in contacts(rows or full_rows(inner), inner):
        if not any(box.overlaps(skipped) for skipped in list(gaps) + list(drop)):
            paint(CONT, box)
    if label:
        text = {"p": "VSS", "n": "VDD"}[kind] if label == "default" else label
        paint(LABEL, db.Text(text, db.Trans(db.Vector(inner.center().x, outer.bottom + WIDTH // 2))))


def bare_contacts(cut):
    return sum(1 for box in contacts({side: [uniform(PITCH)] * 2 for side in SIDES}) if box.overlaps(cut))


# CASES
CUT = db.Box(6000, 1500, 7000, 2000)
CASES = [
    Case("clean_p", "p ring with two rows at 0.34 um around an nmos gate, a resistor body and a MIM plate",
         ["PASS clean_p: p ring"], devices=("nmos", "resistor", "mim")),
    Case("clean_n", "n ring in NWell with two rows at 0.34 um around a pmos gate",
         ["PASS clean_n: n ring"], kind="n"),
    Case("pitch_0340", "outer row of every side at 0.340 um, the passing twin of the 0.345 um cases",
         ["PASS pitch_0340: p ring"], rows={side: [uniform(340), uniform(PITCH)] for side in SIDES}),
    Case("gap_diffusion", "0.5 um gap in the top side diffusion, contacts over it left out",
         ["gap_diffusion: p ring, top side: diffusion gap of 0.500 um, needs a closed loop"],
         gap=[db.Box(2000, 4000, 2500, 5000)]),
    Case("two_gaps", "0.3 um gap in the bottom side diffusion and 0.5 um in the top side",
         ["two_gaps: p ring, bottom side: diffusion gap of 0.300 um, needs a closed loop",
          "two_gaps: p ring, top side: diffusion gap of 0.500 um, needs a closed loop"],
         gap=[db.Box(4000, -1000, 4300, 0), db.Box(2000, 4000, 2500, 5000)]),
    Case("corner_gap", "1.3 um by 1 um corner of the diffusion left out, the two ends meeting diagonally",
         ["corner_gap: p ring, bottom side: diffusion gap of 1.300 um, needs a closed loop"],
         gap=[db.Box(-1000, -1000, 300, 0)]),
    Case("row_missing", "left side with its outer contact row only",
         ["row_missing: p ring, left side: 1 contact row, needs 2",
          "row_missing: p ring, bottom-left corner: 1 contact row, needs 2",
          "row_missing: p ring, top-left corner: 1 contact row, needs 2"],
         rows={"left": [uniform(PITCH), None]}),
    Case("n_rows_missing", "n ring with no contacts on the top side",
         ["n_rows_missing: n ring, top side: 0 contact rows, needs 2"], kind="n",
         rows={"top": [None, None]}),
]
for side in SIDES:
    CASES.append(Case("pitch_0345_" + side, "outer row of the %s side at 0.345 um" % side,
                      ["pitch_0345_%s: p ring, %s side: contact pitch 0.345 um, needs at most 0.340 um" % (side, side)],
                      rows={side: [uniform(345), uniform(PITCH)]}))
for order, (first, second) in (("small_first", (360, 400)), ("large_first", (400, 360))):
    name = "pitch_sides_" + order
    CASES.append(Case(name, "bottom rows at %.3f um and right rows at %.3f um" % (first / 1000, second / 1000),
                      ["%s: p ring, bottom side: contact pitch %.3f um, needs at most 0.340 um" % (name, first / 1000),
                       "%s: p ring, right side: contact pitch %.3f um, needs at most 0.340 um" % (name, second / 1000)],
                      rows={"bottom": [uniform(first)] * 2, "right": [uniform(second)] * 2}))
    name = "pitch_row_" + order
    CASES.append(Case(name, "top outer row with one %.3f um step, then one %.3f um step" % (first / 1000, second / 1000),
                      ["%s: p ring, top side: contact pitch 0.400 um, needs at most 0.340 um" % name],
                      rows={"top": [with_gaps([first, second]), uniform(PITCH)]}))
    name = "pitch_rows_" + order
    CASES.append(Case(name, "left outer row at %.3f um, inner row at %.3f um" % (first / 1000, second / 1000),
                      ["%s: p ring, left side: contact pitch 0.400 um, needs at most 0.340 um" % name],
                      rows={"left": [uniform(first), uniform(second)]}))
CASES += [
    Case("metal_broken", "0.5 um cut through the Metal1 across the right side, contacts kept",
         ["metal_broken: p ring, right side: 0.500 um by 1.000 um of the band without Metal1",
          "metal_broken: p ring, right side: %d contacts without Metal1" % bare_contacts(CUT)], cut=[CUT]),
    Case("metal_two_cuts", "0.1 um cuts through the Metal1 of the bottom and top sides, between contacts",
         ["metal_two_cuts: p ring, bottom side: 0.100 um by 1.000 um of the band without Metal1",
          "metal_two_cuts: p ring, top side: 0.100 um by 1.000 um of the band without Metal1",
          "metal_two_cuts: p ring, loop: Metal1 in 2 pieces, needs 1"],
         cut=[db.Box(2780, -1000, 2880, 0), db.Box(2780, 4000, 2880, 5000)]),
    Case("no_label", "p ring with no label",
         ["no_label: p ring, label: no VSS label on the ring Metal1"], label=None),
    Case("wrong_label", "p ring labelled VDD",
         ["wrong_label: p ring, label: Metal1 labelled VDD, needs VSS"], label="VDD"),
    Case("n_wrong_label", "n ring labelled VSS",
         ["n_wrong_label: n ring, label: Metal1 labelled VSS, needs VDD"], kind="n", label="VSS"),
    Case("gate_outside", "nmos gate placed right of the ring",
         ["gate_outside: p ring, hole: 1 nmos gate outside, first at (8.500, 1.000) um"], outside=True),
    Case("resistor_outside", "resistor body placed right of the ring",
         ["resistor_outside: p ring, hole: 1 resistor body outside, first at (10.000, 1.000) um"],
         devices=("resistor",), outside=True),
    Case("mim_outside", "MIM plate placed right of the ring",
         ["mim_outside: p ring, hole: 1 MIM capacitor outside, first at (11.500, 1.000) um"],
         devices=("mim",), outside=True),
    Case("no_ring", "nmos gate with no ring", ["no_ring: no ring around 1 device"], ring=False),
    Case("open_band", "p ring with the whole top side left out",
         ["open_band: p ring, loop: open band at (-1.000, -1.000) um with no hole, needs a closed loop",
          "open_band: no ring around 1 device"], gap=[db.Box(-1000, 4000, 7000, 5000)]),
    Case("two_holes", "p ring with a diffusion bar across its middle, the nmos gate in one half",
         ["two_holes: p ring, loop: band at (-1.000, -1.000) um with 2 holes, needs 1",
          "two_holes: no ring around 1 device"], bar=db.Box(2000, 0, 2300, 4000)),
    Case("nothing", "Metal1 only, no ring and no device",
         ["nothing: no ring and no device, nothing to check"], ring=False, devices=(), metal_only=True),
]

# RING KIND
BAND_WELL = (WELL,) * 4      # NWell hole inside an n ring that leaves its hole in the substrate
CASES += [
    Case("n_ring_nmos", "n ring in a band of NWell around an nmos gate, a clean p ring 1 um right of it",
         ["n_ring_nmos: n ring, hole: 1 nmos gate inside, needs a p ring, first at (1.000, 1.000) um"],
         kind="n", devices=("nmos",), well_hole=BAND_WELL, other=("p", BESIDE, None)),
    Case("n_ring_in_p_ring", "nmos gate in an n ring with a band of NWell, inside a p ring",
         ["n_ring_in_p_ring: n ring, hole: 1 nmos gate inside, needs a p ring, first at (1.000, 1.000) um"],
         kind="n", devices=("nmos",), well_hole=BAND_WELL, other=("p", AROUND, None)),
    Case("p_ring_in_n_ring", "nmos gate in a p ring, inside an n ring with a band of NWell",
         ["PASS p_ring_in_n_ring: p ring, n ring"], other=("n", AROUND, BAND_WELL)),
    Case("p_ring_pmos", "p ring around a pmos gate in its own NWell",
         ["p_ring_pmos: p ring, hole: 1 pmos gate inside, needs an n ring, first at (1.000, 1.000) um"],
         devices=("pmos",)),
    Case("n_ring_resistor", "n ring with a band of NWell around a resistor body",
         ["n_ring_resistor: n ring, hole: 1 resistor body inside, needs a p ring, first at (2.500, 1.000) um"],
         kind="n", devices=("resistor",), well_hole=BAND_WELL),
    Case("n_ring_mim", "n ring with a band of NWell around a MIM plate",
         ["n_ring_mim: n ring, hole: 1 MIM capacitor inside, needs a p ring, first at (4.000, 1.000) um"],
         kind="n", devices=("mim",), well_hole=BAND_WELL),
]

# NWELL ENCLOSURE
CASES += [
    Case("nwell_0615", "n ring with NWell 0.615 um beyond its left side and 0.62 um elsewhere",
         ["nwell_0615: n ring, left side: NWell enclosure 0.615 um, needs at least 0.620 um (NW.e1)"],
         kind="n", well=(615, 620, 620, 620)),
    Case("nwell_hole_0615", "n ring with a band of NWell, 0.615 um inside its right side and 0.62 um elsewhere",
         ["nwell_hole_0615: n ring, right side: NWell enclosure 0.615 um, needs at least 0.620 um (NW.e1)"],
         kind="n", devices=(), well_hole=(620, 620, 615, 620)),
    Case("nwell_band_0620", "n ring with a band of NWell, 0.62 um beyond and inside every side",
         ["PASS nwell_band_0620: n ring"], kind="n", devices=(), well_hole=BAND_WELL),
    Case("nwell_left_outer_least", "NWell 0.610 um beyond the left side of an n ring and 0.615 um inside it",
         ["nwell_left_outer_least: n ring, left side: NWell enclosure 0.610 um, needs at least 0.620 um (NW.e1)"],
         kind="n", devices=(), well=(610, 620, 620, 620), well_hole=(615, 620, 620, 620)),
    Case("nwell_left_inner_least", "NWell 0.615 um beyond the left side of an n ring and 0.610 um inside it",
         ["nwell_left_inner_least: n ring, left side: NWell enclosure 0.610 um, needs at least 0.620 um (NW.e1)"],
         kind="n", devices=(), well=(615, 620, 620, 620), well_hole=(610, 620, 620, 620)),
    Case("nwell_thin_0235", "n ring without ThickGateOx, NWell 0.235 um beyond its top side and 0.24 um elsewhere",
         ["nwell_thin_0235: n ring, top side: NWell enclosure 0.235 um, needs at least 0.240 um (NW.e)"],
         kind="n", well=(240, 240, 240, 235), thick=False),
    Case("nwell_thin_0240", "n ring without ThickGateOx, NWell 0.24 um beyond every side",
         ["PASS nwell_thin_0240: n ring"], kind="n", well=(240,) * 4, thick=False),
]

# METAL1 COVER
CASES += [
    Case("metal_narrow", "Metal1 0.005 um short of the inner edge of the left side",
         ["metal_narrow: p ring, left side: 4.000 um by 0.005 um of the band without Metal1"],
         cut=[db.Box(-5, 0, 0, 4000)]),
    Case("metal_sides", "Metal1 drawn as four boxes, each exactly over its side of the band",
         ["PASS metal_sides: p ring"], metal_sides=True),
]
for order, cuts in (("small_first", (100, 300)), ("large_first", (300, 100))):
    name = "metal_cuts_" + order
    boxes = [db.Box(-1000, 1130, 0, 1130 + cuts[0]), db.Box(-1000, 2830, 0, 2830 + cuts[1])]
    CASES.append(Case(name, "cuts of %.3f um and then %.3f um through the Metal1 of the left side"
                      % (cuts[0] / 1000, cuts[1] / 1000),
                      ["%s: p ring, left side: 0.300 um by 1.000 um of the band without Metal1" % name,
                       "%s: p ring, left side: %d contacts without Metal1" % (name, sum(map(bare_contacts, boxes))),
                       "%s: p ring, loop: Metal1 in 2 pieces, needs 1" % name], cut=boxes))

# CORNERS
CORNER = db.Box(-1000, -1000, 0, 0)
CASES += [
    Case("corner_bare", "no contacts in the bottom-left corner square",
         ["corner_bare: p ring, bottom-left corner: 0 contact rows, needs 2"], drop=[CORNER]),
    Case("corner_reach_0495", "left rows starting 0.495 um from the outer edge of the bottom-left corner",
         ["corner_reach_0495: p ring, bottom-left corner: contact rows end 0.495 um from the outer edge, "
          "needs at most 0.490 um"], rows={"left": [(495, [PITCH] * 15)] * 2}),
    Case("corner_reach_0490", "left rows starting 0.490 um from the outer edge of the bottom-left corner",
         ["PASS corner_reach_0490: p ring"], rows={"left": [(490, [PITCH] * 15)] * 2}),
    Case("corner_reach_rows_outer", "left outer row starting 0.495 um and inner row 0.490 um from the outer edge",
         ["corner_reach_rows_outer: p ring, bottom-left corner: contact rows end 0.495 um from the outer edge, "
          "needs at most 0.490 um"], rows={"left": [(495, [PITCH] * 15), (490, [PITCH] * 15)]}),
    Case("corner_reach_rows_inner", "left outer row starting 0.490 um and inner row 0.495 um from the outer edge",
         ["corner_reach_rows_inner: p ring, bottom-left corner: contact rows end 0.495 um from the outer edge, "
          "needs at most 0.490 um"], rows={"left": [(490, [PITCH] * 15), (495, [PITCH] * 15)]}),
    Case("corner_joint_0345", "left rows stepping 0.345 um from the bottom-left corner into the side",
         ["corner_joint_0345: p ring, left side: contact pitch 0.345 um, needs at most 0.340 um"],
         rows={"left": [(270, [PITCH, PITCH, 345] + [PITCH] * 13)] * 2}),
    Case("corner_joint_0340", "left rows stepping 0.340 um from the bottom-left corner into the side",
         ["PASS corner_joint_0340: p ring"], rows={"left": [(270, [PITCH] * 16)] * 2}),
    Case("corner_bottom_rows", "bottom rows run through the bottom-left corner, left rows start above it",
         ["PASS corner_bottom_rows: p ring"],
         rows={"bottom": [(-720, [PITCH] * 19)] * 2, "left": [(1300, [PITCH] * 13)] * 2}),
]
CASES += [
    Case("missing", "no file", ["{path}: no such GDS"], content="missing"),
    Case("empty", "empty file", ["{path}: empty file"], content=b""),
    Case("garbled", "text instead of a GDS stream", ["{path}: can't read GDS"],
         content=b"this is a text file, not a GDS stream\n"),
]


def listing():
    rows = ["# generated by tests/cases/ring_cases.py"]
    for case in CASES:
        rows.append("\t".join([case.file, case.plants, case.verdict] + case.lines(case.file)))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the guard ring check cases.")
    parser.add_argument("outdir")
    parser.add_argument("--listing", default=str(LISTING))
    arguments = parser.parse_args(argv)
    outdir = Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        case.write(outdir)
    Path(arguments.listing).write_text(listing())
    return 0


if __name__ == "__main__":
    sys.exit(main())
