import argparse
import sys
from pathlib import Path

import numpy as np

from dholp.measure.growth import growth_rate
from dholp.measure.wrdata import read_wrdata
from dholp.osc import bench
from dholp.osc.analysis import Elements, Otra, loop_poles, oscillation
from dholp.osc.bench import BenchError

CASES = {"7to8": "growth_7to8.sp", "7to10": "growth_7to10.sp"}
INCLUDES = ("otra_linear.inc",)
SKIP_CYCLES = 5  # start transient, at the frequency of the root
TOLERANCE_PCT = 15.0


def model(parameters):
    """Elements and OTRA model of a deck. The linear OTRA has no Cp and no pole."""
    try:
        elements = Elements(r1=parameters["r1"], r2=parameters["r2"], r3=parameters["r3"], r4=parameters["r4"],
                            r5=parameters["r5"], r6=parameters["r6"],
                            c1=parameters["c"], c2=parameters["c"], c3=parameters["c"])
        otra = Otra(r0=parameters["r0"], rin=parameters["rin"])
    except KeyError as missing:
        raise BenchError("the deck gives no .param %s" % missing)
    return elements, otra


def case_figures(folder, name):
    deck = CASES[name]
    data = bench.simulate(Path(folder) / name, deck, INCLUDES, Path(deck).stem + ".data")
    sigma, frequency = oscillation(loop_poles(*model(bench.deck_parameters(bench.BENCH / deck))))

    waves = read_wrdata(data)
    kept = waves.time >= SKIP_CYCLES / frequency
    values = waves.signal("v02")[kept]
    found = growth_rate(waves.time[kept], values, 0.0)
    figures = [
        ("analysis_sigma_per_s", sigma),
        ("analysis_f_hz", frequency),
        ("ngspice_sigma_per_s", found.sigma),
        ("ngspice_f_hz", found.frequency),
        ("ngspice_cycles", found.cycles),
        ("ngspice_residual_pct", found.residual_pct),
        ("ngspice_peak_v", float(np.max(np.abs(values)))),
        ("sigma_error_pct", 100 * (found.sigma / sigma - 1)),
        ("f_error_pct", 100 * (found.frequency / frequency - 1)),
    ]
    return [("%s_%s" % (name, figure), value) for figure, value in figures]


def figures(folder):
    return [figure for name in CASES for figure in case_figures(folder, name)]


def verdict(found):
    """Cases whose growth rate is more than 15 % from the analysis, as lines."""
    values = dict(found)
    problems = []
    for name in CASES:
        error = values["%s_sigma_error_pct" % name]
        if not abs(error) <= TOLERANCE_PCT:
            problems.append("%s: the growth rate in ngspice is %.2f %% from the analysis, beyond %g %%"
                            % (name, error, TOLERANCE_PCT))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.osc.growth_check",
                                     description="Runs the linear loop in ngspice and compares its growth rate with "
                                                 "the loop analysis.")
    parser.add_argument("--folder", default="build/growth_check")
    arguments = parser.parse_args(argv)
    return bench.report("growth check", lambda: figures(arguments.folder), verdict)


if __name__ == "__main__":
    sys.exit(main())
