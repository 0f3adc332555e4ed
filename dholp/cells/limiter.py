"""The amplitude limiter: a peak detector that compares V02 less a bias-referred threshold with V02's own mean
and drives a MOS resistor beside R5, hand-sized with its latch bound and its loop filter."""

import math
import sys

from dholp import spice
from dholp.cells.common import CMIM, DESIGN_CORNER, RHIGH_W05, RPPD_W2, RPPD_W05, Sizing, netlist_main, size_table, snap, value
from dholp.devices import sizing
from dholp.devices.sizing import SizingError
from dholp.primitives import CapArray, DiffPair, Mirror, ResistorArray

NAME = "limiter"
PORTS = ("IN", "OUT", "VMID", "IBN", "IBP", "VDD", "VSS")

# LOOP ELEMENTS
# R1 to R6 and C at their table values, for the latch bound
R1, R3, R4, R5, R6 = 80e3, 80e3, 112e3, 160e3, 80e3
C_INTEGRATOR = 2e-12
F_OSC = 1e6

# AMPLITUDE
AMPLITUDE = 0.5  # V peak at V02
ATTACK = 1.3  # the fast-attack threshold against the amplitude
I_BIAS = 2.36e-6  # A, the bias generator's limiter output at tt (doc/bias.rst, Corners)

# CURRENTS, in sixteenths of the bias input
PMOS_RATIOS = (8, 4, 8, 1)  # IBP diode, detector tail, attack tail, pull-up
SINK_RATIOS = (1, 1)  # detector: diode, pull-down
ATTACK_SINK_RATIOS = (1, 2)  # attack: diode, pull-down

# LATCH BOUND
# share of g3 g6/g1 + g4 - g5 that R_s alone passes; the MOS resistor's own resistance adds to R_s
LATCH_SHARE = 0.48
RS_SEGMENTS = 8

# MOS RESISTOR
W_RESISTOR, L_RESISTOR = 3.0, 2.0  # um
SLOPE = 19e-6  # S/V, slope of G against the hold node near G = 4 uS (DC sweep at tt, 0.5 V across)

# LOOP FILTER
CAP_SIDE = 20.0  # um, units of the filter's capacitor array
HOLD_UNITS, FILTER_UNITS = 20, 4
RZ_SEGMENTS = 4
RZ = 1.1e6  # Ohm
SHIFT_SEGMENT = 12.5e3  # Ohm, unit of the threshold string

# MEAN OF V02
F_SLOW = 0.78e6  # Hz, the slow corner's frequency, where the mean's ripple is largest
R_MEAN = 1.4e6  # Ohm a section
MEAN_SEGMENTS = 4
MEAN_UNITS = 4  # capacitor units a section, half to each rail


def latch_conductance(r1=R1, r3=R3, r4=R4, r5=R5, r6=R6):
    """g3 g6/g1 + g4 - g5, above which an all-rail state of the loop is stable."""
    return (1 / r3) * (1 / r6) / (1 / r1) + 1 / r4 - 1 / r5


def unit_capacitance(side=CAP_SIDE):
    area, perimeter = CMIM
    return area * side * side + perimeter * 4 * side


def design(corner=DESIGN_CORNER, table=sizing.TABLE):
    """The sizes of every device, each with its equation."""
    s = Sizing(corner, table)

    # CURRENTS
    unit = I_BIAS / PMOS_RATIOS[0]
    up = PMOS_RATIOS[3] * unit
    down = PMOS_RATIOS[1] * unit * SINK_RATIOS[1] / SINK_RATIOS[0]
    attack = PMOS_RATIOS[2] * unit * ATTACK_SINK_RATIOS[1] / ATTACK_SINK_RATIOS[0]
    duty = up / down
    s.add("I_up", up * 1e6, "uA", "IBP x %d/%d, the hold node's pull-up" % (PMOS_RATIOS[3], PMOS_RATIOS[0]))
    s.add("I_down", down * 1e6, "uA", "IBP x %d/%d, the detector's pull-down while V02 is over the threshold"
          % (PMOS_RATIOS[1], PMOS_RATIOS[0]))
    s.add("I_attack", attack * 1e6, "uA", "IBP x %d/%d x %d, the attack pull-down"
          % (PMOS_RATIOS[2], PMOS_RATIOS[0], ATTACK_SINK_RATIOS[1]))
    s.add("duty", duty, "", "I_up / I_down, the share of each cycle that V02 spends over the threshold")
    total = I_BIAS * 2 + (PMOS_RATIOS[1] + PMOS_RATIOS[2] + PMOS_RATIOS[3]) * unit
    s.add("I_total", total * 1e6, "uA", "IBN and IBP, both tails and the pull-up; the pull-downs take from the tails")

    # THRESHOLDS
    threshold = AMPLITUDE * math.cos(math.pi * duty)
    s.add("V_threshold", threshold, "V", "A cos(pi duty) for A = %g V: V02 is over it for duty of each cycle"
          % AMPLITUDE)
    s.add("V_attack", ATTACK * AMPLITUDE, "V", "%g A, where the attack pull-down takes over" % ATTACK)
    shift_segments = round(threshold / I_BIAS / SHIFT_SEGMENT)
    attack_segments = round((ATTACK * AMPLITUDE - threshold) / I_BIAS / SHIFT_SEGMENT)
    s.add("n_shift", shift_segments, "", "V_threshold / (I_bias x %.4g kOhm), I_bias = %.3g uA at tt"
          % (SHIFT_SEGMENT / 1e3, I_BIAS * 1e6))
    s.add("n_attack", attack_segments, "", "(V_attack - V_threshold) / (I_bias x %.4g kOhm)" % (SHIFT_SEGMENT / 1e3))
    head, slope = RPPD_W05
    s.add("l_shift", snap((SHIFT_SEGMENT - head) / slope), "um", "l = (%.4g kOhm - %g) / %g Ohm/um, rppd at w = 0.5 um"
          % (SHIFT_SEGMENT / 1e3, head, slope))

    # LATCH BOUND
    bound = latch_conductance()
    s.add("G_latch", bound * 1e6, "uS", "g3 g6/g1 + g4 - g5 at the table's R1 to R6")
    resistance = 1 / (LATCH_SHARE * bound)
    head, slope = RPPD_W2
    s.add("R_s", resistance / 1e3, "kOhm", "1 / (%g G_latch): fully on, the limiter passes under half of G_latch |V02 - VMID|"
          % LATCH_SHARE)
    s.add("l_rs", snap((resistance / RS_SEGMENTS - head) / slope), "um",
          "l = (R_s / %d - %g) / %g Ohm/um, rppd at w = 2 um as R1 to R6, so that the bound tracks them"
          % (RS_SEGMENTS, head, slope))
    needed = 1 / R4 - 1 / R5
    if 1 / resistance < 1.5 * needed:
        raise SizingError("R_s passes %.3g uS, under 1.5 x the %.3g uS of g4 - g5 that the limiter must cancel"
                          % (1e6 / resistance, needed * 1e6))

    # LOOP FILTER
    hold = HOLD_UNITS * unit_capacitance()
    filtering = FILTER_UNITS * unit_capacitance()
    plant = AMPLITUDE * SLOPE / (4 * C_INTEGRATOR)
    detector = down * (threshold / AMPLITUDE ** 2) / (math.pi * math.sin(math.pi * duty))
    natural = math.sqrt(plant * detector / hold)
    damping = plant * detector * RZ / (2 * natural)
    s.add("C_hold", hold * 1e12, "pF", "%d units of %g um" % (HOLD_UNITS, CAP_SIDE))
    s.add("C_filter", filtering * 1e12, "pF", "%d units of %g um, against each cycle's pull-down pulse" % (FILTER_UNITS, CAP_SIDE))
    s.add("w_n", natural, "rad/s", "sqrt(P Q / C_hold), P = A x %.3g uS/V / 4C, Q = I_down x d(duty)/dA" % (SLOPE * 1e6))
    s.add("zeta", damping, "", "P Q R_z / (2 w_n) for R_z = %.3g MOhm" % (RZ / 1e6))
    s.add("f_filter", 1 / (2 * math.pi * RZ * filtering) / 1e3, "kHz", "1 / (2 pi R_z C_filter)")
    s.add("ripple", up / (F_OSC * filtering) * 1e3, "mV", "I_up / (f C_filter), the hold node's ripple")
    head, slope = RHIGH_W05
    s.add("l_rz", snap((RZ / RZ_SEGMENTS - head) / slope), "um", "l = (R_z / %d - %g) / %g Ohm/um, rhigh at w = 0.5 um"
          % (RZ_SEGMENTS, head, slope))

    # MEAN OF V02
    mean = MEAN_UNITS * unit_capacitance()
    tau = R_MEAN * mean
    omega = 2 * math.pi * F_SLOW
    s.add("R_mean", R_MEAN / 1e6, "MOhm", "each of two sections from V02 to the pairs' reference, %d segments of rhigh"
          % MEAN_SEGMENTS)
    s.add("C_mean", mean * 1e12, "pF", "%d units of %g um a section, half to VDD and half to VSS, so that the mean "
          "starts at VDD/2 as VMID does" % (MEAN_UNITS, CAP_SIDE))
    s.add("t_mean", 3 * tau * 1e6, "us", "3 R_mean C_mean, the two sections' delay, against the 200 us start-up limit")
    s.add("mean_ripple", AMPLITUDE / abs(1 - (omega * tau) ** 2 + 3j * omega * tau) * 1e3, "mV",
          "A / |1 - (w R C)^2 + 3j w R C| at %g MHz, the slow corner's frequency" % (F_SLOW / 1e6))
    head, slope = RHIGH_W05
    s.add("l_mean", snap((R_MEAN / MEAN_SEGMENTS - head) / slope), "um", "l = (R_mean / %d - %g) / %g Ohm/um, rhigh "
          "at w = 0.5 um" % (MEAN_SEGMENTS, head, slope))

    # DEVICES
    s.add("w_resistor", W_RESISTOR, "um", "MOS resistor at L = %g um, its body on OUT: about 17 kOhm fully on at tt" % L_RESISTOR)
    s.width("w_pmos", "pmos", 2.0, 8.0, unit, "mirror unit, a sixteenth of the bias input")
    s.width("w_nmos", "nmos", 2.0, 8.0, unit * PMOS_RATIOS[1], "detector diode and pull-down")
    s.width("w_pair", "pmos", 1.0, 15.0, unit * PMOS_RATIOS[1] / 2, "comparator pairs, in weak inversion to switch "
            "within a few tens of mV")
    return s


def subcells(sizes):
    v = lambda name: value(sizes, name)
    shift = int(v("n_shift"))
    attack = int(v("n_attack"))
    halves = [(name, MEAN_UNITS // 2) for name in ("CM1P", "CM1N", "CM2P", "CM2N")]
    return [
        Mirror("limiter_pbias", "pmos", w=v("w_pmos"), l=2, ratios=list(PMOS_RATIOS)),
        Mirror("limiter_nbias", "nmos", w=snap(v("w_nmos") / 2), l=2, ratios=[1, 1], units=2),
        Mirror("limiter_sink", "nmos", w=snap(v("w_nmos") / 2), l=2, ratios=list(SINK_RATIOS), units=2),
        Mirror("limiter_attack_sink", "nmos", w=snap(v("w_nmos") / 2), l=2, ratios=list(ATTACK_SINK_RATIOS), units=2),
        DiffPair("limiter_pair", "pmos", w=snap(v("w_pair") / 2), l=1, fingers=2),
        ResistorArray("limiter_shift", "rppd", w=0.5, l=v("l_shift"), resistors=[("RA", shift), ("RB", attack)]),
        ResistorArray("limiter_rs", "rppd", w=2, l=v("l_rs"), resistors=[("RS", RS_SEGMENTS)]),
        ResistorArray("limiter_rz", "rhigh", w=0.5, l=v("l_rz"), resistors=[("RZ", RZ_SEGMENTS)]),
        ResistorArray("limiter_mean", "rhigh", w=0.5, l=v("l_mean"),
                      resistors=[("RM1", MEAN_SEGMENTS), ("RM2", MEAN_SEGMENTS)]),
        CapArray("limiter_caps", side=CAP_SIDE, capacitors=[("CH", HOLD_UNITS), ("CF", FILTER_UNITS)] + halves, rows=4),
    ]


def netlist(corner=DESIGN_CORNER, table=sizing.TABLE):
    sizes = design(corner, table).sizes
    return spice.render("limiter.spice.j2", name=NAME, ports=PORTS, cells=subcells(sizes),
                        size={size.name: size.value for size in sizes})


def report(corner=DESIGN_CORNER, table=sizing.TABLE):
    return size_table(design(corner, table).sizes)


def main(argv=None):
    return netlist_main(NAME, "limiter", "Writes the amplitude limiter's netlist from its hand sizing.", netlist, report,
                        argv)


if __name__ == "__main__":
    sys.exit(main())
