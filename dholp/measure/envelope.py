import math
from collections import namedtuple

import numpy as np

from dholp.measure.waveform import (HARMONICS, MeasureError, checked, crossing_level, level_crossings, rising_crossings,
                                    time_mean, whole_cycles)

SETTLED_CHANGE_PCT = 0.1  # largest envelope change per cycle that counts as settled
FIT_SAMPLES = 8  # fewest samples of a half cycle for the fit of its sine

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


def periodic_basis(moment, omega, start):
    """An offset and harmonics 1 to the highest of HARMONICS, cosine and sine, from start."""
    columns = [np.ones(len(moment))]
    for order in range(1, max(HARMONICS) + 1):
        angle = order * omega * (moment - start)
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def periodic_part(time, values, omega, start, stop):
    """The offset and harmonics 2 and up of a periodic fit at omega over start to stop, at every sample.

    They are fitted by least squares over whole cycles, where they are orthogonal to the
    fundamental, and taken off before each half cycle is fitted. Over a half cycle a harmonic
    projects onto the fundamental by an amount that moves with the placement of the samples,
    and an offset fitted there with the sine would let a step inside it read beyond both of
    its sides.
    """
    kept = (time >= start) & (time <= stop)
    moment = time[kept]
    weights = np.sqrt(sample_spans(moment, start, stop))
    basis = periodic_basis(moment, omega, start)
    # A fundamental whose amplitude changes linearly keeps a growing or decaying sine out of the offset.
    ramp = (moment - (start + stop) / 2) / (stop - start)
    drift = np.column_stack([ramp * basis[:, 1], ramp * basis[:, 2]])
    fit = np.linalg.lstsq(np.hstack([basis, drift]) * weights[:, None], values[kept] * weights, rcond=None)[0]
    periodic = fit[:basis.shape[1]]
    periodic[1:3] = 0  # the fundamental stays in the signal
    return periodic_basis(time, omega, start) @ periodic


def sample_spans(moment, start, stop):
    """Time that each sample stands for between start and stop."""
    bounds = np.concatenate([[start], moment, [stop]])
    return (bounds[2:] - bounds[:-2]) / 2


def fitted_amplitude(time, values, start, stop, omega):
    """Amplitude of the sine at omega fitted by least squares to the samples between start and stop."""
    inside = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, stop, side="left"))
    moment, signal = time[inside], values[inside]
    if len(moment) < FIT_SAMPLES:
        raise MeasureError("a half cycle near %.6g s has %d samples, too few to fit a sine" % (start, len(moment)))
    weights = np.sqrt(sample_spans(moment, start, stop))
    angle = omega * (moment - start)
    basis = np.column_stack([np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis * weights[:, None], signal * weights, rcond=None)[0]
    return math.hypot(fit[0], fit[1])


def half_cycle_amplitudes(time, values):
    """Amplitude of every half cycle between successive crossings of the mean, in time order.

    Each is the sine at the record's frequency fitted to the raw samples of its half cycle,
    once the offset and the harmonics of the whole record are taken off.
    ngspice writes unevenly spaced points, and a sum over them of a piecewise-linear curve (an
    area or a resampling) is off by a few tenths of a percent that change from cycle to cycle,
    while a fit of a sine is exact on a sine wherever its points fall. The crossings come from
    the mean over whole cycles only, because the part cycle at the end of a record offsets it.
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
    omega = 2 * math.pi * whole_cycles(rises, "an envelope") / (rises[-1] - rises[0])
    fundamental = values - periodic_part(time, values, omega, rises[0], rises[-1])
    return np.array([fitted_amplitude(time, fundamental, start, stop, omega)
                     for start, stop in zip(crossings[:-1], crossings[1:])])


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
