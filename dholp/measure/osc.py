import argparse
import math
import re
import sys

from dholp.measure.envelope import settling
from dholp.measure.waveform import MeasureError, checked, frequency_crossings, frequency_fft, phase, thd, wrap_degrees
from dholp.measure.wrdata import bare, figure, read_wrdata

QUADRATURE_DEG = 90.0  # phase of the first signal against the reference


def label(name):
    return re.sub(r"\W+", "_", bare(name)).strip("_")


def window(time, start):
    if start is None:
        return slice(None)
    kept = time >= start
    if kept.sum() < 3:
        raise MeasureError("no record after %g s" % start)
    return kept


def measure(waves, signals, reference, start=None, expected=QUADRATURE_DEG):
    """Figures of a settled oscillation, as (name, value) pairs, and the worst settling.

    Where a signal has not settled, every figure but the settling ones is nan.
    """
    kept = window(waves.time, start)
    time = waves.time[kept]
    traces = {name: checked(time, waves.signal(name)[kept])[1] for name in signals}

    # SETTLING
    settlings = {name: settling(time, values) for name, values in traces.items()}
    worst_name = max(settlings, key=lambda name: abs(settlings[name].change_pct))
    worst = settlings[worst_name]
    settled = all(found.settled for found in settlings.values())

    # FREQUENCY, THD AND PHASE
    names = ["frequency_hz", "frequency_crossings_hz", "freq_methods_pct", "thd_pct"]
    names += ["thd_%s_pct" % label(name) for name in signals]
    others = [name for name in signals if bare(name) != bare(reference)]
    if others:
        names += ["phase_deg", "phase_error_deg"]
    if settled:
        by_fft = frequency_fft(time, traces[reference])
        by_crossings = frequency_crossings(time, traces[reference])
        values = [by_fft, by_crossings, 100 * abs(by_fft - by_crossings) / by_crossings]
        values.append(thd(time, traces[reference], by_fft))
        values += [thd(time, traces[name], by_fft) for name in signals]
        if others:
            angle = phase(time, traces[others[0]], traces[reference], by_fft)
            values += [angle, abs(wrap_degrees(angle - expected))]
    else:
        values = [math.nan] * len(names)

    figures = list(zip(names, values))
    figures += [("settled", 1 if settled else 0), ("envelope_change_pct", abs(worst.change_pct))]
    return figures, worst_name, worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.osc",
        description="Frequency, THD, phase and settling of an oscillation in an ngspice wrdata file. "
                    "Exits with 1 on an unsettled envelope and 2 on an input error.")
    parser.add_argument("file", help="wrdata file, looked for in $SIGNOFF_DIR when relative and not found here")
    parser.add_argument("--signals", nargs="+", required=True)
    parser.add_argument("--reference", help="signal for frequency, THD and phase (default: the last of --signals)")
    parser.add_argument("--columns", nargs="+", help="names of the columns of a file without wr_vecnames")
    parser.add_argument("--start", type=float, help="leave out the record before this time, in s")
    parser.add_argument("--phase", type=float, default=QUADRATURE_DEG,
                        help="expected phase of the first signal against the reference, in degrees")
    arguments = parser.parse_args(argv)

    signals = list(arguments.signals)
    reference = arguments.reference or signals[-1]
    if bare(reference) not in [bare(name) for name in signals]:
        signals.append(reference)
    try:
        waves = read_wrdata(arguments.file, arguments.columns or signals)
        figures, worst_name, worst = measure(waves, signals, reference, arguments.start, arguments.phase)
    except MeasureError as error:
        print("osc: %s" % error, file=sys.stderr)
        return 2

    for name, value in figures:
        figure(name, value)
    if not worst.settled:
        trend = "grows" if worst.change_pct > 0 else "decays"
        print("osc: %s: %s is not settled, its envelope %s by %.4g %% in one cycle"
              % (waves.path, worst_name, trend, abs(worst.change_pct)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
