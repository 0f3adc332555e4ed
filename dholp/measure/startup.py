import argparse
import sys
from collections import namedtuple

import numpy as np

from dholp.measure.envelope import settling
from dholp.measure.waveform import MeasureError, checked, time_mean
from dholp.measure.wrdata import figure, read_wrdata

STARTUP_FRACTION = 0.9  # of the settled amplitude
AMPLITUDE_FLOOR = 0.3  # V, least settled amplitude of a live loop
STARTUP_LIMIT = 200e-6  # s
TAIL_FRACTION = 0.1  # end of the window that gives the settled amplitude

Startup = namedtuple("Startup", "seconds reached amplitude reason")


def half_cycle_peaks(time, values, centre):
    """Time and size of the largest excursion from centre between successive crossings of it.

    The record before the first crossing is left out, so the supply ramp is not taken
    for a swing.
    """
    side = values >= centre
    changes = np.flatnonzero(side[1:] != side[:-1]) + 1
    times, peaks = [], []
    for first, last in zip(changes, np.append(changes[1:], len(values))):
        excursion = np.abs(values[first:last] - centre)
        index = int(np.argmax(excursion))
        times.append(time[first + index])
        peaks.append(excursion[index])
    return np.array(times), np.array(peaks)


def settled_tail(time, values):
    """Amplitude at the end of the window, and the reason if it is no settled oscillation."""
    tail = time >= time[-1] - TAIL_FRACTION * (time[-1] - time[0])
    try:
        found = settling(time[tail], values[tail])
    except MeasureError as error:
        return 0.0, "no oscillation at the end of the window (%s)" % error
    if found.amplitude < AMPLITUDE_FLOOR:
        return found.amplitude, floor_reason(found.amplitude)
    if not found.settled:
        return found.amplitude, ("the envelope has not settled at the end of the window (%.4g %% in one cycle)"
                                 % found.change_pct)
    return found.amplitude, None


def floor_reason(amplitude):
    return "settled amplitude %.4g V is under the %g V floor" % (amplitude, AMPLITUDE_FLOOR)


def startup_time(time, values, amplitude=None):
    """Time from the start of the record until the envelope first reaches 90 % of the settled amplitude.

    The settled amplitude is measured at the end of the record unless it is given. A dead
    or weak loop, or one that never gets there, returns the window length with the reason.
    """
    time, values = checked(time, values)
    window = time[-1] - time[0]
    tail = time >= time[-1] - TAIL_FRACTION * window
    centre = time_mean(time[tail], values[tail])
    if amplitude is None:
        amplitude, reason = settled_tail(time, values)
    else:
        reason = floor_reason(amplitude) if amplitude < AMPLITUDE_FLOOR else None

    def failed(why):
        # A window inside the limit would print a passing number for a loop that failed.
        if window <= STARTUP_LIMIT:
            raise MeasureError("%s, and the %.4g us window is not longer than the %.4g us limit"
                               % (why, window * 1e6, STARTUP_LIMIT * 1e6))
        return Startup(window, False, amplitude, why)

    if reason:
        return failed(reason)

    target = STARTUP_FRACTION * amplitude
    times, peaks = half_cycle_peaks(time, values, centre)
    over = np.flatnonzero(peaks >= target)
    if len(over) == 0:
        return failed("the envelope never reaches %g %% of %.4g V" % (100 * STARTUP_FRACTION, amplitude))
    index = over[0]
    if index == 0:
        return Startup(times[0] - time[0], True, amplitude, None)
    fraction = (target - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
    reached = times[index - 1] + fraction * (times[index] - times[index - 1])
    return Startup(reached - time[0], True, amplitude, None)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.startup",
        description="Start-up time to 90 %% of the settled amplitude, from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--amplitude", type=float, help="settled amplitude in V, measured at the end if not given")
    parser.add_argument("--columns", nargs="+", help="names of the columns of a file without wr_vecnames")
    arguments = parser.parse_args(argv)

    try:
        waves = read_wrdata(arguments.file, arguments.columns or [arguments.signal])
        found = startup_time(waves.time, waves.signal(arguments.signal), arguments.amplitude)
    except MeasureError as error:
        print("startup: %s" % error, file=sys.stderr)
        return 2

    figure("startup_us", found.seconds * 1e6)
    figure("settled_amplitude_v", found.amplitude)
    if found.reason:
        print("startup: %s" % found.reason)
    return 0


if __name__ == "__main__":
    sys.exit(main())
