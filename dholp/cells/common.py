import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from dholp.devices import sizing
from dholp.devices.sizing import SizingError
from dholp.kit import KitError
from dholp.primitives.device import SIZE_STEP

DESIGN_CORNER = "tt"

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


def value(sizes, name):
    for size in sizes:
        if size.name == name:
            return size.value
    raise SizingError("no size named %s" % name)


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


def netlist_main(name, label, description, netlist, report, argv=None, commands=None):
    """Command line of a cell: writes its netlist, prints its sizes, or runs one of commands {name: (help, function)}."""
    commands = dict(commands or {})
    commands["sizes"] = ("print every size with the equation that set it", None)
    parser = argparse.ArgumentParser(prog="python -m dholp.cells.%s" % label, description=description)
    parser.add_argument("command", nargs="?", choices=sorted(commands),
                        help="; ".join("%s: %s" % (command, text) for command, (text, _) in sorted(commands.items())))
    parser.add_argument("--out", default="build/netlists/%s.spice" % name)
    parser.add_argument("--views", help="also write the netlist into this folder")
    parser.add_argument("--table", default=str(sizing.TABLE), help="device table that sizes reads")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sizes":
            print(report(table=arguments.table))
            return 0
        if arguments.command:
            commands[arguments.command][1]()
            return 0
        text = netlist()
    except (SizingError, KitError) as error:
        print("%s: %s" % (label, error), file=sys.stderr)
        return 2
    write_netlist(text, name, arguments.out, arguments.views)
    return 0
