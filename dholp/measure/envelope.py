from collections import namedtuple

import numpy as np

from dholp.measure.waveform import MeasureError, checked, rising_crossings, whole_cycles

SETTLED_CHANGE_PCT = 0.1  # largest envelope change per cycle that counts as settled

Settling = namedtuple("Settling", "settled change_pct cycles amplitude")


class UnsettledError(MeasureError):
    """An envelope that grows or decays over the measurement window."""


def refined_peak(time, values, index):
    """Vertex of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(values) - 1:
        return values[index]
    t0, t1, t2 = time[index - 1:index + 2] - time[index]
    v0, v1, v2 = values[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a == 0:
        return values[index]
    vertex = v1 - b * b / (4 * a)
    # Keep the sample where the parabola's vertex lies outside its neighbours.
    if not t0 <= -b / (2 * a) <= t2:
        return values[index]
    return vertex


def envelope(time, values):
    """Times and amplitudes of every whole cycle, half the peak-to-peak within it.

    Cycles run between rising crossings of the mean, and the peaks are refined by a
    parabola through the highest and lowest samples.
    """
    time, values = checked(time, values)
    crossings = rising_crossings(time, values)
    whole_cycles(crossings, "an envelope")
    bounds = np.searchsorted(time, crossings)

    middles, amplitudes = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 3:
            raise MeasureError("a cycle near %.6g s has %d samples" % (time[first], last - first))
        top = first + int(np.argmax(values[first:last]))
        bottom = first + int(np.argmin(values[first:last]))
        high = refined_peak(time, values, top)
        low = -refined_peak(time, -values, bottom)
        middles.append((time[first] + time[last - 1]) / 2)
        amplitudes.append((high - low) / 2)
    return np.array(middles), np.array(amplitudes)


def settling(time, values):
    """Largest change of the envelope from one cycle to the next, in percent, and the verdict."""
    _, amplitudes = envelope(time, values)
    if np.any(amplitudes <= 0):
        raise MeasureError("a cycle has no amplitude")
    changes = 100 * (amplitudes[1:] / amplitudes[:-1] - 1)
    worst = float(changes[np.argmax(np.abs(changes))])
    return Settling(abs(worst) < SETTLED_CHANGE_PCT, worst, len(amplitudes), float(amplitudes.mean()))


def require_settled(time, values, name="the signal"):
    """The settling of a signal, or an UnsettledError that says how it moves."""
    found = settling(time, values)
    if not found.settled:
        trend = "grows" if found.change_pct > 0 else "decays"
        raise UnsettledError("%s is not settled: its envelope %s by %.4g %% in one cycle (limit %g %%)"
                             % (name, trend, abs(found.change_pct), SETTLED_CHANGE_PCT))
    return found
