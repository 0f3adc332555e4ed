"""The OTRA cell: hand sizing from the device table, its primitive subcells and its netlist."""

import math
import sys

from dholp import spice
from dholp.cells.common import DESIGN_CORNER, Sizing, netlist_main, size_table, snap, value
from dholp.devices import sizing
from dholp.devices.sizing import SizingError
from dholp.primitives import DiffPair, Mirror

NAME = "otra"
PORTS = ("INP", "INN", "OUT", "VMID", "IBN", "IBP", "VDD", "VSS")
# CURRENTS
UNIT = 2.5e-6  # A, each bias input and every mirror unit
INPUT_UNITS = 5  # each input's standing current
TAIL_UNITS = 1  # each error amplifier's tail
FOLLOWER_UNITS = 1
OUTPUT_UNITS = 13
SHUNT_FINGERS = 6  # each side of a shunt pair
SHUNT_LENGTH = 0.7  # um
VT_MISMATCH = 7.0  # mV um, the kit's delvto coefficient of one nmos
# ANTI-WINDUP CLAMP
# While the output stage is at its ceiling the output device is off, and without a clamp its gate
# and the lag-lead capacitor run down towards VSS, so the output returns only after the lag network
# has recharged. The sinks' mirror runs at the output device's current density at I_FLOOR, so its
# gate sits where the output would carry I_FLOOR. A diode on that gate, fed by IBN, and a copy of
# that diode at CLAMP_SHARE of its width from VDD to the output's gate hold the gate there.
I_FLOOR = 1.5e-6  # A of the output device at which the clamp holds its gate
CLAMP_GM_ID = 20.0  # 1/V of the clamp's diode, the table's weakest inversion, for a sharp turn-on
CLAMP_SHARE = 0.25
PEAK_SWING = 0.9  # V at 1 MHz through 2 pF, the input current the shunts must carry
LOAD_SWING = 0.75  # V into the heaviest load, 33 kOhm and 2.5 pF
C_INTEGRATOR = 2e-12
F_OSC = 1e6

def design(corner=DESIGN_CORNER, table=sizing.TABLE):
    """The sizes of every device, each with its equation."""
    s = Sizing(corner, table)

    # CURRENTS
    peak_input = PEAK_SWING * 2 * math.pi * F_OSC * C_INTEGRATOR
    input_current = INPUT_UNITS * UNIT
    if input_current < 1.1 * peak_input:
        raise SizingError("each input's %.3g uA is less than 1.1 times the %.3g uA peak signal"
                          % (input_current * 1e6, peak_input * 1e6))
    s.add("I_input", input_current * 1e6, "uA", "5 units >= 1.1 x %.3g uA = 0.9 V x 2 pi 1 MHz x 2 pF" % (peak_input * 1e6))
    load = LOAD_SWING * abs(complex(1 / 33e3, 2 * math.pi * F_OSC * 2.5e-12))
    output_current = OUTPUT_UNITS * UNIT
    if output_current < 1.15 * load:
        raise SizingError("the output's %.3g uA is less than 1.15 times the %.3g uA peak load"
                          % (output_current * 1e6, load * 1e6))
    s.add("I_output", output_current * 1e6, "uA", "%d units >= 1.15 x %.3g uA = 0.75 V x |1/33k + j 2 pi 1 MHz 2.5 pF|"
          % (OUTPUT_UNITS, load * 1e6))
    branches = 2 + 1 + 1 + 2 * INPUT_UNITS + 2 * TAIL_UNITS + 2 * INPUT_UNITS + FOLLOWER_UNITS + OUTPUT_UNITS
    s.add("I_total", branches * UNIT * 1e6, "uA",
          "units: 2 bias inputs, 2 cascode biases, 2 x 5 sources, 2 tails, 2 x 5 copies, %d follower, %d output"
          % (FOLLOWER_UNITS, OUTPUT_UNITS))

    # MIRRORS AND SOURCES
    s.width("w_psource", "pmos", 2.0, 5.0, UNIT, "current sources deep in strong inversion, for matching")

    # INPUT CELLS
    s.width("w_shunt", "nmos", 0.45, 5.6, input_current,
            "two fingers at L = 0.45 um, whose half is the finger of shunt and copy; the shunt VGS stays above "
            "the error amplifier's lowest output")
    finger = max(0.3, snap(value(s.sizes, "w_shunt") / 2))
    area = SHUNT_FINGERS * finger * SHUNT_LENGTH
    s.add("l_shunt", SHUNT_LENGTH, "um",
          "area law: %d fingers of %.2f um a side, %.2f um2, sigma(dVT) = %g mV x sqrt(2 / %.2f) = %.1f mV between "
          "shunt and copy; a longer L costs the gain margin at fast"
          % (SHUNT_FINGERS, finger, area, VT_MISMATCH, area, VT_MISMATCH * math.sqrt(2 / area)))
    s.width("w_ea", "pmos", 0.45, 16, TAIL_UNITS * UNIT / 2,
            "error amplifier gm near weak inversion, which holds Zin with the longer shunts and the lower Ry")
    s.width("w_eaload", "nmos", 1.0, 9.9, TAIL_UNITS * UNIT / 2,
            "long load: gain near 100, and a VGS within 0.1 V of the shunt's, so a systematic offset of a few mV")
    s.width("w_ncascode", "nmos", 1.0, 6.0, input_current, "cascode of the copies")
    s.width("w_cascode_bias", "nmos", 1.0, 8.5, UNIT, "two stacked diodes set the copies' drains near one VGS")

    # N PATH MIRROR
    s.width("w_pmirror", "pmos", 1.0, 5.0, input_current,
            "wide-swing cascode mirror of the n path, long enough for a p to n gain within 0.4 %")
    s.width("w_pcascode", "pmos", 0.45, 5.0, input_current, "its cascodes, short and narrow")
    s.add("w_pcascode_bias", 0.3, "um", "least width at L = 2 um: a narrow diode whose VSG leaves the mirror 0.3 V")

    # GAIN NODE, FOLLOWER AND OUTPUT
    s.width("w_follower", "nmos", 0.45, 13.7, FOLLOWER_UNITS * UNIT, "follower that drives the lag-lead network")
    s.width("w_output", "nmos", 0.45, 10.3, output_current, "common-source output")

    # ANTI-WINDUP CLAMP
    s.add("w_nsource", snap(value(s.sizes, "w_output") * UNIT / I_FLOOR), "um",
          "sinks at the output's density at %.3g uA, L = 0.45 um: w_output x %.3g / %.3g, so that their gate is the "
          "clamp's floor" % (I_FLOOR * 1e6, UNIT * 1e6, I_FLOOR * 1e6))
    s.width("w_clamp_diode", "nmos", 0.45, CLAMP_GM_ID, UNIT, "the clamp's diode on the sinks' gate, fed by IBN")
    s.add("w_sink_cascode", 1.0, "um", "cascodes of the two sinks, gates on IBN, so that each sink's drain sits near "
          "floor as the diode's does; narrow, so that the follower's node stays as light as with the sinks at L = 2 um")
    s.add("w_clamp", max(0.3, snap(value(s.sizes, "w_clamp_diode") * CLAMP_SHARE)), "um",
          "%g of the diode: %.3g uA into the output's gate when it reaches the floor, a few nA above it"
          % (CLAMP_SHARE, CLAMP_SHARE * UNIT * 1e6))

    # COMPENSATION
    s.rppd("l_rs", 300.0, "lead of the n input: 2 pi 1 MHz x 2 pF x 300 Ohm = 0.22 deg")
    s.rppd("l_rd", 2000.0, "damper of the p input, resistive above 80 MHz, so that its regulation loop has no peak near 600 MHz")
    s.cmim("s_cd", 1e-12, "the damper's capacitor, 0.16 deg of p-path lead at 1 MHz")
    s.rhigh("l_ry", 150e3, "zero of each error amplifier, 1 / (2 pi 150k 50f) = 21 MHz; low enough that the "
            "shunt gates leave 10 dB of gain margin at fast")
    s.cmim("s_cy", 50e-15, "its capacitor")
    s.rhigh("l_rf", 100e3, "lag pole, 1 / (2 pi (100k + 20k) 1.5p) = 0.88 MHz")
    s.rhigh("l_rz", 20e3, "lead zero, 1 / (2 pi 20k 1.5p) = 5.3 MHz")
    s.cmim("s_cz", 1.5e-12, "lag-lead capacitor")
    s.cmim("s_cg", 0.4e-12, "gain node, sets the crossover of the local loop near 20 MHz")
    s.cmim("s_decouple", 0.2e-12, "IBN and IBP to their rails, against a loop through the bias gates near 760 MHz")
    return s


def subcells(sizes):
    """The primitive subcells, named otra_*, with their unit fingers."""
    v = lambda name: value(sizes, name)
    return [
        # one pmos mirror holds every pmos source: IBP, cascode bias, two inputs, two tails, output
        Mirror("otra_pbias", "pmos", w=snap(v("w_psource") / 2), l=2,
               ratios=[1, 1, INPUT_UNITS, INPUT_UNITS, TAIL_UNITS, TAIL_UNITS, OUTPUT_UNITS], units=2),
        Mirror("otra_nbias", "nmos", w=snap(v("w_nsource") / 2), l=0.45, ratios=[1, 1, FOLLOWER_UNITS], units=2),
        DiffPair("otra_ea", "pmos", w=snap(v("w_ea") / 2), l=0.45, fingers=2),
        Mirror("otra_eaload", "nmos", w=max(0.3, snap(v("w_eaload") / 2)), l=1, ratios=[1, 1], units=2),
        DiffPair("otra_shunt", "nmos", w=max(0.3, snap(v("w_shunt") / 2)), l=v("l_shunt"), fingers=SHUNT_FINGERS),
        DiffPair("otra_pmirror", "pmos", w=snap(v("w_pmirror") / 2), l=1, fingers=2),
    ]


def netlist(corner=DESIGN_CORNER, table=sizing.TABLE):
    sizes = design(corner, table).sizes
    cells = subcells(sizes)
    return spice.render("otra.spice.j2", name=NAME, ports=PORTS, cells=cells,
                        size={size.name: size.value for size in sizes})


def report(corner=DESIGN_CORNER, table=sizing.TABLE):
    return size_table(design(corner, table).sizes)


def main(argv=None):
    return netlist_main(NAME, "otra", "Writes the OTRA netlist from its hand sizing.", netlist, report, argv)


if __name__ == "__main__":
    sys.exit(main())
