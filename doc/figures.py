"""Writes doc/BLOCK_figures.rst, the table of every figure of a block at every corner, from signoff's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

class Block(NamedTuple):
    rows: list  # (row, label), one figure a corner
    temperatures: list  # (row, label), at three temperatures within each corner
    mismatch: list  # (row, label), one figure over the samples
    run: str  # what the run holds, after "on the schematic of"
    prefixes: tuple  # of the rows read from the values file


BLOCKS = {
    "otra": Block(
        rows=[
            ("otra_r0", "R0, least over the loads"),
            ("otra_zin", "\\|Zin\\| at 1 MHz, greatest"),
            ("otra_int_error", "integrator frequency error, largest magnitude"),
            ("otra_lead_low", "integrator lead at 1 MHz, least"),
            ("otra_lead_high", "integrator lead at 1 MHz, greatest"),
            ("otra_gain", "p to n gain difference, largest magnitude"),
            ("otra_pm", "phase margin, least"),
            ("otra_gm", "gain margin, least"),
            ("otra_peak", "closed-loop peak, greatest"),
            ("otra_thd", "THD, greatest of the five cases, VDD = 3.0 V"),
            ("otra_vin", "inputs against VMID, largest magnitude"),
        ],
        temperatures=[("otra_idd", "Supply current at 3.3 V, the VDD pin and the IBN current (µA)")],
        mismatch=[("otra_gain_sigma", "sigma of the p to n gain difference"),
                  ("otra_ios_sigma", "sigma of the input offset current")],
        run="views/otra.spice, biased by views/bias.spice and views/vmid_buffer.spice",
        prefixes=("otra_",)),
    "bias": Block(
        rows=[
            ("bias_supply", "output current against supply, steepest half-range slope"),
            ("bias_startup", "1 when every start-up case starts from off and settles"),
            ("vmid_error", "VMID against VDD/2, largest magnitude"),
            ("vmid_pm", "VMID buffer phase margin"),
        ],
        temperatures=[("bias_least", "Least output current (µA)"), ("bias_most", "Greatest output current (µA)"),
                      ("bias_idd", "Supply current of the bias generator and VMID buffer at 3.3 V (µA)")],
        mismatch=[],
        run="views/bias.spice and views/vmid_buffer.spice",
        prefixes=("bias_", "vmid_")),
    "oscillator": Block(
        rows=[
            ("startup", "start-up to 90 % of the settled V02 amplitude, worst of four starts"),
            ("phase_error", "V01 to V02 phase error"),
            ("thd_v02", "THD of V02"),
            ("supply_current", "supply current at 3.3 V"),
            ("supply_sensitivity", "frequency against supply, larger half-range slope"),
            ("freq_methods", "FFT frequency against the zero-crossing count"),
            ("loop_crossing", "broken-loop 0 deg crossing against the formula"),
            ("limiter_amplitude", "settled V02 amplitude"),
            ("limiter_latch", "limiter current over G_latch \\|V02 - VMID\\|, greatest"),
            ("osc_ring_lead", "inner ring's net lead at the formula frequency"),
            ("osc_ring_lead_most", "the same lead at every corner"),
        ],
        temperatures=[("osc_idd_temp", "Supply current at 3.3 V while oscillating (µA)")],
        mismatch=[],
        run="views/otra_quad_osc.spice with views/otra.spice, views/bias.spice, views/vmid_buffer.spice and "
            "views/limiter.spice",
        prefixes=("startup", "phase_error", "thd_v02", "supply_", "freq_methods", "loop_crossing", "limiter_",
                  "osc_")),
}
CORNERS = ("tt", "slow", "fast")
TEMPERATURES = ("-40", "27", "125")


class FiguresError(Exception):
    pass


def read_values(path, prefixes):
    path = Path(path)
    if not path.is_file():
        raise FiguresError("no values file %s; run signoff run signoff/otra_quad_osc.toml first" % path)
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise FiguresError("%s: not a signoff values file (columns %s)" % (path, reader.fieldnames))
        for line in reader:
            if line["row"].startswith(prefixes):
                try:
                    values[(line["row"], line["where"])] = (float(line["value"]), line["unit"])
                except ValueError:
                    raise FiguresError("%s: row %s at %s has no number: %r"
                                       % (path, line["row"], line["where"], line["value"])) from None
    return values


def find(values, row, corner):
    """The figure of a row at a corner; a row run under 'at' is looked up by its first key at that corner."""
    for (name, where), value in values.items():
        if name == row and (where == corner or where.split(" ")[0] == corner):
            return value
    raise FiguresError("no figure of %s at %s" % (row, corner))


def limits(config):
    """{row: limit text} of the configuration's rows; a row narrowed to some corners names them."""
    rows = spec_rows(config)
    found = {}
    for row in rows:
        parts = ([">= %g" % row["min"]] if "min" in row else []) + (["<= %g" % row["max"]] if "max" in row else [])
        found[row["name"]] = ", ".join(parts) + (" at %s" % ", ".join(row["corners"]) if "corners" in row else "")
    return found


def row_corners(config):
    """{row: corners} of the rows that the configuration narrows to some corners."""
    return {row["name"]: tuple(row["corners"]) for row in spec_rows(config) if "corners" in row}


def spec_rows(config):
    """The rows of a configuration and of the limits file that it includes."""
    path = Path(config)
    try:
        text = tomllib.loads(path.read_text())
        rows = list(text.get("spec", []))
        if "include" in text:
            rows += tomllib.loads((path.parent.parent / text["include"]).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError("%s: can't be read (%s)" % (path, error)) from None
    return rows


def at_temperature(values, row, corner, temperature):
    for (name, where), value in values.items():
        words = where.split(" ")
        if name == row and words[0] == corner and "temp=%s" % temperature in words[1:]:
            return value
    raise FiguresError("no figure of %s at %s, %s C" % (row, corner, temperature))


RUN = "signoff run signoff/otra_quad_osc.toml"


def table(values, commit, bounds, block="otra", narrowed=None, run=RUN):
    block = BLOCKS[block]
    lines = [".. Written by doc/figures.py from signoff's values.csv; do not edit.", "",
             "Every figure below comes from ``%s`` at commit %s, on the "
             "schematic of %s." % (run, commit, block.run), "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - limit", "     - unit"]
    lines += ["     - %s" % corner for corner in CORNERS]
    for row, label in block.rows:
        if row not in bounds:
            raise FiguresError("no row %s in the configuration" % row)
        limit = "; ".join(bounds[name] for name in (row, row + "_tt") if name in bounds)
        unit = find(values, row, "tt")[1]
        lines += ["   * - ``%s``: %s" % (row, label), "     - %s" % limit, "     - %s" % (unit or "")]
        kept = (narrowed or {}).get(row, CORNERS)
        lines += ["     - %.4g" % find(values, row, corner)[0] if corner in kept else "     - not run"
                  for corner in CORNERS]
    for row, label in block.temperatures:
        if row not in bounds:
            raise FiguresError("no row %s in the configuration" % row)
        lines += ["", "%s, limit %s:" % (label, bounds[row]), "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - corner"]
        lines += ["     - %s °C" % temperature for temperature in TEMPERATURES]
        for corner in CORNERS:
            lines.append("   * - %s" % corner)
            lines += ["     - %.4g" % at_temperature(values, row, corner, temperature)[0]
                      for temperature in TEMPERATURES]
    if block.mismatch:
        lines += ["", "Mismatch over 30 samples at tt (stretch rows):", ""]
    for row, label in block.mismatch:
        found = [value for (name, where), value in values.items() if name == row]
        if len(found) != 1:
            raise FiguresError("expected one figure of %s, found %d" % (row, len(found)))
        lines.append("- %s (``%s``): %.4g %s" % (label, row, found[0][0], found[0][1]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures.py")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--values", default="build/signoff/otra_quad_osc/spec/values.csv")
    parser.add_argument("--config", default="signoff/otra_quad_osc.toml")
    parser.add_argument("--out", help="default doc/BLOCK_figures.rst")
    parser.add_argument("--commit", required=True, help="commit of the run, named in the table")
    parser.add_argument("--run", default=RUN, help="the command that wrote the values, named in the table")
    arguments = parser.parse_args(argv)
    try:
        text = table(read_values(arguments.values, BLOCKS[arguments.block].prefixes), arguments.commit,
                     limits(arguments.config), arguments.block, row_corners(arguments.config), arguments.run)
    except FiguresError as error:
        print("figures: %s" % error, file=sys.stderr)
        return 2
    out = Path(arguments.out or "doc/%s_figures.rst" % arguments.block)
    out.write_text(text)
    print("wrote %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
