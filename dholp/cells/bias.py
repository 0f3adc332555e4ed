"""The bias generator: a threshold-referenced current source at its zero-temperature point, with
hand sizing from ngspice sweeps of its reference device, its primitive subcells and its netlist."""

import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from dholp import spice
from dholp.cells.common import Sizing, netlist_main, size_table, snap, value
from dholp.devices import sizing
from dholp.devices.sizing import SizingError
from dholp.kit import Kit
from dholp.primitives import Mirror, ResistorArray

NAME = "bias"
OTRAS = ("1", "2", "3")
SOURCES = tuple("IBN" + name for name in OTRAS + ("L", "V"))  # OTRAs, limiter, VMID buffer
SINKS = tuple("IBP" + name for name in OTRAS + ("L",))
PORTS = SOURCES + SINKS + ("VDD", "VSS")

TABLE = Path(__file__).with_name("bias_table.csv")
RUNS = sizing.ROOT / "build" / "bias_sizing"
FIRST_LINE = "# Written by `python -m dholp.cells.bias table` from ngspice sweeps of the reference device; do not edit."
COLUMNS = ("corner", "temp_c", "vgs_v", "density_ua_um")

# REFERENCE DEVICE
REFERENCE_L = 4.0  # um, long for a VGS set by threshold and mobility, not by length modulation
REFERENCE_VDS = 2.0  # V, near its drain's operating point
SLICES = (("tt", -40.0), ("tt", 27.0), ("tt", 125.0), ("slow", 27.0), ("fast", 27.0))
VGS_GRID = tuple(round(0.6 + 0.01 * step, 2) for step in range(91))  # V
SWEEP_STEP = 0.002  # V

# RPPD
# the body's temperature coefficients of the kit's model card, and its corner sheets
RPPD_TC = (170e-6, 0.4e-6)  # 1/K, 1/K2 about 27 C
RPPD_CORNER = {"slow": 286.0 / 260.0, "fast": 234.0 / 260.0}  # sheet resistance against typical
SEGMENTS = 8

# CURRENT BUDGET
# The OTRA draws 95.5 uA on 2.5 uA bias inputs in its hottest fast case (otra_idd, fast, 125 C, e8d225f).
OTRA_IDD_LIMIT = 100e-6
OTRA_IDD_PER_BIAS = 95.5 / 2.5
MARGIN = 0.05  # the fast corner ran 2.6 % above spread_fast at 125 C in the first netlist
FLOOR = 2.1e-6  # A, least bias that the slow corner may give


# TABLE

def slice_deck(corner, temperature):
    settings = sizing.CORNERS[sizing.check_corner(corner)]
    return [
        "* nmos, l = %g um, w = 1 um, %s corner at %g C" % (REFERENCE_L, corner, temperature),
        ".lib %s %s" % (Kit().corner_library("mos_hv"), settings.section),
        ".temp %g" % temperature,
        "VG g 0 dc 0",
        "VD d 0 dc %g" % REFERENCE_VDS,
        "XM d g 0 0 sg13_hv_nmos w=1u l=%gu ng=1" % REFERENCE_L,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "dc VG 0 %g %g" % (VGS_GRID[-1] + 0.1, SWEEP_STEP),
        "let id = -i(VD)",
        "wrdata sweep.data id",
        ".endc",
        ".end",
        "",
    ]


def write_table(path=TABLE, runs=RUNS):
    lines = [FIRST_LINE, ",".join(COLUMNS)]
    for corner, temperature in SLICES:
        folder = Path(runs) / ("%s_%g" % (corner, temperature))
        vgs, current = sizing.columns(sizing.simulate(folder, slice_deck(corner, temperature), "sweep.data"), ("id",))
        for grid in VGS_GRID:
            lines.append("%s,%g,%.2f,%.6g" % (corner, temperature, grid, float(np.interp(grid, vgs, current)) * 1e6))
    Path(path).write_text("\n".join(lines) + "\n")
    read_table(path)


def read_table(path=TABLE):
    """{(corner, temperature): (vgs, density)} of the committed table, density rising."""
    path = Path(path)
    return parse_table(sizing.table_text(path, "bias table", "python -m dholp.cells.bias table"), path)


@lru_cache(maxsize=8)
def parse_table(text, path):
    slices = {}
    for number, line, fields in sizing.table_rows(text, path, FIRST_LINE, COLUMNS):
        try:
            temperature, vgs, density = (float(field) for field in fields[1:])
        except ValueError:
            raise SizingError("%s, line %d: not a number in %r" % (path, number, line)) from None
        key = (fields[0], temperature)
        if key not in SLICES:
            raise SizingError("%s, line %d: no slice %s at %g C in the table's list" % (path, number, *key))
        if not (math.isfinite(density) and density > 0):
            raise SizingError("%s, line %d: density %r is not a positive number" % (path, number, fields[3]))
        rows = slices.setdefault(key, [])
        if rows and not (vgs > rows[-1][0] and density > rows[-1][1]):
            raise SizingError("%s, line %d: VGS and density must both rise from the row before" % (path, number))
        rows.append((vgs, density))
    for key in SLICES:
        if len(slices.get(key, [])) < 2:
            raise SizingError("%s: %s at %g C has fewer than 2 rows" % (path, *key))
    return {key: (np.array([row[0] for row in rows]), np.array([row[1] for row in rows]))
            for key, rows in slices.items()}


def vgs_at(table, key, density):
    """VGS in V of the reference device at a density in uA/um, log-linear between rows."""
    vgs, densities = table[key]
    if not densities[0] <= density <= densities[-1]:
        raise SizingError("density %.4g uA/um is outside the table's %.4g to %.4g uA/um for %s at %g C"
                          % (density, densities[0], densities[-1], *key))
    return float(np.interp(math.log(density), np.log(densities), vgs))


# HAND ANALYSIS

def resistance_ratio(temperature):
    """rppd body resistance at temperature (C) against 27 C."""
    first, second = RPPD_TC
    step = temperature - 27.0
    return 1 + first * step + second * step * step


def zero_temperature_density(table):
    """Density at which VGS/R of the reference is the same at -40 C and 125 C, by bisection."""
    cold, hot = ("tt", -40.0), ("tt", 125.0)
    target = resistance_ratio(125.0) / resistance_ratio(-40.0)
    low = max(table[cold][1][0], table[hot][1][0])
    high = min(table[cold][1][-1], table[hot][1][-1])

    def excess(density):
        return vgs_at(table, hot, density) / vgs_at(table, cold, density) - target

    if excess(low) * excess(high) > 0:
        raise SizingError("no zero-temperature point between %.3g and %.3g uA/um" % (low, high))
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def design(corner="tt", table=sizing.TABLE, bias_table=TABLE):
    """Every size of the bias generator with the equation that set it."""
    s = Sizing(corner, table)
    reference = read_table(bias_table)

    # REFERENCE POINT
    density = s.add("J_ztc", zero_temperature_density(reference), "uA/um",
                    "VGS(J, 125 C) / VGS(J, -40 C) = R(125 C) / R(-40 C) = %.5f, so that I = VGS/R holds still"
                    % (resistance_ratio(125.0) / resistance_ratio(-40.0)))
    vgs = s.add("VGS_ztc", vgs_at(reference, ("tt", 27.0), density), "V", "VGS of the reference at J_ztc, 27 C")
    spread = {name: vgs_at(reference, (name, 27.0), density) / vgs / RPPD_CORNER[name] for name in RPPD_CORNER}
    s.add("spread_fast", spread["fast"], "", "(VGS_ff / VGS_tt) / (R_bcs / R_typ) at J_ztc")
    s.add("spread_slow", spread["slow"], "", "(VGS_ss / VGS_tt) / (R_wcs / R_typ) at J_ztc")

    # CURRENT
    most = OTRA_IDD_LIMIT / OTRA_IDD_PER_BIAS
    current = most / spread["fast"] / (1 + MARGIN)
    s.add("I_bias", current * 1e6, "uA", "%.4g uA / spread_fast / %.2f, where %.4g uA keeps the OTRA within "
          "100 uA at %.4g uA per uA of bias" % (most * 1e6, 1 + MARGIN, most * 1e6, OTRA_IDD_PER_BIAS))
    if current * spread["slow"] < FLOOR:
        raise SizingError("the slow corner gives %.3g uA, under the %.3g uA floor"
                          % (current * spread["slow"] * 1e6, FLOOR * 1e6))

    # REFERENCE AND RESISTOR
    s.add("w_reference", max(0.3, snap(current * 1e6 / density)), "um",
          "W = I / J_ztc = %.4g uA / %.4g uA/um at L = %g um" % (current * 1e6, density, REFERENCE_L))
    s.rppd_segments("l_segment", vgs / current, SEGMENTS, "R = VGS_ztc / I")

    # LOOP AND MIRRORS
    s.width("w_follower", "nmos", 1.0, 18.0, current, "the follower that drives R, near weak inversion to keep "
            "its gate low, so that the reference's drain mirror stays saturated at 3.0 V")
    s.width("w_psource", "pmos", 2.0, 5.0, current, "pmos mirror of the loop and of every source output")
    s.width("w_nsource", "nmos", 2.0, 6.0, current, "nmos mirror of the sink outputs")
    s.width("w_ncascode", "nmos", 1.0, 12.0, current, "cascodes of the sinks, and the diode that biases them")

    # START-UP
    s.add("w_pullup", 0.3, "um", "least width at L = 10 um: a weak pull-up, gated by the reference's drain, "
          "that only a stopped loop leaves on")
    s.add("w_start", 1.0, "um", "start-up switch and its pull-down at L = 1 um, each far stronger than the pull-up")

    # DECOUPLING
    s.cmim("s_decouple", 0.5e-12, "pmos and nmos gate lines to their rails, against kicks from the outputs")
    return s


def subcells(sizes):
    v = lambda name: value(sizes, name)
    return [
        # D0 is the loop's diode, D1 the reference's drain and D2 the nmos line
        Mirror("bias_pmirror", "pmos", w=snap(v("w_psource") / 2), l=2, ratios=[1] * (3 + len(SOURCES)), units=2),
        Mirror("bias_nmirror", "nmos", w=snap(v("w_nsource") / 2), l=2, ratios=[1] * (1 + len(SINKS)), units=2),
        ResistorArray("bias_r", "rppd", w=0.5, l=v("l_segment"), resistors=[("R", SEGMENTS)]),
    ]


def netlist(corner="tt", table=sizing.TABLE, bias_table=TABLE):
    sizes = design(corner, table, bias_table).sizes
    return spice.render("bias.spice.j2", name=NAME, ports=PORTS, sources=SOURCES, sinks=SINKS,
                        cells=subcells(sizes), size={size.name: size.value for size in sizes})


def report(corner="tt", table=sizing.TABLE, bias_table=TABLE):
    return size_table(design(corner, table, bias_table).sizes)


def write_and_read_table():
    write_table()
    print("wrote %s" % TABLE)


def main(argv=None):
    commands = {"table": ("rewrite the reference device's table from new sweeps", write_and_read_table)}
    return netlist_main(NAME, "bias", "Writes the bias generator's netlist from its hand sizing.", netlist, report, argv,
                        commands)


if __name__ == "__main__":
    sys.exit(main())
