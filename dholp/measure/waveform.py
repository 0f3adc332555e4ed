import math

import numpy as np

HARMONICS = range(2, 10)  # THD sums these against the fundamental
MIN_CYCLES = 3  # whole cycles that a frequency or an envelope needs
HYSTERESIS = 0.1  # of the half peak-to-peak, about the mean
FFT_POINTS = 4096  # fewest points of the uniform grid


class MeasureError(ValueError):
    """Input that a measurement can't decide on."""


def checked_axis(axis, values, name, kind, least, dtype=float):
    """An axis and its values as arrays: one dimension each of the same length, at least least
    points, finite, and the axis rising. name and kind label the axis and its points in errors."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if axis.ndim != 1 or axis.shape != values.shape:
        raise MeasureError("%s and values differ in shape: %s and %s" % (name, axis.shape, values.shape))
    if len(axis) < least:
        raise MeasureError("%d %s, too few to measure" % (len(axis), kind))
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError("%s or values hold a non-finite number" % name)
    if np.any(np.diff(axis) <= 0):
        raise MeasureError("%s does not increase at sample %d" % (name, np.argmax(np.diff(axis) <= 0) + 1))
    return axis, values


def checked(time, values):
    return checked_axis(time, values, "time", "samples", 3)


def time_mean(time, values):
    """Mean over time, which a variable time step does not bias."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def level_crossings(time, values, level, hysteresis=0.0):
    """Times at which values rise through level, interpolated between samples.

    With hysteresis h, a crossing counts only once the signal has been below level - h
    and then reaches level + h, and it is the last rise through level between the two.
    """
    below = np.flatnonzero(values < level - hysteresis)
    above = np.flatnonzero(values >= level + hysteresis)
    if len(below) == 0 or len(above) == 0:
        return np.empty(0)

    # ENTRIES INTO THE UPPER BAND
    events = np.concatenate([below, above])
    states = np.concatenate([np.zeros(len(below), bool), np.ones(len(above), bool)])
    order = np.argsort(events, kind="stable")
    events, states = events[order], states[order]
    entry = np.flatnonzero(states[1:] & ~states[:-1]) + 1
    starts, ends = events[entry - 1], events[entry]

    # LAST RISE THROUGH LEVEL IN EACH
    rises = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    last = np.searchsorted(rises, ends, side="left") - 1
    index = rises[last]
    if np.any(last < 0) or np.any(index < starts):
        raise MeasureError("a crossing of %g could not be placed" % level)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_level(time, values):
    """Mean of the signal, and the hysteresis about it."""
    level = time_mean(time, values)
    swing = (values.max() - values.min()) / 2
    if swing <= 0:
        raise MeasureError("the signal is flat")
    return level, HYSTERESIS * swing


def rising_crossings(time, values):
    """Rising crossings about the mean, with hysteresis against noise."""
    time, values = checked(time, values)
    return level_crossings(time, values, *crossing_level(time, values))


def whole_cycles(crossings, what):
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES:
        raise MeasureError("%s needs %d whole cycles, found %d" % (what, MIN_CYCLES, max(cycles, 0)))
    return cycles


# FREQUENCY

def frequency_crossings(time, values):
    """Whole cycles between the first and last rising crossing over their duration."""
    crossings = rising_crossings(time, values)
    cycles = whole_cycles(crossings, "a crossing count")
    return cycles / (crossings[-1] - crossings[0])


def frequency_fft(time, values):
    """Peak of a Hann-windowed spectrum, interpolated between bins."""
    time, values = checked(time, values)
    whole_cycles(rising_crossings(time, values), "an FFT frequency")

    points = max(FFT_POINTS, len(time))
    grid = np.linspace(time[0], time[-1], points)
    step = grid[1] - grid[0]
    uniform = np.interp(grid, time, values)
    uniform -= uniform.mean()
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(uniform * window))

    # The first two bins hold the window's image of the mean.
    peak = 2 + int(np.argmax(spectrum[2:-1]))
    lower, centre, upper = spectrum[peak - 1:peak + 2]
    # Exact three-bin offset for a Hann window.
    offset = 2 * (upper - lower) / (lower + 2 * centre + upper)
    return (peak + offset) / (points * step)


# FUNDAMENTAL AND HARMONICS

def harmonics(time, values, frequency, count=max(HARMONICS)):
    """Complex amplitudes of harmonics 0 to count over the last whole cycles at frequency.

    The phase of each is that of a cosine with time measured from the start of those cycles.
    """
    time, values = checked(time, values)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError("frequency %r is not a positive number" % frequency)
    cycles = int(math.floor((time[-1] - time[0]) * frequency * (1 + 1e-12)))
    if cycles < 1:
        raise MeasureError("the record holds less than one cycle at %g Hz" % frequency)
    samples_per_cycle = (len(time) - 1) / ((time[-1] - time[0]) * frequency)
    if samples_per_cycle < 2 * count + 2:
        raise MeasureError("%.1f samples per cycle can't resolve harmonic %d" % (samples_per_cycle, count))

    # The harmonics are fitted to the samples, weighted by the time each stands for, because
    # linear resampling loses about 0.2 % of the ninth harmonic even at 400 samples per cycle.
    start = time[-1] - cycles / frequency
    kept = time >= start - 1e-9 / frequency
    moment, signal = time[kept] - start, values[kept]
    spacing = np.diff(moment)
    weights = np.sqrt(np.concatenate([[spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]]]) / 2)
    angle = 2 * math.pi * frequency * moment
    basis = [np.ones(len(moment))]
    for order in range(1, count + 1):
        basis += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(basis)
    fit = np.linalg.lstsq(basis * weights[:, None], signal * weights, rcond=None)[0]
    return np.concatenate([[fit[0]], fit[1::2] - 1j * fit[2::2]])


def thd(time, values, frequency=None):
    """Harmonics 2 to 9 against the fundamental, in percent."""
    if frequency is None:
        frequency = frequency_fft(time, values)
    amplitudes = np.abs(harmonics(time, values, frequency))
    if amplitudes[1] <= 0:
        raise MeasureError("no fundamental at %g Hz" % frequency)
    return 100 * math.sqrt(sum(amplitudes[order] ** 2 for order in HARMONICS)) / amplitudes[1]


def wrap_degrees(angle):
    """Angle in degrees wrapped to (-180, 180]."""
    return -((180.0 - angle) % 360.0 - 180.0)


def phase(time, first, second, frequency):
    """Fundamental phase of first relative to second, in degrees, positive when first leads."""
    one = harmonics(time, first, frequency, 1)[1]
    other = harmonics(time, second, frequency, 1)[1]
    if abs(one) == 0 or abs(other) == 0:
        raise MeasureError("no fundamental at %g Hz" % frequency)
    return wrap_degrees(math.degrees(np.angle(one) - np.angle(other)))
