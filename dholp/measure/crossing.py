import argparse
import cmath
import math
import sys
from collections import namedtuple

import numpy as np

from dholp.measure.ac import Crossing, checked, read_ac, value_at
from dholp.measure.waveform import MeasureError, wrap_degrees
from dholp.measure.wrdata import figure

BAND_PCT = 20.0  # crossings are looked for within f0 (1 +- BAND_PCT/100)
MAX_PHASE_STEP_DEG = 45.0  # between neighbouring points, beyond which 0 deg can't be told from 180 deg
MIN_BAND_POINTS = 20

Step = namedtuple("Step", "low high degrees")
Found = namedtuple("Found", "crossing error_pct crossings unresolved")


def formula_hz(r2, r6, c1, c2):
    """1/(2 pi sqrt(R2 R6 C1 C2))."""
    for name, value in (("R2", r2), ("R6", r6), ("C1", c1), ("C2", c2)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError("%s is %r, not a positive number" % (name, value))
    return 1 / (2 * math.pi * math.sqrt(r2 * r6 * c1 * c2))


def zero_crossings(frequency, loop):
    """Every 0 deg crossing of the phase of loop, and every step between neighbours too large to follow.

    A step over MAX_PHASE_STEP_DEG may have turned either way, so it is never read as a crossing.
    A passage through 180 deg, where loop changes sign, is no crossing either.
    """
    frequency, loop = checked(frequency, loop)
    start = np.degrees(np.angle(loop[:-1]))
    step = np.degrees(np.angle(loop[1:] / loop[:-1]))
    end = start + step
    followed = np.abs(step) <= MAX_PHASE_STEP_DEG

    found = []
    for index in np.flatnonzero(followed & ((start >= 0) != (end >= 0))):
        fraction = -start[index] / step[index]
        span = math.log(frequency[index + 1] / frequency[index])
        found.append(Crossing(float(frequency[index] * math.exp(fraction * span)), int(index), float(fraction),
                              bool(end[index] >= 0)))
    unresolved = [Step(float(frequency[index]), float(frequency[index + 1]), float(step[index]))
                  for index in np.flatnonzero(~followed)]
    return found, unresolved


def error_pct(crossing, formula):
    return 100 * abs(crossing / formula - 1)


def nearest_crossing(frequency, loop, formula, band_pct=BAND_PCT):
    """The 0 deg crossing nearest formula within the band, or None, with its error in percent.

    Without a crossing the error is the band's half-width. The sweep must span the band and hold
    at least MIN_BAND_POINTS points inside it.
    """
    frequency, loop = checked(frequency, loop)
    low, high = formula * (1 - band_pct / 100), formula * (1 + band_pct / 100)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError("the sweep runs from %g Hz to %g Hz and does not span the band of %g Hz to %g Hz"
                           % (frequency[0], frequency[-1], low, high))
    inside = int(np.count_nonzero((frequency >= low) & (frequency <= high)))
    if inside < MIN_BAND_POINTS:
        raise MeasureError("%d points between %g Hz and %g Hz, too few to follow the phase (at least %d)"
                           % (inside, low, high, MIN_BAND_POINTS))

    found, unresolved = zero_crossings(frequency, loop)
    found = [crossing for crossing in found if error_pct(crossing.frequency, formula) <= band_pct]
    unresolved = [step for step in unresolved if step.high >= low and step.low <= high]
    if not found:
        return Found(None, band_pct, found, unresolved)
    best = min(found, key=lambda crossing: (error_pct(crossing.frequency, formula), crossing.frequency))
    return Found(best.frequency, error_pct(best.frequency, formula), found, unresolved)


def integrator_lead(frequency, voltage, current, at):
    """Phase of voltage over current at the frequency at, in degrees, against -90 deg."""
    voltage, current = (np.asarray(values, dtype=complex) for values in (voltage, current))
    if voltage.shape != current.shape:
        raise MeasureError("voltage and current differ in shape: %s and %s" % (voltage.shape, current.shape))
    if np.any(current == 0):
        raise MeasureError("the capacitor current is zero at %g Hz" % np.asarray(frequency)[np.argmax(current == 0)])
    return wrap_degrees(math.degrees(cmath.phase(value_at(frequency, voltage / current, at))) + 90)


def measure(path, formula, names):
    sweep = read_ac(path)
    columns = {key: sweep.signal(name) for key, name in names.items()}
    found = nearest_crossing(sweep.frequency, columns["loop"], formula)
    lead1 = integrator_lead(sweep.frequency, columns["v01"], columns["i_r1"] - columns["i_r6"], formula)
    lead2 = integrator_lead(sweep.frequency, columns["v02"], columns["i_r2"], formula)
    return sweep, found, lead1, lead2


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.crossing",
        description="0 deg crossing of the loop opened at V03 against 1/(2 pi sqrt(R2 R6 C1 C2)), and the "
                    "leads of OTRA1 and OTRA2 at that frequency, from the wrdata file of an .ac sweep. Exits "
                    "with 1 when the phase does not cross 0 deg within %g %% and 2 on an input error." % BAND_PCT)
    parser.add_argument("file", help="wrdata file (wr_vecnames, wr_singlescale), looked for in $SIGNOFF_DIR "
                                     "when relative and not found here")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--formula-hz", type=float, help="formula frequency in Hz")
    source.add_argument("--elements", type=float, nargs=4, metavar=("R2", "R6", "C1", "C2"),
                         help="the drawn R2, R6, C1 and C2 in ohm and F")
    parser.add_argument("--loop", default="loop", help="column of T = V03 return / V test")
    parser.add_argument("--v01", default="v01")
    parser.add_argument("--v02", default="v02")
    parser.add_argument("--i-r1", default="i(vir1)", help="current of R1 into OTRA1's p input")
    parser.add_argument("--i-r6", default="i(vir6)", help="current of R6 into OTRA1's n input")
    parser.add_argument("--i-r2", default="i(vir2)", help="current of R2 into OTRA2's p input")
    arguments = parser.parse_args(argv)

    names = {"loop": arguments.loop, "v01": arguments.v01, "v02": arguments.v02,
             "i_r1": arguments.i_r1, "i_r6": arguments.i_r6, "i_r2": arguments.i_r2}
    try:
        if arguments.elements:
            formula = formula_hz(*arguments.elements)
        else:
            formula = arguments.formula_hz
            if not (math.isfinite(formula) and formula > 0):
                raise MeasureError("the formula frequency is %r, not a positive number" % formula)
        sweep, found, lead1, lead2 = measure(arguments.file, formula, names)
    except MeasureError as error:
        print("crossing: %s" % error, file=sys.stderr)
        return 2

    for step in found.unresolved:
        print("crossing: the phase turns by %.1f deg between %g Hz and %g Hz, too far to tell a 0 deg "
              "crossing from a sign flip, so none is read there" % (abs(step.degrees), step.low, step.high))
    if found.crossing is None:
        print("crossing: %s: the phase of %s has no 0 deg crossing between %g Hz and %g Hz, so the error "
              "is given as the band's half-width" % (sweep.path, arguments.loop, formula * (1 - BAND_PCT / 100),
                                                     formula * (1 + BAND_PCT / 100)))
    elif len(found.crossings) > 1:
        print("crossing: %d crossings in the band, at %s Hz, and the one nearest the formula is taken"
              % (len(found.crossings), ", ".join("%.6g" % crossing.frequency for crossing in found.crossings)))
    figure("crossing_hz", math.nan if found.crossing is None else found.crossing)
    figure("formula_hz", formula)
    figure("crossing_error_pct", found.error_pct)
    figure("lead1_deg", lead1)
    figure("lead2_deg", lead2)
    figure("ring_lead_deg", lead1 + lead2)
    return 1 if found.crossing is None else 0


if __name__ == "__main__":
    sys.exit(main())
