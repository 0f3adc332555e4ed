import argparse
import math
import re
import sys

import numpy as np

from dholp.measure.ac import read_ac, unity_crossings, value_at
from dholp.measure.envelope import require_settled
from dholp.measure.waveform import MeasureError, harmonics, thd
from dholp.measure.wrdata import bare, figure, read_text, read_wrdata

POSITIONS = ("otra1_code0", "otra1_code15", "otra2", "otra3")

INTEGRATOR_R = 80e3
INTEGRATOR_C = 2e-12
INTEGRATOR_HZ = 1 / (2 * math.pi * INTEGRATOR_R * INTEGRATOR_C)  # 994.72 kHz
PHASE_HZ = 1e6  # where the lead is read

THD_HZ = 1e6
THD_PEAK_V = 0.75  # fundamental at OUT that the drive is set for
THD_HIGH_PEAK_V = 0.86  # V01 at code 0, 1.5 times V02's upper limit of 0.575 V
THD_PEAK_TOLERANCE = 0.05  # beyond this the drive missed and the THD is not the one asked for
THD_CASES = {position: THD_PEAK_V for position in POSITIONS}  # case: its peak at OUT
THD_CASES["otra1_code0_high"] = THD_HIGH_PEAK_V
THD_START_S = 15e-6  # the drive ramps up over 5 us, and the record runs to 30 us

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# PICKERS

def finite(values):
    if not values:
        raise MeasureError("no values to pick from")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError("%s is %r, not a finite number" % (name, value))
    return values


def least(values):
    """(name, value) of the least value."""
    name = min(finite(values), key=lambda key: values[key])
    return name, values[name]


def greatest(values):
    """(name, value) of the greatest value."""
    name = max(finite(values), key=lambda key: values[key])
    return name, values[name]


def largest_magnitude(values):
    """(name, |value|) of the value furthest from zero."""
    name = max(finite(values), key=lambda key: abs(values[key]))
    return name, abs(values[name])


# INPUT

def read_values(path):
    """{name: number} of a file of 'name = number' lines, as ngspice's print writes them."""
    path, text = read_text(path)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise MeasureError("%s, line %d: not a 'name = number' line: %r" % (path, number, line))
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError("%s, line %d: %s is not a number" % (path, number, match[2])) from None
        if not math.isfinite(value):
            raise MeasureError("%s, line %d: %s is %s" % (path, number, name, match[2]))
        if name in found:
            raise MeasureError("%s, line %d: %s is repeated" % (path, number, name))
        found[name] = value
    if not found:
        raise MeasureError("%s: empty" % path)
    return found


def per_position(values, quantity, positions, source):
    """{position: value} of one quantity, which every position must have."""
    missing = [position for position in positions if "%s_%s" % (quantity, position) not in values]
    if missing:
        raise MeasureError("%s: no %s for %s" % (source, quantity, ", ".join(missing)))
    return {position: values["%s_%s" % (quantity, position)] for position in positions}


def print_each(quantity, values):
    for position, value in values.items():
        figure("%s_%s" % (quantity, position), value)


# BENCHES
# Each returns {quantity: {position: value}} to print, and {quantity: (position, worst)}.

def single(files):
    if len(files) != 1:
        raise MeasureError("one file expected, %d given" % len(files))
    return files[0]


def dc_figures(files, positions):
    values = {}
    for path in files:
        values.update(read_values(path))
    source = " and ".join(str(path) for path in files)
    each = {quantity: per_position(values, quantity, positions, source)
            for quantity in ("r0_mohm", "vinp_mv", "vinn_mv", "idd_ua", "ios_na")}
    inputs = {"inp_" + position: value for position, value in each["vinp_mv"].items()}
    inputs.update({"inn_" + position: value for position, value in each["vinn_mv"].items()})
    return each, {"r0_mohm": least(each["r0_mohm"]), "vin_mv": largest_magnitude(inputs),
                  "idd_ua": greatest(each["idd_ua"]), "ios_na": largest_magnitude(each["ios_na"])}


def zin_figures(files, positions):
    path = single(files)
    values = read_values(path)
    each = {quantity: per_position(values, quantity, positions, path) for quantity in ("zp_ohm", "zn_ohm")}
    impedances = {"inp_" + position: value for position, value in each["zp_ohm"].items()}
    impedances.update({"inn_" + position: value for position, value in each["zn_ohm"].items()})
    return each, {"zin_ohm": greatest(impedances)}


def integrator(frequency, response):
    """Unity-gain frequency error against 1/(2 pi R C) in percent, and the lead at 1 MHz in degrees."""
    found = unity_crossings(frequency, response)
    if len(found) != 1 or found[0].rising:
        raise MeasureError("the gain crosses 1 at %s, where one falling crossing is expected"
                           % (", ".join("%.6g Hz" % crossing.frequency for crossing in found) or "no frequency"))
    error = 100 * (found[0].frequency / INTEGRATOR_HZ - 1)
    lead = math.degrees(np.angle(value_at(frequency, response, PHASE_HZ))) + 90.0
    return error, lead


def int_figures(files, positions):
    path = single(files)
    sweep = read_ac(path)
    errors, leads = {}, {}
    for position in positions:
        try:
            errors[position], leads[position] = integrator(sweep.frequency, sweep.signal("h_" + position))
        except MeasureError as error:
            raise MeasureError("%s: %s" % (position, error)) from None
    return ({"error_pct": errors, "lead_deg": leads},
            {"error_pct": largest_magnitude(errors), "lead_low_deg": least(leads), "lead_high_deg": greatest(leads)})


def gain_figures(files, positions):
    path = single(files)
    values = read_values(path)
    each = {quantity: per_position(values, quantity, positions, path)
            for quantity in ("gain_diff_pct", "gain_diff_10hz_pct")}
    return each, {quantity: largest_magnitude(found) for quantity, found in each.items()}


def midpoint(time, values, frequency=THD_HZ):
    """The parabola through the means of the record's whole cycles, at every sample."""
    period = 1 / frequency
    cycles = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if cycles < 3:
        raise MeasureError("the record holds %d whole cycles, too few to follow its midpoint" % cycles)
    centres, means = [], []
    for cycle in range(cycles):
        start = time[0] + cycle * period
        inside = (time >= start) & (time < start + period)
        centres.append(start + period / 2)
        means.append(np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside]))
    middle, span = time.mean(), np.ptp(time)
    fit = np.polyfit((np.array(centres) - middle) / span, means, 2)
    return np.polyval(fit, (time - middle) / span)


def distortion(time, values, name, target=THD_PEAK_V):
    """THD in percent and fundamental peak of a settled record at THD_HZ, driven for target volts peak.

    The drift of the midpoint is taken out first: a parabola through the mean of each whole cycle.
    The DC servo of the bench resonates near 3.6 kHz with the 2 pF, and even-order distortion starts
    it, so the midpoint moves by a few mV a cycle; that is neither distortion nor a change of
    amplitude.
    """
    values = values - midpoint(time, values)
    require_settled(time, values, name)
    peak = abs(harmonics(time, values, THD_HZ, 1)[1])
    if abs(peak / target - 1) > THD_PEAK_TOLERANCE:
        raise MeasureError("%s: the fundamental is %.4g V peak, not %g V within %g %%"
                           % (name, peak, target, 100 * THD_PEAK_TOLERANCE))
    return thd(time, values, THD_HZ), peak


def thd_figures(files, cases):
    """THD and peak of each case, from the column out_CASE that exactly one of the files holds."""
    unknown = [case for case in cases if case not in THD_CASES]
    if unknown:
        raise MeasureError("no THD case %s (cases: %s)" % (", ".join(unknown), ", ".join(THD_CASES)))
    records = []
    for path in files:
        waves = read_wrdata(path)
        kept = waves.time >= THD_START_S
        if kept.sum() < 3:
            raise MeasureError("%s: no record after %g s" % (path, THD_START_S))
        records.append((waves, kept))

    distortions, peaks = {}, {}
    for case in cases:
        name = "out_" + case
        holders = [(waves, kept) for waves, kept in records if name in map(bare, waves.columns)]
        if len(holders) != 1:
            raise MeasureError("%s in %s of %s" % (name, "none" if not holders else "more than one",
                                                   " and ".join(str(path) for path in files)))
        waves, kept = holders[0]
        distortions[case], peaks[case] = distortion(waves.time[kept], waves.signal(name)[kept], name,
                                                    THD_CASES[case])
    return {"thd_pct": distortions, "peak_v": peaks}, {"thd_pct": greatest(distortions)}


BENCHES = {"dc": dc_figures, "zin": zin_figures, "int": int_figures, "gain": gain_figures, "thd": thd_figures}
DEFAULT_POSITIONS = {"thd": tuple(THD_CASES)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.otra",
        description="Figures of an OTRA bench from the files its deck writes: each position's, then the worst. "
                    "Exits with 2 on an input error or a failed measurement.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("files", nargs="+", help="files of the deck, looked for in $SIGNOFF_DIR when relative")
    parser.add_argument("--positions", nargs="+", help="positions, or the cases of thd")
    arguments = parser.parse_args(argv)
    positions = arguments.positions or DEFAULT_POSITIONS.get(arguments.bench, POSITIONS)

    try:
        each, worst = BENCHES[arguments.bench](arguments.files, positions)
    except MeasureError as error:
        print("otra %s: %s" % (arguments.bench, error), file=sys.stderr)
        return 2

    for quantity, values in each.items():
        print_each(quantity, values)
    for quantity, (position, value) in worst.items():
        print("otra %s: %s from %s" % (arguments.bench, quantity, position))
        figure(quantity, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
