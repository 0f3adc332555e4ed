"""The oscillator at schematic level: three OTRAs, the bias generator, the VMID buffer, the ratio array,
the capacitor array, R2 at the nominal code, the series lead resistors and the limiter."""

import math
import runpy
import sys
from pathlib import Path

from dholp import spice
from dholp.cells.common import DESIGN_CORNER, RPPD_W2, Sizing, netlist_main, size_table, snap, value
from dholp.devices import sizing
from dholp.primitives import ResistorArray

NAME = "otra_quad_osc"
PORTS = ("V01", "V02", "V03", "VDD", "VSS")
ROOT = Path(__file__).resolve().parents[2]
PRIMITIVES = ROOT / "designs" / "primitives" / "cells.py"
SHARED = ("osc_rarray", "cap_array_3x2p")  # primitive cells that the oscillator draws

# FREQUENCY PLAN
R6, C1, C2 = 80e3, 2e-12, 2e-12
F_NOMINAL = 1.0e6  # Hz at tt, the nominal code
# Integrator errors at tt on the real bias (signoff sim otra_int --schematic --corner tt at 5255b74): OTRA1 at
# code 8 between its code 0 and code 15 loads by load conductance, OTRA2 at 33 kOhm.
ERROR_OTRA1_CODE0, ERROR_OTRA1_CODE15 = -0.776e-2, -2.781e-2
LOAD_CODE0, LOAD_CODE15 = 178.2e3, 45.23e3  # Ohm, R2 at codes 0 and 15
ERROR_OTRA2 = -3.747e-2
R2_SEGMENTS = 5

# SERIES LEAD
# Placed and drawn at 1 kOhm, the most that the growth budget allows on this OTRA (design review 3.1).
RZ = 1.0e3  # Ohm, with C1 and with C2
RZ_SEGMENTS = 2


def otra1_error(load):
    """OTRA1's integrator error at a load resistance, linear in load conductance between codes 0 and 15."""
    low, high = 1 / LOAD_CODE0, 1 / LOAD_CODE15
    share = (1 / load - low) / (high - low)
    return ERROR_OTRA1_CODE0 + share * (ERROR_OTRA1_CODE15 - ERROR_OTRA1_CODE0)


def design(corner=DESIGN_CORNER, table=sizing.TABLE):
    """R2 at the nominal code and the series lead resistors, each with its equation."""
    s = Sizing(corner, table)
    ideal = 1 / ((2 * math.pi * F_NOMINAL) ** 2 * R6 * C1 * C2)
    s.add("R2_ideal", ideal / 1e3, "kOhm", "1 / ((2 pi %g MHz)^2 R6 C1 C2)" % (F_NOMINAL / 1e6))

    # R2 loads OTRA1, so its error is taken at R2 itself; two passes settle it
    resistance = ideal
    for _ in range(2):
        first = otra1_error(resistance)
        resistance = ideal * (1 + first) * (1 + ERROR_OTRA2)
    s.add("slow_otra1", -100 * first, "%", "OTRA1 as an integrator at R2 runs slow by this, between %.3g %% at code 0 "
          "and %.3g %% at code 15" % (-100 * ERROR_OTRA1_CODE0, -100 * ERROR_OTRA1_CODE15))
    s.add("slow_otra2", -100 * ERROR_OTRA2, "%", "OTRA2 as an integrator at 33 kOhm runs slow by this")
    s.add("R2", resistance / 1e3, "kOhm", "R2_ideal (1 - slow_otra1)(1 - slow_otra2), so that the slow integrators still "
          "give %g MHz" % (F_NOMINAL / 1e6))
    head, slope = RPPD_W2
    s.add("l_r2", snap((resistance / R2_SEGMENTS - head) / slope), "um", "l = (R2 / %d - %g) / %g Ohm/um, rppd at w = 2 um"
          % (R2_SEGMENTS, head, slope))
    s.add("l_rz", snap((RZ / RZ_SEGMENTS - head) / slope), "um", "l = (%.3g kOhm / %d - %g) / %g Ohm/um, a lead of %.2f deg "
          "with 2 pF at 1 MHz" % (RZ / 1e3, RZ_SEGMENTS, head, slope,
                                  math.degrees(math.atan(2 * math.pi * F_NOMINAL * RZ * C1))))
    return s


def primitive(name):
    for cell in runpy.run_path(str(PRIMITIVES))["CELLS"]:
        if cell.name == name:
            return cell
    raise KeyError("no primitive cell %s in %s" % (name, PRIMITIVES))


def subcells(sizes):
    v = lambda name: value(sizes, name)
    return [primitive(name) for name in SHARED] + [
        ResistorArray("osc_r2", "rppd", w=2, l=v("l_r2"), resistors=[("R2", R2_SEGMENTS)]),
        ResistorArray("osc_rz", "rppd", w=2, l=v("l_rz"), resistors=[("RZ1", RZ_SEGMENTS), ("RZ2", RZ_SEGMENTS)]),
    ]


def netlist(corner=DESIGN_CORNER, table=sizing.TABLE):
    sizes = design(corner, table).sizes
    return spice.render("otra_quad_osc.spice.j2", name=NAME, ports=PORTS, cells=subcells(sizes))


def report(corner=DESIGN_CORNER, table=sizing.TABLE):
    return size_table(design(corner, table).sizes)


def main(argv=None):
    return netlist_main(NAME, "osc", "Writes the oscillator's schematic netlist.", netlist, report, argv)


if __name__ == "__main__":
    sys.exit(main())
