import argparse
import math
import sys
from collections import namedtuple

import numpy as np

from dholp.measure.otra import greatest, least, read_values
from dholp.measure.supply import SUPPLIES, supply_sensitivity
from dholp.measure.waveform import MeasureError, checked
from dholp.measure.wrdata import figure, read_wrdata

OUTPUTS = ("ibn1", "ibn2", "ibn3", "ibnl", "ibnv", "ibp1", "ibp2", "ibp3", "ibpl")
SUPPLY_LABELS = {("%.1f" % vdd).replace(".", "v"): vdd for vdd in SUPPLIES}  # 3v0, 3v3 and 3v6
SETTLED = 0.01  # of the settled current
LEAST_CURRENT = 0.5e-6  # A, below which an output counts as stopped
OFF_SUPPLY = 0.2  # V, under which every output must be stopped

# Each case's supply reaches its final value at this time, and the record must run on after it.
CASES = {"ramp_1us": 1e-6, "ramp_1ms": 1e-3, "dip": 72e-6}
RAMP = "ramp_1ms"  # the slow ramp, whose supply at settling is printed

Settling = namedtuple("Settling", "seconds settled")
Unpowered = namedtuple("Unpowered", "output current supply")


# CURRENTS

def output_currents(values):
    """{output: current in uA} of every output, each a live one."""
    currents = {}
    for output in OUTPUTS:
        name = output + "_ua"
        if name not in values:
            raise MeasureError("no %s in the operating point file" % name)
        if abs(values[name]) < LEAST_CURRENT * 1e6:
            raise MeasureError("%s is %.4g uA, a stopped output" % (name, values[name]))
        currents[output] = values[name]
    return currents


# SUPPLY

def supply_slopes(values):
    """{output: larger half-range slope in % of the 3.3 V current per V} from 'OUTPUT_3vN' values."""
    slopes = {}
    for output in OUTPUTS:
        points = []
        for label, vdd in SUPPLY_LABELS.items():
            name = "%s_%s" % (output, label)
            if name not in values:
                raise MeasureError("no %s in the supply file" % name)
            if abs(values[name]) < LEAST_CURRENT:
                raise MeasureError("%s is %.4g A, a stopped output" % (name, values[name]))
            points.append((vdd, abs(values[name])))
        slopes[output] = supply_sensitivity(points).worst_pct_per_v
    return slopes


# START-UP

def entry_time(time, current, settled):
    """Time from which current stays within SETTLED of settled, or None if the last sample is outside."""
    time, current = checked(time, current)
    if not math.isfinite(settled):
        raise MeasureError("settled current %r is not a finite number" % (settled,))
    if abs(settled) < LEAST_CURRENT:
        raise MeasureError("settled current %.4g A is under %.4g A, a stopped reference"
                           % (settled, LEAST_CURRENT))
    outside = np.flatnonzero(np.abs(current - settled) > SETTLED * abs(settled))
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1])


def settling_time(time, current, settled, ready):
    """Settling after the supply is ready at time ready (s); 0 for a current settled before then."""
    entered = entry_time(time, current, settled)
    if not time[0] <= ready < time[-1]:
        raise MeasureError("the supply settles at %.4g us, outside the %.4g to %.4g us record"
                           % (ready * 1e6, time[0] * 1e6, time[-1] * 1e6))
    if entered is None:
        return Settling(time[-1] - ready, False)
    return Settling(max(0.0, entered - ready), True)


def unpowered_current(time, supply, current):
    """Greatest current (A) while the supply is under OFF_SUPPLY, and the supply (V) at that sample."""
    time, supply = checked(time, supply)
    time, current = checked(time, current)
    off = np.flatnonzero(supply < OFF_SUPPLY)
    if len(off) == 0:
        raise MeasureError("the supply never falls under %g V, so the record shows no start from off" % OFF_SUPPLY)

    # The dip's fall ends with a reverse current out of the loads' decoupling that can pass
    # LEAST_CURRENT, so the greatest is taken with its sign and only current the output's own way counts.
    worst = off[np.argmax(current[off])]
    return float(current[worst]), float(supply[worst])


def startup(waves):
    """{case: Settling of its slowest output}, {case: Unpowered of its greatest output}, and the supply
    at which every output of the slow ramp had settled, or None if one never did."""
    found, unpowered = {}, {}
    for case, ready in CASES.items():
        supply = waves.signal("v(%s)" % case)
        results, currents = [], []
        for output in OUTPUTS:
            current = waves.signal("%s_%s" % (case, output))
            results.append(settling_time(waves.time, current, waves.signal("dc_" + output)[-1], ready))
            currents.append(Unpowered(output, *unpowered_current(waves.time, supply, current)))
        found[case] = max(results, key=lambda result: (not result.settled, result.seconds))
        unpowered[case] = max(currents, key=lambda entry: entry.current)
    entries = [entry_time(waves.time, waves.signal("%s_%s" % (RAMP, output)), waves.signal("dc_" + output)[-1])
               for output in OUTPUTS]
    if None in entries:
        return found, unpowered, None
    return found, unpowered, float(np.interp(max(entries), waves.time, waves.signal("v(%s)" % RAMP)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.bias",
        description="Supply slope and start-up of the bias generator from its bench's files.")
    parser.add_argument("operating", help="'name = value' file of every output in uA at the corner's supply")
    parser.add_argument("supply", help="'name = value' file of every output at 3.0, 3.3 and 3.6 V")
    parser.add_argument("tran", help="wrdata file of the start-up cases")
    arguments = parser.parse_args(argv)

    try:
        currents = output_currents(read_values(arguments.operating))
        least_output, least_current = least(currents)
        most_output, most_current = greatest(currents)
        slopes = supply_slopes(read_values(arguments.supply))
        columns = ["v(%s)" % case for case in CASES] + ["%s_%s" % (case, output) for case in ("dc",) + tuple(CASES)
                                                        for output in OUTPUTS]
        waves = read_wrdata(arguments.tran, columns)
        cases, unpowered, supply_on = startup(waves)
        worst_output, worst_slope = greatest(slopes)
    except MeasureError as error:
        print("bias: %s" % error, file=sys.stderr)
        return 2

    print("bias: least current at %s, most at %s" % (least_output, most_output))
    figure("least_ua", least_current)
    figure("most_ua", most_current)
    for output, slope in slopes.items():
        figure("slope_pct_per_v_" + output, slope)
    print("bias: steepest supply slope at %s" % worst_output)
    figure("slope_pct_per_v", worst_slope)
    for case, result in cases.items():
        figure("startup_us_" + case, result.seconds * 1e6)
        if not result.settled:
            print("bias: %s: an output is off its settled current at the end of the record" % case)
    for case, entry in unpowered.items():
        figure("unpowered_ua_" + case, entry.current * 1e6)
        if entry.current >= LEAST_CURRENT:
            print("bias: %s: %s carries %.4g uA at %.2f V supply, so the case never started from off"
                  % (case, entry.output, entry.current * 1e6, entry.supply))
    if supply_on is not None:
        figure("supply_on_v", supply_on)
    started = all(result.settled for result in cases.values()) and all(
        entry.current < LEAST_CURRENT for entry in unpowered.values())
    figure("started", 1.0 if started else 0.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
