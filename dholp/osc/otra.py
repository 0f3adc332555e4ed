"""The OTRA cell: hand sizing from the device table, its primitive subcells and its netlist."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from dholp import spice
from dholp.kit import KitError
from dholp.osc import sizing
from dholp.osc.sizing import SizingError
from dholp.primitives import DiffPair, Mirror
from dholp.primitives.device import SIZE_STEP

NAME = "otra"
PORTS = ("INP", "INN", "OUT", "VMID", "IBN", "IBP", "VDD", "VSS")
DESIGN_CORNER = "tt"

# CURRENTS
UNIT = 2.5e-6  # A, each bias input and every mirror unit
INPUT_UNITS = 5  # each input's standing current
TAIL_UNITS = 1  # each error amplifier's tail
FOLLOWER_UNITS = 2
OUTPUT_UNITS = 12
PEAK_SWING = 0.9  # V at 1 MHz through 2 pF, the input current the shunts must carry
LOAD_SWING = 0.75  # V into the heaviest load, 33 kOhm and 2.5 pF
C_INTEGRATOR = 2e-12
F_OSC = 1e6

# PASSIVES
# Fitted at tt to ngspice runs of the kit's devices: R = head + slope * l, C = area * a + perimeter * p.
RPPD_W2 = (35.0, 129.22)  # Ohm, Ohm/um at w = 2 um
RPPD_W05 = (139.7, 507.82)  # Ohm, Ohm/um at w = 0.5 um
RHIGH_W05 = (320.0, 3238.1)  # Ohm, Ohm/um at w = 0.5 um
CMIM = (1.5e-15, 0.04e-15)  # F/um2, F/um


def snap(value):
    return round(round(value / SIZE_STEP) * SIZE_STEP, 4)


@dataclass(frozen=True)
class Size:
    name: str
    value: float
    unit: str
    equation: str


class Sizing:
    """Every size of the OTRA with the equation that set it, at the design corner."""

    def __init__(self, corner=DESIGN_CORNER, table=sizing.TABLE):
        self.corner, self.table, self.sizes = corner, table, []

    def add(self, name, value, unit, equation):
        self.sizes.append(Size(name, value, unit, equation))
        return value

    def width(self, name, kind, length, gm_id, current, reason, least=0.3):
        density = sizing.device(kind, length, self.corner, gm_id, self.table).density
        value = max(least, snap(current * 1e6 / density))
        return self.add(name, value, "um",
                        "W = I / (Id/W) = %.3g uA / %.4g uA/um at gm/Id = %g, L = %g um (%s)"
                        % (current * 1e6, density, gm_id, length, reason))

    def rhigh(self, name, resistance, reason):
        head, slope = RHIGH_W05
        value = snap((resistance - head) / slope)
        return self.add(name, value, "um", "l = (R - %g) / %g Ohm/um for R = %.4g kOhm of rhigh at w = 0.5 um (%s)"
                        % (head, slope, resistance / 1e3, reason))

    def rppd(self, name, resistance, reason):
        head, slope = RPPD_W2
        value = snap(max(0.5, (resistance - head) / slope))
        return self.add(name, value, "um", "l = (R - %g) / %g Ohm/um for R = %.4g Ohm of rppd at w = 2 um (%s)"
                        % (head, slope, resistance, reason))

    def rppd_segments(self, name, resistance, segments, reason):
        head, slope = RPPD_W05
        value = snap((resistance / segments - head) / slope)
        return self.add(name, value, "um", "l = (R / %d - %g) / %g Ohm/um for R = %.4g kOhm of rppd at w = 0.5 um (%s)"
                        % (segments, head, slope, resistance / 1e3, reason))

    def cmim(self, name, capacitance, reason):
        area, perimeter = CMIM
        side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
        value = snap(side)
        return self.add(name, value, "um", "side from a s^2 + 4 p s = C for C = %.4g fF of cap_cmim (%s)"
                        % (capacitance * 1e15, reason))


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
    s.add("I_output", output_current * 1e6, "uA", "12 units >= 1.15 x %.3g uA = 0.75 V x |1/33k + j 2 pi 1 MHz 2.5 pF|"
          % (load * 1e6))
    branches = 2 + 1 + 1 + 2 * INPUT_UNITS + 2 * TAIL_UNITS + 2 * INPUT_UNITS + FOLLOWER_UNITS + OUTPUT_UNITS
    s.add("I_total", branches * UNIT * 1e6, "uA",
          "units: 2 bias inputs, 2 cascode biases, 2 x 5 sources, 2 tails, 2 x 5 copies, 2 follower, 12 output")

    # MIRRORS AND SOURCES
    s.width("w_psource", "pmos", 2.0, 5.0, UNIT, "current sources deep in strong inversion, for matching")
    s.width("w_nsource", "nmos", 2.0, 6.0, UNIT, "current sinks deep in strong inversion")

    # INPUT CELLS
    s.width("w_shunt", "nmos", 0.45, 5.6, input_current,
            "the shunt's VGS stays above the error amplifier's lowest output")
    s.width("w_ea", "pmos", 0.45, 12.3, TAIL_UNITS * UNIT / 2, "error amplifier gm at the least gate area")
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

    # COMPENSATION
    s.rppd("l_rs", 300.0, "lead of the n input: 2 pi 1 MHz x 2 pF x 300 Ohm = 0.22 deg")
    s.rppd("l_rd", 2000.0, "damper of the p input, resistive above 80 MHz, so that its regulation loop has no peak near 600 MHz")
    s.cmim("s_cd", 1e-12, "the damper's capacitor, 0.16 deg of p-path lead at 1 MHz")
    s.rhigh("l_ry", 300e3, "zero of each error amplifier, 1 / (2 pi 300k 25f) = 21 MHz")
    s.cmim("s_cy", 25e-15, "its capacitor")
    s.rhigh("l_rf", 100e3, "lag pole, 1 / (2 pi (100k + 20k) 1.5p) = 0.88 MHz")
    s.rhigh("l_rz", 20e3, "lead zero, 1 / (2 pi 20k 1.5p) = 5.3 MHz")
    s.cmim("s_cz", 1.5e-12, "lag-lead capacitor")
    s.cmim("s_cg", 0.4e-12, "gain node, sets the crossover of the local loop near 20 MHz")
    s.cmim("s_decouple", 0.2e-12, "IBN and IBP to their rails, against a loop through the bias gates near 760 MHz")
    return s


def value(sizes, name):
    for size in sizes:
        if size.name == name:
            return size.value
    raise SizingError("no size named %s" % name)


def subcells(sizes):
    """The primitive subcells, named otra_*, with their unit fingers."""
    v = lambda name: value(sizes, name)
    return [
        # one pmos mirror holds every pmos source: IBP, cascode bias, two inputs, two tails, output
        Mirror("otra_pbias", "pmos", w=snap(v("w_psource") / 2), l=2,
               ratios=[1, 1, INPUT_UNITS, INPUT_UNITS, TAIL_UNITS, TAIL_UNITS, OUTPUT_UNITS], units=2),
        Mirror("otra_nbias", "nmos", w=snap(v("w_nsource") / 2), l=2, ratios=[1, 1, FOLLOWER_UNITS], units=2),
        DiffPair("otra_ea", "pmos", w=snap(v("w_ea") / 2), l=0.45, fingers=2),
        Mirror("otra_eaload", "nmos", w=max(0.3, snap(v("w_eaload") / 2)), l=1, ratios=[1, 1], units=2),
        DiffPair("otra_shunt", "nmos", w=max(0.3, snap(v("w_shunt") / 2)), l=0.45, fingers=2),
        DiffPair("otra_pmirror", "pmos", w=snap(v("w_pmirror") / 2), l=1, fingers=2),
    ]


def netlist(corner=DESIGN_CORNER, table=sizing.TABLE):
    sizes = design(corner, table).sizes
    cells = subcells(sizes)
    return spice.render("otra.spice.j2", name=NAME, ports=PORTS, cells=cells,
                        size={size.name: size.value for size in sizes})


def size_table(sizes):
    """Every size of a cell with its unit and the equation that set it, one a line."""
    lines = ["%-16s %10s %-5s  %s" % ("size", "value", "", "set by")]
    for size in sizes:
        lines.append("%-16s %10.4g %-5s  %s" % (size.name, size.value, size.unit, size.equation))
    return "\n".join(lines)


def write_netlist(text, name, out, views=None):
    """Writes a cell's netlist to out and, with views, into that folder as NAME.spice."""
    for path in [Path(out)] + ([Path(views) / (name + ".spice")] if views else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print("wrote %s" % path)


def report(corner=DESIGN_CORNER, table=sizing.TABLE):
    return size_table(design(corner, table).sizes)


def netlist_main(name, label, description, netlist, argv=None, commands=None):
    """Command line of a cell: writes its netlist, or runs one of commands {name: (help, function)}."""
    parser = argparse.ArgumentParser(prog="python -m dholp.osc.%s" % label, description=description)
    if commands:
        parser.add_argument("command", nargs="?", choices=sorted(commands),
                            help="; ".join("%s: %s" % (command, text) for command, (text, _) in commands.items()))
    parser.add_argument("--out", default="build/netlists/%s.spice" % name)
    parser.add_argument("--views", help="also write the netlist into this folder")
    arguments = parser.parse_args(argv)
    try:
        if commands and arguments.command:
            commands[arguments.command][1]()
            return 0
        text = netlist()
    except (SizingError, KitError) as error:
        print("%s: %s" % (label, error), file=sys.stderr)
        return 2
    write_netlist(text, name, arguments.out, arguments.views)
    return 0


def main(argv=None):
    return netlist_main(NAME, "otra", "Writes the OTRA netlist from its hand sizing.", netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
