import argparse
import sys
from collections import namedtuple

import numpy as np

from dholp.measure.otra import read_values
from dholp.measure.waveform import MeasureError
from dholp.measure.wrdata import figure, read_wrdata

RESISTORS = ("r1", "r3", "r4", "r5", "r6")
SWEEPS = ("free", "pinned", "saturated")
LEAST_OFFSET = 0.02  # V from VMID, under which the ratio is 0/0
LARGEST_STEP = 0.02  # V between sweep points
RAIL_TOLERANCE = 0.05  # V, how close the sweep must come to each rail
HOLD_TOLERANCE = 1e-3  # V, the saturated copy's hold node against 0 V
MEAN_TOLERANCE = 1e-3  # V, the pinned copy's mean against its VMID
FIRED_HOLD = 0.1  # V, under which the pinned copy's hold node must fall at the top of the sweep

Worst = namedtuple("Worst", "ratio v02 vmid current")


# ELEMENT VALUES

def latch_conductance(values):
    """g3 g6/g1 + g4 - g5 in S from {'rN_ohm': ohms}."""
    conductance = {}
    for resistor in RESISTORS:
        name = resistor + "_ohm"
        if name not in values:
            raise MeasureError("no %s in the resistor file" % name)
        if values[name] <= 0:
            raise MeasureError("%s is %.6g, not a positive resistance" % (name, values[name]))
        conductance[resistor] = 1 / values[name]
    g_latch = conductance["r3"] * conductance["r6"] / conductance["r1"] + conductance["r4"] - conductance["r5"]
    if g_latch <= 0:
        raise MeasureError("g3 g6/g1 + g4 - g5 is %.6g uS, so no limiter current is safe" % (g_latch * 1e6))
    return g_latch


# SWEEP

def checked_sweep(v02, vmid, path):
    step = float(np.max(np.diff(v02)))
    if step > LARGEST_STEP * (1 + 1e-9):
        raise MeasureError("%s: a step of %.4g mV, over %g mV" % (path, step * 1e3, LARGEST_STEP * 1e3))
    if v02[0] > RAIL_TOLERANCE or v02[-1] < 2 * vmid[-1] - RAIL_TOLERANCE:
        raise MeasureError("%s: V02 runs from %.4g V to %.4g V, not rail to rail about VMID = %.4g V"
                           % (path, v02[0], v02[-1], vmid[-1]))


def worst_ratio(v02, vmid, current, g_latch):
    """Worst of |I_lim| / (G_latch |V02 - VMID|) over the points at least LEAST_OFFSET from VMID."""
    offset = np.abs(v02 - vmid)
    counted = np.flatnonzero(offset >= LEAST_OFFSET)
    if len(counted) == 0:
        raise MeasureError("no point of the sweep lies %g mV or more from VMID" % (LEAST_OFFSET * 1e3))
    ratios = np.abs(current[counted]) / (g_latch * offset[counted])
    index = counted[int(np.argmax(ratios))]
    return Worst(float(np.max(ratios)), float(v02[index]), float(vmid[index]), float(current[index]))


def sweeps(path, g_latch):
    """{sweep: Worst} from the wrdata file of the three sweeps."""
    waves = read_wrdata(path)
    v02 = waves.signal("v(in)")
    hold = waves.signal("hold_saturated")
    if np.max(np.abs(hold)) > HOLD_TOLERANCE:
        raise MeasureError("%s: the saturated copy's hold node reaches %.4g V, so it is not held at 0 V"
                           % (path, float(np.max(np.abs(hold)))))
    vmid = waves.signal("vmid_pinned")
    mean = waves.signal("mean_pinned")
    if np.max(np.abs(mean - vmid)) > MEAN_TOLERANCE:
        raise MeasureError("%s: the pinned copy's mean is up to %.4g mV from its VMID, so it is not held there"
                           % (path, float(np.max(np.abs(mean - vmid))) * 1e3))
    # Without a pull-down at the top of the sweep the pinned copy would only repeat the free one.
    fired = waves.signal("hold_pinned")[-1]
    if fired > FIRED_HOLD:
        raise MeasureError("%s: the pinned copy's hold node ends at %.4g V, over %g V, so its detector never fired"
                           % (path, fired, FIRED_HOLD))
    found = {}
    for sweep in SWEEPS:
        vmid = waves.signal("vmid_" + sweep)
        checked_sweep(v02, vmid, path)
        found[sweep] = worst_ratio(v02, vmid, waves.signal("ilim_" + sweep), g_latch)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.limiter",
        description="The limiter's current against the latch bound from its bench's files.")
    parser.add_argument("resistors", help="'rN_ohm = value' file of R1, R3, R4, R5 and R6")
    parser.add_argument("sweep", help="wrdata file of V02, VMID and the limiter's current, free, pinned and saturated")
    arguments = parser.parse_args(argv)

    try:
        g_latch = latch_conductance(read_values(arguments.resistors))
        found = sweeps(arguments.sweep, g_latch)
    except MeasureError as error:
        print("limiter: %s" % error, file=sys.stderr)
        return 2

    worst_sweep = max(SWEEPS, key=lambda sweep: found[sweep].ratio)
    worst = found[worst_sweep]
    print("limiter: worst with the detector %s, %.4g uA at V02 = %.4g V, VMID = %.4g V"
          % (worst_sweep, worst.current * 1e6, worst.v02, worst.vmid))
    figure("g_latch_us", g_latch * 1e6)
    for sweep in SWEEPS:
        figure("latch_ratio_" + sweep, found[sweep].ratio)
        figure("latch_v02_v_" + sweep, found[sweep].v02)
    figure("latch_ratio", worst.ratio)
    figure("latch_v02_v", worst.v02)
    return 0


if __name__ == "__main__":
    sys.exit(main())
