import math
from collections import namedtuple

import numpy as np

from dholp.measure.waveform import (MeasureError, checked, crossing_level, level_crossings, rising_crossings, time_mean,
                                    whole_cycles)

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


def half_cycle_amplitudes(time, values):
    """Amplitude of every half cycle between successive crossings of the mean, in time order.

    Each is the mean of |v - mean| over its half cycle times pi/2, which is the peak of a
    sine. The mean is taken over whole cycles only, because the part cycle at the end of a
    record offsets it, and an offset of 1 % of the amplitude misreads a step by 1 % of its size.
    """
    time, values = checked(time, values)
    level, hysteresis = crossing_level(time, values)
    rises = level_crossings(time, values, level, hysteresis)
    whole_cycles(rises, "an envelope")
    kept = (time >= rises[0]) & (time <= rises[-1])
    level = time_mean(time[kept], values[kept])

    rises = level_crossings(time, values, level, hysteresis)
    falls = level_crossings(time, -values, -level, hysteresis)
    crossings = np.sort(np.concatenate([rises, falls]))
    bounds = np.searchsorted(time, crossings)
    amplitudes = []
    for start, stop, first, last in zip(crossings[:-1], crossings[1:], bounds[:-1], bounds[1:]):
        moments = np.concatenate([[start], time[first:last], [stop]])
        excursion = np.abs(np.concatenate([[0.0], values[first:last] - level, [0.0]]))
        area = np.sum((excursion[1:] + excursion[:-1]) * np.diff(moments)) / 2
        amplitudes.append(math.pi / 2 * area / (stop - start))
    return np.array(amplitudes)


def settling(time, values):
    """Largest change of the amplitude over one cycle, in percent, and the verdict.

    Every half-cycle amplitude is compared with the one a cycle later. A step in amplitude
    lies inside one half cycle at most, so the half cycles before and after it show it in
    full wherever in the cycle it lies. One amplitude a cycle would split a step in mid-cycle
    into two changes of half its size. A step needs a whole half cycle on each side, so one
    within the first or last half cycle of the record shows only in part.
    """
    _, amplitudes = envelope(time, values)
    if np.any(amplitudes <= 0):
        raise MeasureError("a cycle has no amplitude")
    halves = half_cycle_amplitudes(time, values)
    if np.any(halves <= 0):
        raise MeasureError("a half cycle has no amplitude")
    changes = 100 * (halves[2:] / halves[:-2] - 1)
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
