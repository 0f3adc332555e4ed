import math
from collections import namedtuple

import numpy as np

from dholp.measure.waveform import MeasureError, checked_axis
from dholp.measure.wrdata import Columns, bare, is_number, numbers, read_text

Crossing = namedtuple("Crossing", "frequency index fraction rising")


class Sweep(Columns):
    """Frequency axis and named complex columns of one AC wrdata file."""

    def __init__(self, path, frequency, columns):
        self.path = path
        self.frequency = frequency
        self.columns = columns


def read_ac(path):
    """Frequency and complex columns of an ngspice wrdata file of an AC run.

    The file must be written with wr_vecnames and wr_singlescale, so its header names the
    frequency and then every vector twice, once for its real and once for its imaginary part.
    """
    path, text = read_text(path)

    # HEADER
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.split()]
    if not lines:
        raise MeasureError("%s: empty" % path)
    number, header = lines[0]
    if is_number(header[0]):
        raise MeasureError("%s, line %d: no header of vector names (wr_vecnames)" % (path, number))
    if bare(header[0]) != "frequency":
        raise MeasureError("%s, line %d: the scale is %s, not frequency" % (path, number, header[0]))
    names = header[1::2]
    if len(header) < 3 or len(header) % 2 == 0 or header[2::2] != names:
        raise MeasureError("%s, line %d: the header does not pair a real and an imaginary column "
                           "for every vector (wr_singlescale): %s" % (path, number, " ".join(header)))
    if len(set(bare(name) for name in names)) != len(names):
        raise MeasureError("%s: a vector name is repeated (%s)" % (path, ", ".join(names)))

    # ROWS
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError("%s, line %d: %d fields for %d header names" % (path, number, len(fields), len(header)))
        rows.append(numbers(fields, path, number))
    if len(rows) < 2:
        raise MeasureError("%s: %s" % (path, "no data" if not rows else "only one frequency"))
    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0:
        raise MeasureError("%s: the first frequency is %g Hz" % (path, frequency[0]))
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise MeasureError("%s: frequency %r does not increase (row %d)" % (path, frequency[first], first + 1))
    columns = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return Sweep(path, frequency, columns)


def checked(frequency, values):
    frequency, values = checked_axis(frequency, values, "frequency", "frequencies", 2, complex)
    if frequency[0] <= 0:
        raise MeasureError("the first frequency is %g Hz, not positive" % frequency[0])
    if np.any(values == 0):
        raise MeasureError("a response is zero at %g Hz" % frequency[np.argmax(values == 0)])
    return frequency, values


def crossings(frequency, values, level):
    """Every crossing of level by values, interpolated linearly in log frequency.

    A point exactly at level counts as above it.
    """
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        span = math.log(frequency[index + 1] / frequency[index])
        found.append(Crossing(frequency[index] * math.exp(fraction * span), int(index), float(fraction),
                              bool(above[index + 1])))
    return found


def between(values, crossing):
    return values[crossing.index] + crossing.fraction * (values[crossing.index + 1] - values[crossing.index])


def unity_crossings(frequency, response):
    """Crossings of |response| through 1, interpolated in log magnitude against log frequency."""
    frequency, response = checked(frequency, response)
    return crossings(frequency, np.log(np.abs(response)), 0.0)


def value_at(frequency, response, at):
    """The response at one frequency, interpolated in log magnitude and phase against log frequency."""
    frequency, response = checked(frequency, response)
    if not (frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError("%g Hz lies outside the sweep, %g Hz to %g Hz" % (at, frequency[0], frequency[-1]))
    index = int(np.clip(np.searchsorted(frequency, at) - 1, 0, len(frequency) - 2))
    fraction = math.log(at / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    pair = response[index:index + 2]
    magnitude = np.log(np.abs(pair))
    angle = np.unwrap(np.angle(pair))
    return complex(np.exp(magnitude[0] + fraction * (magnitude[1] - magnitude[0])
                          + 1j * (angle[0] + fraction * (angle[1] - angle[0]))))
