import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np

from dholp.kit import Kit, KitError
from dholp.measure.waveform import MeasureError
from dholp.measure.wrdata import read_wrdata
from dholp import ngspice
from dholp.ngspice import BenchError

ROOT = Path(__file__).resolve().parents[2]
TABLE = Path(__file__).with_name("device_table.csv")
RUNS = ROOT / "build" / "sizing"
FIRST_LINE = "# Written by `python -m dholp.devices.sizing table` from ngspice sweeps of the unit devices; do not edit."
COLUMNS = ("kind", "l_um", "corner", "gm_id", "density_ua_um", "ft_ghz", "gain", "vgs_v")

KINDS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = (0.45, 1.0, 2.0)  # um
WIDTH = 1.0  # um, one finger
GM_ID = tuple(5 + 0.5 * step for step in range(31))  # 1/V, the table's rows
SUMMARY_GM_ID = 15.0
STEP = 0.002  # V, gate sweep
# Rows stop 1 1/V short of the slice's peak gm/Id. The curve flattens there, and the density
# between rows no longer interpolates to within 1 %.
PEAK_MARGIN = 1.0  # 1/V
LEAST_DENSITY = 1e-6  # uA/um, floor of the usable sweep


class Corner(NamedTuple):
    section: str
    temperature: float  # C
    vdd: float  # V

    @property
    def vds(self):
        return self.vdd / 2


CORNERS = {
    "tt": Corner("mos_tt", 27.0, 3.3),
    "slow": Corner("mos_ss", 125.0, 3.0),
    "fast": Corner("mos_ff", -40.0, 3.6),
}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    gm_id: float  # 1/V
    density: float  # uA/um of drawn width
    ft: float  # GHz
    gain: float  # gm/gds
    vgs: float  # V, magnitude


# CHOICES

def check_kind(kind):
    if not isinstance(kind, str) or kind not in KINDS:
        raise SizingError("unknown device kind %r (known: %s)" % (kind, ", ".join(KINDS)))
    return kind


def check_length(length):
    try:
        value = float(length)
    except (TypeError, ValueError):
        raise SizingError("gate length %r is not a number" % (length,)) from None
    for known in LENGTHS:
        if math.isclose(value, known, rel_tol=0, abs_tol=1e-9):
            return known
    raise SizingError("no gate length %g um in the table (known: %s um)"
                      % (value, ", ".join("%g" % known for known in LENGTHS)))


def check_corner(corner):
    if not isinstance(corner, str) or corner not in CORNERS:
        raise SizingError("unknown corner %r (known: %s)" % (corner, ", ".join(CORNERS)))
    return corner


# SWEEPS

class Geometry(NamedTuple):
    finger: float = WIDTH  # um
    fingers: int = 1

    @property
    def width(self):
        return self.finger * self.fingers


UNIT = Geometry()
FINGER_CASES = (UNIT, Geometry(4.0, 1), Geometry(5.0, 2), Geometry(1.0, 10))


def deck(kind, length, corner, vds=None, ac=None, geometry=UNIT):
    """A batch deck of the device with source and bulk at the rail.

    Without ac, the gate sweeps |VGS| from 0 to VDD and the deck writes sweep.data. With ac=|VGS|,
    it runs an AC analysis there with a 1 V gate source and writes ac.data.
    """
    settings = CORNERS[check_corner(corner)]
    vds = settings.vds if vds is None else vds
    length = check_length(length)
    instance = "@n.xm.n%s" % KINDS[check_kind(kind)]
    rail = 0.0 if kind == "nmos" else settings.vdd

    # pmos gate and drain sit below the source, so their sources are turned round
    if kind == "nmos":
        sources = ["VG g s dc %g ac 1" % (ac or 0), "VD d s dc %g" % vds]
    else:
        sources = ["VG s g dc %g ac -1" % (ac or 0), "VD s d dc %g" % vds]
    lines = [
        "* %s, l = %g um, %d x %g um, %s corner" % (kind, length, geometry.fingers, geometry.finger, corner),
        ".lib %s %s" % (Kit().corner_library("mos_hv"), settings.section),
        ".temp %g" % settings.temperature,
        "VS s 0 dc %g" % rail,
        *sources,
        "XM d g s s %s w=%gu l=%gu ng=%d" % (KINDS[kind], geometry.width, length, geometry.fingers),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    if ac is None:
        # PSP reports the overlap capacitances apart from the intrinsic cgg, and lp_cgbov for one finger.
        lines += [
            "save i(VD) " + " ".join("%s[%s]" % (instance, name)
                                     for name in ("gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov")),
            "dc VG 0 %g %g" % (settings.vdd, STEP),
            "let id = -i(VD)",
            "let gm = %s[gm]" % instance,
            "let gds = %s[gds]" % instance,
            "let cgg = {0}[cgg] + {0}[cgsol] + {0}[cgdol] + {1} * {0}[lp_cgbov]".format(instance, geometry.fingers),
            "wrdata sweep.data id gm gds cgg",
        ]
    else:
        lines += [
            "ac dec 100 1meg 100g",
            "let ig = mag(i(VG))",
            "let id = mag(i(VD))",
            "let cin = abs(imag(i(VG))) / (2 * pi * real(frequency))",
            "wrdata ac.data ig id cin",
        ]
    return lines + [".endc", ".end", ""]


def simulate(folder, lines, data):
    """Runs a deck in its own folder on one thread and returns the path of its wrdata file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's start-up file loads the OSDI models through $PDK_ROOT/$PDK.
    kit = Kit()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(lines))
    try:
        return ngspice.run(folder, "deck.sp", data, timeout=300, env={"PDK": kit.name})
    except BenchError as error:
        raise SizingError(str(error)) from None


class Sweep(NamedTuple):
    vgs: np.ndarray  # V, magnitude
    id: np.ndarray  # A
    gm: np.ndarray  # S
    gds: np.ndarray  # S
    cgg: np.ndarray  # F, intrinsic and overlap
    width: float = WIDTH  # um, drawn


def columns(data, names):
    try:
        waves = read_wrdata(data)
        return [waves.time] + [waves.signal(name) for name in names]
    except MeasureError as error:
        raise SizingError(str(error)) from None


def sweep(kind, length, corner, folder, vds=None, geometry=UNIT):
    """The device over its gate sweep at |VDS| = vds, by default VDD/2 of the corner."""
    data = simulate(folder, deck(kind, length, corner, vds, geometry=geometry), "sweep.data")
    return Sweep(*columns(data, ("id", "gm", "gds", "cgg")), width=geometry.width)


def ac_run(kind, length, corner, vgs, folder, geometry=UNIT):
    """Frequency, |ig|, |id| and the gate capacitance Im(ig)/w of the device at |VGS| = vgs."""
    data = simulate(folder, deck(kind, length, corner, ac=vgs, geometry=geometry), "ac.data")
    return columns(data, ("ig", "id", "cin"))


# FIGURES

def branch(found):
    """Indices of the sweep from VDD down to where gm/Id stops rising, or the density floor."""
    ratio = found.gm / found.id
    density = found.id * 1e6 / found.width
    end = len(ratio) - 1
    if not (density[end] > LEAST_DENSITY and ratio[end] > 0):
        raise SizingError("the sweep ends at %.3g uA/um and gm/Id = %.3g 1/V" % (density[end], ratio[end]))
    start = end
    while start > 0 and density[start - 1] > LEAST_DENSITY and ratio[start - 1] > ratio[start]:
        start -= 1
    return np.arange(start, end + 1)


def figures(found, targets=None):
    """A Device at each gm/Id of targets, interpolated in the sweep. By default, every gm/Id of the
    table's list that the device reaches with PEAK_MARGIN to spare.
    """
    kept = branch(found)
    ratio = (found.gm / found.id)[kept][::-1]
    density = np.log(found.id[kept] * 1e6 / found.width)[::-1]
    ft = np.log(found.gm[kept] / (2 * math.pi * found.cgg[kept]) / 1e9)[::-1]
    gain = (found.gm / found.gds)[kept][::-1]
    vgs = found.vgs[kept][::-1]
    if targets is None:
        targets = [target for target in GM_ID if target <= ratio[-1] - PEAK_MARGIN]

    devices = []
    for target in targets:
        if not ratio[0] <= target <= ratio[-1]:
            raise SizingError("gm/Id = %g 1/V is outside the sweep's %.4g to %.4g 1/V" % (target, ratio[0], ratio[-1]))
        devices.append(Device(float(target), float(np.exp(np.interp(target, ratio, density))),
                              float(np.exp(np.interp(target, ratio, ft))), float(np.interp(target, ratio, gain)),
                              float(np.interp(target, ratio, vgs))))
    return devices


def slice_rows(kind, length, corner, folder):
    return figures(sweep(kind, length, corner, folder))


# TABLE

def write_table(path=TABLE, runs=RUNS):
    lines = [FIRST_LINE, ",".join(COLUMNS)]
    for kind in KINDS:
        for length in LENGTHS:
            for corner in CORNERS:
                folder = Path(runs) / ("%s_l%g_%s" % (kind, length, corner))
                for row in slice_rows(kind, length, corner, folder):
                    lines.append("%s,%g,%s,%g,%.5g,%.5g,%.5g,%.5g"
                                 % (kind, length, corner, row.gm_id, row.density, row.ft, row.gain, row.vgs))
    Path(path).write_text("\n".join(lines) + "\n")
    read_table(path)


def read_table(path=TABLE):
    """{(kind, l, corner): (Device, ...) in rising gm/Id} of the committed table."""
    path = Path(path)
    text = table_text(path, "device table", "python -m dholp.devices.sizing table")
    return dict(parse_table(text, path))


def table_text(path, what, command):
    """The text of a generated table, or a SizingError that names the command that writes it."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SizingError("%s %s is missing; write it with `%s`" % (what, path, command)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError("%s %s can't be read (%s)" % (what, path, error)) from None


def table_rows(text, path, first_line, columns):
    """(line number, line, fields) of each row of a generated CSV table below its two header lines."""
    lines = text.splitlines()
    if not lines or lines[0] != first_line:
        raise SizingError("%s, line 1: not the generator's first line" % path)
    if len(lines) < 2 or lines[1] != ",".join(columns):
        raise SizingError("%s, line 2: the columns are not %s" % (path, ",".join(columns)))
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise SizingError("%s, line %d: %d fields, not %d" % (path, number, len(fields), len(columns)))
        yield number, line, fields


# kept by text, so an edited file is read afresh
@lru_cache(maxsize=8)
def parse_table(text, path):
    # ROWS
    slices = {}
    for number, line, fields in table_rows(text, path, FIRST_LINE, COLUMNS):
        try:
            key = (check_kind(fields[0]), check_length(fields[1]), check_corner(fields[2]))
        except SizingError as error:
            raise SizingError("%s, line %d: %s" % (path, number, error)) from None
        try:
            values = [float(field) for field in fields[3:]]
        except ValueError:
            raise SizingError("%s, line %d: not a number in %r" % (path, number, line)) from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError("%s, line %d: a figure that is not a positive number in %r" % (path, number, line))
        rows = slices.setdefault(key, [])
        if len(rows) == len(GM_ID) or values[0] != GM_ID[len(rows)]:
            raise SizingError("%s, line %d: gm/Id = %g 1/V where the list's next value is %s"
                              % (path, number, values[0], GM_ID[len(rows)] if len(rows) < len(GM_ID) else "none"))
        if rows and not values[1] < rows[-1].density:
            raise SizingError("%s, line %d: current density does not fall from the row before" % (path, number))
        rows.append(Device(*values))

    # SLICES
    for kind in KINDS:
        for length in LENGTHS:
            for corner in CORNERS:
                rows = slices.get((kind, length, corner), [])
                if len(rows) < 2:
                    raise SizingError("%s: %s, l = %g um, %s corner has %d rows, fewer than 2"
                                      % (path, kind, length, corner, len(rows)))
    return {key: tuple(rows) for key, rows in slices.items()}


def interpolate(rows, gm_id, where):
    """A Device at gm_id between the rows that bracket it: log-linear in density and fT, linear in the rest."""
    try:
        gm_id = float(gm_id)
    except (TypeError, ValueError):
        raise SizingError("gm/Id %r is not a number" % (gm_id,)) from None
    low, high = rows[0].gm_id, rows[-1].gm_id
    if not low <= gm_id <= high:
        raise SizingError("gm/Id = %g 1/V is outside the table's %g to %g 1/V for %s" % (gm_id, low, high, where))
    for row in rows:
        if row.gm_id == gm_id:
            return row
    index = min(max(np.searchsorted([row.gm_id for row in rows], gm_id), 1), len(rows) - 1)
    below, above = rows[index - 1], rows[index]
    share = (gm_id - below.gm_id) / (above.gm_id - below.gm_id)

    def linear(name):
        return getattr(below, name) + share * (getattr(above, name) - getattr(below, name))

    def logarithmic(name):
        return math.exp(math.log(getattr(below, name)) + share * math.log(getattr(above, name) / getattr(below, name)))

    return Device(gm_id, logarithmic("density"), logarithmic("ft"), linear("gain"), linear("vgs"))


# LOOKUP

def device(kind, length, corner, gm_id, table=TABLE):
    """Current density, fT, gm*ro and |VGS| of a device of that kind, L (um) and corner at gm_id (1/V)."""
    key = (check_kind(kind), check_length(length), check_corner(corner))
    return interpolate(read_table(table)[key], gm_id, "%s, l = %g um, %s corner" % key)


def at_density(kind, length, corner, density, table=TABLE):
    """The Device of that kind, L (um) and corner that runs at a current density (uA/um)."""
    key = (check_kind(kind), check_length(length), check_corner(corner))
    rows = read_table(table)[key]
    where = "%s, l = %g um, %s corner" % key
    if not (isinstance(density, (int, float)) and math.isfinite(density) and density > 0):
        raise SizingError("current density %r is not a positive number of uA/um" % (density,))
    if not rows[-1].density <= density <= rows[0].density:
        raise SizingError("current density %g uA/um is outside the table's %g to %g uA/um for %s"
                          % (density, rows[-1].density, rows[0].density, where))
    logs = [math.log(row.density) for row in rows][::-1]
    gm_id = float(np.interp(math.log(density), logs, [row.gm_id for row in rows][::-1]))
    return interpolate(rows, gm_id, where)


def width(kind, length, corner, gm_id, current, table=TABLE):
    """Drawn width in um that carries current (A) at gm_id, from the density of the 1 um unit finger."""
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise SizingError("drain current %r is not a positive number of amperes" % (current,))
    return current * 1e6 / device(kind, length, corner, gm_id, table).density


# SUMMARY

def summary(table=TABLE, gm_id=SUMMARY_GM_ID):
    slices = read_table(table)
    lines = ["gm/Id = %g 1/V, one finger of w = %g um, |VDS| = VDD/2" % (gm_id, WIDTH),
             "%-5s %5s %-6s %11s %8s %8s %8s" % ("kind", "l/um", "corner", "Id/W uA/um", "fT GHz", "gm*ro", "|VGS| V")]
    for (kind, length, corner), rows in slices.items():
        found = interpolate(rows, gm_id, "%s, l = %g um, %s corner" % (kind, length, corner))
        lines.append("%-5s %5g %-6s %11.4g %#8.3g %8.1f %8.3f"
                     % (kind, length, corner, found.density, found.ft, found.gain, found.vgs))
    return "\n".join(lines)


def finger_effect(runs=RUNS, corner="tt", gm_id=SUMMARY_GM_ID):
    """Density and fT of other finger widths and counts against the unit finger, at gm_id."""
    lines = ["gm/Id = %g 1/V, %s corner, against one finger of w = %g um" % (gm_id, corner, WIDTH),
             "%-5s %5s %-13s %11s %8s %8s %8s" % ("kind", "l/um", "fingers", "Id/W uA/um", "ratio", "fT GHz", "ratio")]
    for kind in KINDS:
        for length in LENGTHS:
            found = []
            for geometry in FINGER_CASES:
                folder = Path(runs) / ("%s_l%g_%dx%g" % (kind, length, geometry.fingers, geometry.finger))
                found.append(figures(sweep(kind, length, corner, folder, geometry=geometry), [gm_id])[0])
            for geometry, row in zip(FINGER_CASES, found):
                lines.append("%-5s %5g %-13s %11.4g %8.3f %#8.3g %8.3f"
                             % (kind, length, "%d x %g um" % (geometry.fingers, geometry.finger), row.density,
                                row.density / found[0].density, row.ft, row.ft / found[0].ft))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.devices.sizing",
                                     description="Device data of the kit's 3.3 V MOSFETs against gm/Id. Without a "
                                                 "command, prints the gm/Id = 15 row of every slice of the table.")
    parser.add_argument("command", nargs="?", choices=["table", "fingers"],
                        help="table: rewrite the device table from new sweeps; fingers: compare other finger "
                             "widths and counts with the unit finger")
    parser.add_argument("--table", default=str(TABLE), help="device table to read or write")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the ngspice runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            write_table(arguments.table, arguments.runs)
            print("wrote %s" % arguments.table)
        elif arguments.command == "fingers":
            print(finger_effect(Path(arguments.runs) / "fingers"))
        else:
            print(summary(arguments.table))
    except (SizingError, KitError) as error:
        print("sizing: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
