import argparse
import math
import sys
from collections import namedtuple

import numpy as np

from dholp.measure.envelope import refined_peak
from dholp.measure.waveform import HYSTERESIS, MeasureError, checked, level_crossings
from dholp.measure.wrdata import figure, read_wrdata

GROWTH_MIN_CYCLES = 20  # whole cycles in the fit
GROWTH_MIN_CHANGE = 0.5  # least change of ln(envelope) over the fit
GROWTH_RESIDUAL_PCT = 1.0  # largest departure of ln(envelope) from its line, in percent of that change
CYCLE_SPREAD = 0.1  # largest departure of one cycle's length from the median
PARTS = 20  # of the record, for the hysteresis

Growth = namedtuple("Growth", "sigma frequency cycles change residual_pct")


class NotExponentialError(MeasureError):
    """An envelope that no single exponential follows over the fit."""


def cycle_envelope(time, values, centre):
    """Crossings of centre, and the middle time and amplitude of every whole cycle between them.

    A growing or decaying record has no useful mean, so the crossings are taken about centre,
    the operating point of the signal. The hysteresis is a tenth of the least half swing over
    twenty equal parts of the record, so the smallest cycles still count.
    """
    time, values = checked(time, values)
    try:
        centre = float(centre)
    except (TypeError, ValueError):
        raise MeasureError("centre %r is not a number" % (centre,)) from None
    if not math.isfinite(centre):
        raise MeasureError("centre %r is not a number" % centre)

    least = min((values[part].max() - values[part].min()) / 2 for part in np.array_split(np.arange(len(values)), PARTS))
    if least <= 0:
        raise MeasureError("the signal is flat over a twentieth of the record")
    crossings = level_crossings(time, values, centre, HYSTERESIS * least)
    cycles = len(crossings) - 1
    if cycles < GROWTH_MIN_CYCLES:
        raise MeasureError("a growth rate needs %d whole cycles about %g, found %d"
                           % (GROWTH_MIN_CYCLES, centre, max(cycles, 0)))

    # A missed or extra crossing shows as a cycle of twice or half the usual length.
    lengths = np.diff(crossings)
    spread = lengths / np.median(lengths) - 1
    odd = int(np.argmax(np.abs(spread)))
    if abs(spread[odd]) > CYCLE_SPREAD:
        raise MeasureError("the cycle at %.6g s lasts %.3g times the median cycle, so crossings of %g are missing"
                           " or extra" % (crossings[odd], 1 + spread[odd], centre))

    bounds = np.searchsorted(time, crossings)
    amplitudes = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        top = first + int(np.argmax(values[first:last]))
        bottom = first + int(np.argmin(values[first:last]))
        amplitudes.append((refined_peak(time, values, top) + refined_peak(time, -values, bottom)) / 2)
    return crossings, (crossings[:-1] + crossings[1:]) / 2, np.array(amplitudes)


def growth_rate(time, values, centre):
    """Growth rate (1/s) from a line through ln(amplitude) of every whole cycle, and the frequency.

    The record must hold 20 whole cycles and its envelope must change by a factor of at least
    e**0.5 over them. Where ln(amplitude) departs from the line by more than 1 % of its change
    over the fit, the envelope is no exponential and NotExponentialError is raised.
    """
    crossings, middles, amplitudes = cycle_envelope(time, values, centre)
    logs = np.log(amplitudes)
    slope, intercept = np.polyfit(middles, logs, 1)
    change = abs(slope) * (middles[-1] - middles[0])
    if change < GROWTH_MIN_CHANGE:
        raise MeasureError("the envelope changes by a factor of only %.4g over %d cycles, too little to read a"
                           " growth rate" % (math.exp(change), len(amplitudes)))

    residual = 100 * float(np.max(np.abs(logs - (slope * middles + intercept)))) / change
    if residual > GROWTH_RESIDUAL_PCT:
        raise NotExponentialError("ln of the envelope departs from its line by %.3g %% of its change over the fit,"
                                  " beyond %g %%" % (residual, GROWTH_RESIDUAL_PCT))
    cycles = len(amplitudes)
    return Growth(float(slope), float(cycles / (crossings[-1] - crossings[0])), cycles, float(change), float(residual))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.growth",
        description="Growth rate and frequency of a growing or decaying oscillation in an ngspice wrdata file. "
                    "Exits with 2 on an input error or an envelope that is no exponential.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--centre", type=float, required=True, help="operating point of the signal, in V")
    parser.add_argument("--start", type=float, default=0.0, help="leave out the record before this time, in s")
    parser.add_argument("--columns", nargs="+", help="names of the columns of a file without wr_vecnames")
    arguments = parser.parse_args(argv)

    try:
        waves = read_wrdata(arguments.file, arguments.columns or [arguments.signal])
        kept = waves.time >= arguments.start
        found = growth_rate(waves.time[kept], waves.signal(arguments.signal)[kept], arguments.centre)
    except MeasureError as error:
        print("growth: %s" % error, file=sys.stderr)
        return 2

    figure("sigma_per_s", found.sigma)
    figure("frequency_hz", found.frequency)
    figure("cycles", found.cycles)
    figure("log_change", found.change)
    figure("residual_pct", found.residual_pct)
    return 0


if __name__ == "__main__":
    sys.exit(main())
