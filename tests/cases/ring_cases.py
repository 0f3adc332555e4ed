import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, MIM, POLYRES = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (36, 0), (128, 0))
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

# DEVICES (nm)
GATE_ACTIV = db.Box(500, 1000, 1500, 3000)
GATE_POLY = db.Box(800, 700, 1200, 3300)
RESISTOR = db.Box(2500, 1000, 3000, 3000)
PLATE = db.Box(4000, 1000, 5500, 3000)
OUTSIDE = 7500               # shift that puts a device beyond the right side


def uniform(pitch, length=6000):
    return [pitch] * ((length - 2 * END) // pitch)


def with_gaps(gaps, length=6000):
    """Steps at PITCH with the given steps spread evenly along the run."""
    regular = [PITCH] * ((length - 2 * END - sum(gaps)) // PITCH)
    for order, gap in enumerate(gaps):
        regular.insert((order + 1) * len(regular) // (len(gaps) + 1) + order, gap)
    return regular


def run(side):
    """(start, stop, across positions) of a side's rows. Left and right run through the corners."""
    if side == "bottom":
        return INNER.left, INNER.right, [OUTER.bottom + offset for offset in ROWS]
    if side == "top":
        return INNER.left, INNER.right, [OUTER.top - offset for offset in ROWS]
    if side == "left":
        return OUTER.bottom, OUTER.top, [OUTER.left + offset for offset in ROWS]
    return OUTER.bottom, OUTER.top, [OUTER.right - offset for offset in ROWS]


def contacts(rows):
    """Contact boxes for {side: [steps of the outer row, steps of the inner row]}, rows centred on the run."""
    boxes = []
    for side in SIDES:
        start, stop, across = run(side)
        for position, steps in zip(across, rows[side]):
            if steps is None:
                continue
            along = start + (stop - start - sum(steps)) // 2
            for step in [0] + steps:
                along += step
                x, y = (along, position) if side in ("bottom", "top") else (position, along)
                boxes.append(db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    return boxes


class Case:

    def __init__(self, name, plants, says, kind="p", rows=None, label="default", gap=None, cut=None,
                 devices=("gate",), ring=True, outside=False, content=None, bar=None, metal_only=False):
        self.name, self.plants, self.says = name, plants, says
        self.kind, self.label, self.gap, self.cut = kind, label, gap, cut
        self.rows = {side: [uniform(PITCH), uniform(PITCH)] for side in SIDES}
        self.rows.update(rows or {})
        self.devices, self.ring, self.outside, self.content = devices, ring, outside, content
        self.bar, self.metal_only = bar, metal_only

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
            self.draw_ring(paint)
        if self.metal_only:
            paint(METAL1, INNER)
        shift = db.Trans(OUTSIDE, 0) if self.outside else db.Trans()
        if "gate" in self.devices:
            paint(ACTIV, GATE_ACTIV.transformed(shift))
            paint(GATPOLY, GATE_POLY.transformed(shift))
            if self.kind == "n":
                paint(PSD, GATE_ACTIV.enlarged(100, 100).transformed(shift))
        if "resistor" in self.devices:
            paint(GATPOLY, RESISTOR.transformed(shift))
            paint(POLYRES, RESISTOR.transformed(shift))
        if "mim" in self.devices:
            paint(MIM, PLATE.transformed(shift))
        layout.write(str(path))
        return path

    def draw_ring(self, paint):
        band = db.Region(OUTER) - db.Region(INNER)
        diffusion, metal = band.dup(), band.dup()
        for gap in self.gap or []:
            diffusion -= db.Region(gap)
        if self.bar:
            diffusion += db.Region(self.bar)
            paint(PSD, self.bar.enlarged(IMPLANT, IMPLANT))
        for cut in self.cut or []:
            metal -= db.Region(cut)
        paint(ACTIV, diffusion)
        paint(METAL1, metal)
        if self.kind == "p":
            paint(PSD, db.Region(OUTER.enlarged(IMPLANT, IMPLANT)) - db.Region(INNER.enlarged(-IMPLANT, -IMPLANT)))
        else:
            paint(NWELL, OUTER.enlarged(WELL, WELL))
        for box in contacts(self.rows):
            if not any(box.overlaps(gap) for gap in self.gap or []):
                paint(CONT, box)
        if self.label:
            text = {"p": "VSS", "n": "VDD"}[self.kind] if self.label == "default" else self.label
            paint(LABEL, db.Text(text, db.Trans(db.Vector(INNER.center().x, OUTER.bottom + WIDTH // 2))))


def bare_contacts(cut):
    return sum(1 for box in contacts({side: [uniform(PITCH)] * 2 for side in SIDES}) if box.overlaps(cut))


# CASES
CUT = db.Box(6000, 1500, 7000, 2000)
CASES = [
    Case("clean_p", "p ring with two rows at 0.34 um around a gate, a resistor body and a MIM plate",
         ["PASS clean_p: p ring"], devices=("gate", "resistor", "mim")),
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
         ["row_missing: p ring, left side: 1 contact row, needs 2"],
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
         ["metal_broken: p ring, right side: Metal1 missing over 0.500 um of the band",
          "metal_broken: p ring, right side: %d contacts without Metal1" % bare_contacts(CUT)], cut=[CUT]),
    Case("metal_two_cuts", "0.1 um cuts through the Metal1 of the bottom and top sides, between contacts",
         ["metal_two_cuts: p ring, bottom side: Metal1 missing over 0.100 um of the band",
          "metal_two_cuts: p ring, top side: Metal1 missing over 0.100 um of the band",
          "metal_two_cuts: p ring, loop: Metal1 in 2 pieces, needs 1"],
         cut=[db.Box(2780, -1000, 2880, 0), db.Box(2780, 4000, 2880, 5000)]),
    Case("no_label", "p ring with no label",
         ["no_label: p ring, label: no VSS label on the ring Metal1"], label=None),
    Case("wrong_label", "p ring labelled VDD",
         ["wrong_label: p ring, label: Metal1 labelled VDD, needs VSS"], label="VDD"),
    Case("n_wrong_label", "n ring labelled VSS",
         ["n_wrong_label: n ring, label: Metal1 labelled VSS, needs VDD"], kind="n", label="VSS"),
    Case("gate_outside", "gate placed right of the ring",
         ["gate_outside: p ring, hole: 1 gate outside, first at (8.300, 1.000) um"], outside=True),
    Case("resistor_outside", "resistor body placed right of the ring",
         ["resistor_outside: p ring, hole: 1 resistor body outside, first at (10.000, 1.000) um"],
         devices=("resistor",), outside=True),
    Case("mim_outside", "MIM plate placed right of the ring",
         ["mim_outside: p ring, hole: 1 MIM capacitor outside, first at (11.500, 1.000) um"],
         devices=("mim",), outside=True),
    Case("no_ring", "gate with no ring", ["no_ring: no ring around 1 device"], ring=False),
    Case("open_band", "p ring with the whole top side left out",
         ["open_band: p ring, loop: open band at (-1.000, -1.000) um with no hole, needs a closed loop",
          "open_band: no ring around 1 device"], gap=[db.Box(-1000, 4000, 7000, 5000)]),
    Case("two_holes", "p ring with a diffusion bar across its middle, the gate in one half",
         ["two_holes: p ring, loop: band at (-1.000, -1.000) um with 2 holes, needs 1",
          "two_holes: no ring around 1 device"], bar=db.Box(2000, 0, 2300, 4000)),
    Case("nothing", "Metal1 only, no ring and no device",
         ["nothing: no ring and no device, nothing to check"], ring=False, devices=(), metal_only=True),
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
