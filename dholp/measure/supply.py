import argparse
import math
import sys
from collections import namedtuple

from dholp.measure.envelope import require_settled
from dholp.measure.waveform import MeasureError, frequency_fft
from dholp.measure.wrdata import figure, read_wrdata

SUPPLIES = (3.0, 3.3, 3.6)  # V, low, nominal and high
SUPPLY_TOLERANCE = 1e-3  # V

Sensitivity = namedtuple("Sensitivity", "worst_pct_per_v endpoint_pct_per_v lower_pct_per_v upper_pct_per_v")


def supply_sensitivity(points):
    """Frequency slopes against supply, in percent of the nominal frequency per volt.

    points are (vdd, frequency) pairs at exactly the three supplies. The worst figure is the
    larger magnitude of the two half-range slopes, because an end-point slope hides a steep
    half and reads zero across a peak. Both halves are also returned with their signs.
    """
    found = {}
    for vdd, frequency in points:
        matches = [supply for supply in SUPPLIES if abs(vdd - supply) <= SUPPLY_TOLERANCE]
        if not matches:
            raise MeasureError("supply %g V is none of %s" % (vdd, ", ".join("%g V" % s for s in SUPPLIES)))
        if matches[0] in found:
            raise MeasureError("two frequencies at %g V" % matches[0])
        if not (frequency > 0 and math.isfinite(frequency)):
            raise MeasureError("frequency %r at %g V is not a positive number" % (frequency, vdd))
        found[matches[0]] = frequency
    missing = [supply for supply in SUPPLIES if supply not in found]
    if missing:
        raise MeasureError("no frequency at %s" % ", ".join("%g V" % supply for supply in missing))

    low, nominal, high = SUPPLIES
    scale = 100 / found[nominal]
    lower = scale * (found[nominal] - found[low]) / (nominal - low)
    upper = scale * (found[high] - found[nominal]) / (high - nominal)
    endpoint = scale * (found[high] - found[low]) / (high - low)
    return Sensitivity(max(abs(lower), abs(upper)), abs(endpoint), lower, upper)


def measured_frequency(text, signal, columns):
    """A frequency in Hz as written, or the settled FFT frequency of a signal in a wrdata file."""
    try:
        return float(text)
    except ValueError:
        pass
    waves = read_wrdata(text, columns or [signal])
    values = waves.signal(signal)
    require_settled(waves.time, values, "%s in %s" % (signal, waves.path))
    return frequency_fft(waves.time, values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.supply",
        description="Frequency sensitivity to supply from runs at 3.0, 3.3 and 3.6 V.")
    parser.add_argument("points", nargs=3, metavar="VDD=FILE",
                        help="supply and a wrdata file, or supply and a frequency in Hz")
    parser.add_argument("--signal", default="v02")
    parser.add_argument("--columns", nargs="+", help="names of the columns of files without wr_vecnames")
    arguments = parser.parse_args(argv)

    try:
        points = []
        for point in arguments.points:
            vdd, separator, source = point.partition("=")
            if not separator:
                raise MeasureError("%r is not VDD=FILE" % point)
            try:
                vdd = float(vdd)
            except ValueError:
                raise MeasureError("%r: supply %r is not a number" % (point, vdd)) from None
            points.append((vdd, measured_frequency(source, arguments.signal, arguments.columns)))
        found = supply_sensitivity(points)
    except MeasureError as error:
        print("supply: %s" % error, file=sys.stderr)
        return 2

    for vdd, frequency in sorted(points):
        figure("frequency_%dv%d_hz" % divmod(round(10 * vdd), 10), frequency)
    figure("fsens_pct_per_v", found.worst_pct_per_v)
    figure("fsens_endpoint_pct_per_v", found.endpoint_pct_per_v)
    return 0


if __name__ == "__main__":
    sys.exit(main())
