"""The mid-rail buffer: an rppd divider and a unity-gain amplifier, hand-sized from the device table."""

import math
import sys

from dholp import spice
from dholp.cells.common import DESIGN_CORNER, Sizing, netlist_main, size_table, snap, value
from dholp.cells.otra import UNIT
from dholp.devices import sizing
from dholp.devices.sizing import SizingError
from dholp.primitives import DiffPair, Mirror, ResistorArray

NAME = "vmid_buffer"
PORTS = ("VMID", "IBN", "VDD", "VSS")
AMP = "vmid_amp"
AMP_PORTS = ("INP", "INN", "OUT", "IBN", "VDD", "VSS")

# CURRENTS
IBN_RANGE = (2.2e-6, 2.8e-6)  # A, what the bias generator delivers over corners and temperatures
TAIL_UNITS = 1
BUDGET = 10e-6  # A at 3.3 V: divider, amplifier and the IBN current
BUDGET_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)

# DIVIDER
DIVIDER_WIDTH = 0.5  # um
DIVIDER_HALF = 1e6  # Ohm, each of the two resistors
DIVIDER_SEGMENTS = 16  # each resistor
# Least rppd resistance over the corners and temperatures: the bcs sheet (234 against 260 Ohm/sq)
# and tc1 = 170 ppm/K down to -40 C.
RPPD_LEAST = 234.0 / 260.0 * (1 - 170e-6 * 67)

# LOOP
C_OUT = 2e-12  # output-dominant pole
C_LOAD = 0.1e-12  # estimate: six error-amplifier gates of three OTRAs and the limiter reference
PM_LEAST = 60.0  # deg, the specification's phase margin
OFFSET_MOST = 5e-3  # V, half of the 10 mV error allowed, leaving the rest to the divider and IBN

# DEVICES
L_PAIR, L_SOURCE, L_LOAD, L_CASCODE = 2.0, 2.0, 2.0, 1.0  # um
GM_ID_PAIR, GM_ID_SOURCE, GM_ID_LOAD, GM_ID_CASCODE = 15.0, 6.0, 8.0, 8.0


def two_pole_margin(crossover, mirror):
    """Phase margin in deg of an output-dominant pole and the mirror pole. The mirror's zero at twice
    its pole is left out, which errs low by atan(fc / 2 fm).
    """
    return 90.0 - math.degrees(math.atan(crossover / mirror))


def design(corner=DESIGN_CORNER, table=sizing.TABLE):
    """The sizes of every device, each with its equation."""
    s = Sizing(corner, table)
    device = lambda kind, length, gm_id: sizing.device(kind, length, corner, gm_id, table)

    # CURRENTS
    tail = TAIL_UNITS * UNIT
    s.add("I_tail", tail * 1e6, "uA", "%d unit of IBN through a 1:%d nmos mirror" % (TAIL_UNITS, TAIL_UNITS))
    divider_most = BUDGET_VDD / (2 * DIVIDER_HALF * RPPD_LEAST)
    s.add("I_divider", divider_most * 1e6, "uA", "%g V / (2 x %.4g MOhm x %.4f), least rppd: bcs sheet at -40 C"
          % (BUDGET_VDD, DIVIDER_HALF / 1e6, RPPD_LEAST))
    most = IBN_RANGE[1] * (1 + TAIL_UNITS) + divider_most
    if most > BUDGET:
        raise SizingError("the buffer draws up to %.3g uA at %g V, over its %.3g uA share of the bias budget"
                          % (most * 1e6, BUDGET_VDD, BUDGET * 1e6))
    s.add("I_total", most * 1e6, "uA", "IBN + tail at %.3g uA of IBN, + divider <= %.3g uA"
          % (IBN_RANGE[1] * 1e6, BUDGET * 1e6))

    # DIVIDER
    s.rppd_segments("l_divider", DIVIDER_HALF, DIVIDER_SEGMENTS, "%d equal segments a side, %.3g uA at %g V"
              % (DIVIDER_SEGMENTS, BUDGET_VDD / (2 * DIVIDER_HALF) * 1e6, BUDGET_VDD))

    # AMPLIFIER
    s.width("w_source", "nmos", L_SOURCE, GM_ID_SOURCE, UNIT, "IBN diode and tail, deep in strong inversion")
    s.width("w_pair", "nmos", L_PAIR, GM_ID_PAIR, tail / 2, "long pair: gm ro near 240 against the drain offset")
    s.width("w_load", "pmos", L_LOAD, GM_ID_LOAD, tail / 2, "mirror load, strong inversion for matching")
    s.width("w_cascode", "pmos", L_CASCODE, GM_ID_CASCODE, tail / 2,
            "cascodes; the diode stack puts the pair's drains near VMID")

    # SYSTEMATIC OFFSET
    pair, load, cascode = (device("nmos", L_PAIR, GM_ID_PAIR), device("pmos", L_LOAD, GM_ID_LOAD),
                           device("pmos", L_CASCODE, GM_ID_CASCODE))
    drains = max(abs(vdd / 2 - (vdd - load.vgs - cascode.vgs)) for vdd in SUPPLIES)
    offset = drains / pair.gain
    s.add("v_drains", drains, "V", "|VDD/2 - (VDD - %.3g V - %.3g V)|, the pair's drains apart, largest at %g V to %g V"
          % (load.vgs, cascode.vgs, SUPPLIES[0], SUPPLIES[-1]))
    if offset > OFFSET_MOST:
        raise SizingError("the pair's drains %.3g V apart give %.3g mV of systematic offset, over %.3g mV"
                          % (drains, offset * 1e3, OFFSET_MOST * 1e3))
    s.add("v_offset", offset * 1e3, "mV", "v_drains / (gm ro = %.4g of the pair) <= %g mV" % (pair.gain, OFFSET_MOST * 1e3))

    # LOOP
    s.cmim("s_out", C_OUT, "output-dominant pole")
    gm = GM_ID_PAIR * tail / 2
    crossover = gm / (2 * math.pi * (C_OUT + C_LOAD))
    mirror = load.ft * 1e9 / 2
    margin = two_pole_margin(crossover, mirror)
    s.add("f_crossover", crossover / 1e6, "MHz", "gm / (2 pi (C_out + C_load)) = %.3g uS / (2 pi %.3g pF)"
          % (gm * 1e6, (C_OUT + C_LOAD) * 1e12))
    s.add("f_mirror", mirror / 1e6, "MHz", "fT / 2 of the load, whose diode and mirror gates share the node")
    if margin < PM_LEAST:
        raise SizingError("the two-pole phase margin is %.3g deg, under %g deg" % (margin, PM_LEAST))
    s.add("pm_hand", margin, "deg", "90 - atan(fc / fm), output pole and mirror pole, >= %g deg" % PM_LEAST)
    return s


def subcells(sizes):
    """The primitive subcells, named vmid_*, with their unit fingers and segments."""
    v = lambda name: value(sizes, name)
    return [
        ResistorArray("vmid_divider", "rppd", w=DIVIDER_WIDTH, l=v("l_divider"),
                      resistors=[("RT", DIVIDER_SEGMENTS), ("RB", DIVIDER_SEGMENTS)]),
        Mirror("vmid_nbias", "nmos", w=max(0.3, snap(v("w_source") / 2)), l=L_SOURCE, ratios=[1, TAIL_UNITS], units=2),
        DiffPair("vmid_pair", "nmos", w=snap(v("w_pair") / 2), l=L_PAIR, fingers=2),
        Mirror("vmid_load", "pmos", w=snap(v("w_load") / 2), l=L_LOAD, ratios=[1, 1], units=2),
    ]


def netlist(corner=DESIGN_CORNER, table=sizing.TABLE):
    sizes = design(corner, table).sizes
    return spice.render("vmid_buffer.spice.j2", name=NAME, ports=PORTS, amp=AMP, amp_ports=AMP_PORTS,
                        cells=subcells(sizes), size={size.name: size.value for size in sizes})


def report(corner=DESIGN_CORNER, table=sizing.TABLE):
    return size_table(design(corner, table).sizes)


def main(argv=None):
    return netlist_main(NAME, "vmid", "Writes the mid-rail buffer's netlist from its hand sizing.", netlist, report, argv)


if __name__ == "__main__":
    sys.exit(main())
