"""The worked example of Section 3.5 with behavioural OTRAs, against the loop analysis."""

import argparse
import math
import sys

import numpy as np

from dholp.measure.envelope import settling
from dholp.measure.growth import growth_rate
from dholp.measure.osc import measure
from dholp.measure.waveform import MeasureError
from dholp.measure.wrdata import read_wrdata
from dholp.osc import bench
from dholp.osc.analysis import Elements, Otra, loop_poles, oscillation
from dholp.osc.bench import BenchError

DECK = "worked_example.sp"
INCLUDES = ("otra_behavioural.inc",)
DATA = "worked_example.data"

RECOMPUTED_HZ = 318.3e3  # equation 3.6 with the stated values, the reference
PUBLISHED_HZ = 318.47e3  # printed, never asserted
PUBLISHED_SIMULATED_HZ = 300e3  # printed, never asserted

SMALL_SIGNAL_V = (10e-3, 100e-3)  # V02 envelope of the small-signal phase
SETTLED_FROM = 0.4e-3  # s
FREQUENCY_TOLERANCE_PCT = 0.5
GROWTH_TOLERANCE_PCT = 3.0


# DECK PARAMETERS

def deck_parameters(deck=bench.BENCH / DECK):
    return bench.deck_parameters(deck)


def model(parameters):
    """Elements and OTRA model of the deck, as the analysis takes them."""
    try:
        elements = Elements(r1=parameters["r1"], r2=parameters["r2"], r3=parameters["r3"], r4=parameters["r4"],
                            r5=parameters["r5"], r6=parameters["r6"],
                            c1=parameters["c"], c2=parameters["c"], c3=parameters["c"])
        otra = Otra(r0=parameters["r0"], cp=parameters["cp"], rin=parameters["rin"], pole_hz=parameters["fp"])
    except KeyError as missing:
        raise BenchError("the deck gives no .param %s" % missing)
    return elements, otra


# SIMULATION

def simulate(folder):
    return bench.simulate(folder, DECK, INCLUDES, DATA)


# SMALL-SIGNAL PHASE

def small_signal(time, values, band=SMALL_SIGNAL_V):
    """Growth rate (1/s) and frequency (Hz) of the cycles whose envelope lies inside band (V)."""
    low, high = band
    amplitude = np.abs(values)
    inside = np.nonzero(amplitude >= low)[0]
    if inside.size == 0:
        raise BenchError("the signal never reaches %g V" % low)
    first = inside[0]
    beyond = np.nonzero(amplitude[first:] > high)[0]
    if beyond.size == 0:
        raise BenchError("the signal never grows past %g V" % high)
    stop = first + beyond[0]
    time, values = time[first:stop], values[first:stop]

    # The loop is centred on 0 V.
    try:
        found = growth_rate(time, values, 0.0)
    except MeasureError as error:
        raise BenchError("small-signal phase between %g V and %g V: %s" % (low, high, error))
    return found.sigma, found.frequency, found.cycles


# REPORT

def figures(data, parameters):
    waves = read_wrdata(data)
    growth, frequency, cycles = small_signal(waves.time, waves.signal("v02"))
    sigma, f = oscillation(loop_poles(*model(parameters)))

    found = [
        ("analysis_f_hz", f),
        ("analysis_sigma_per_s", sigma),
        ("small_signal_f_hz", frequency),
        ("small_signal_sigma_per_s", growth),
        ("small_signal_cycles", cycles),
        ("small_signal_f_error_pct", 100 * (frequency / f - 1)),
        ("small_signal_sigma_error_pct", 100 * (growth / sigma - 1)),
    ]
    settled, _, _ = measure(waves, ["v01", "v02"], "v02", start=SETTLED_FROM)
    found += [("settled_" + name, value) for name, value in settled]
    kept = waves.time >= SETTLED_FROM
    for name in ("v01", "v02"):
        found.append(("settled_%s_amplitude_v" % name, settling(waves.time[kept], waves.signal(name)[kept]).amplitude))
    settled = dict(settled)
    found += [
        ("formula_f_hz", 1 / (2 * math.pi * math.sqrt(parameters["r2"] * parameters["r6"]) * parameters["c"])),
        ("recomputed_hz", RECOMPUTED_HZ),
        ("settled_against_recomputed_pct", 100 * (settled["frequency_hz"] / RECOMPUTED_HZ - 1)),
        ("published_hz", PUBLISHED_HZ),
        ("published_simulated_hz", PUBLISHED_SIMULATED_HZ),
    ]
    return found


def verdict(found):
    """Problems with the small-signal comparison, as lines; none means it agrees."""
    values = dict(found)
    problems = []
    if not abs(values["small_signal_f_error_pct"]) <= FREQUENCY_TOLERANCE_PCT:
        problems.append("small-signal frequency is %.3f %% from the analysis, beyond %g %%"
                        % (values["small_signal_f_error_pct"], FREQUENCY_TOLERANCE_PCT))
    if not abs(values["small_signal_sigma_error_pct"]) <= GROWTH_TOLERANCE_PCT:
        problems.append("small-signal growth rate is %.2f %% from the analysis, beyond %g %%"
                        % (values["small_signal_sigma_error_pct"], GROWTH_TOLERANCE_PCT))
    if values["settled_settled"] != 1:
        problems.append("the oscillation has not settled after %g s" % SETTLED_FROM)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.osc.worked_example",
                                     description="Runs the worked example and compares it with the loop analysis.")
    parser.add_argument("--folder", default="build/worked_example")
    arguments = parser.parse_args(argv)
    return bench.report("worked example", lambda: figures(simulate(arguments.folder), deck_parameters()), verdict)


if __name__ == "__main__":
    sys.exit(main())
