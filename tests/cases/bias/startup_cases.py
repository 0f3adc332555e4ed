import argparse
import sys
from pathlib import Path

import numpy as np

OUTPUTS = ("ibn1", "ibn2", "ibn3", "ibnl", "ibnv", "ibp1", "ibp2", "ibp3", "ibpl")
CASES = ("ramp_1us", "ramp_1ms", "dip")
VDD = 3.3

# Breakpoints of the bench's three supplies, in s and V
SUPPLIES = {
    "ramp_1us": [(0, 0), (1e-6, VDD), (1.25e-3, VDD)],
    "ramp_1ms": [(0, 0), (1e-3, VDD), (1.25e-3, VDD)],
    "dip": [(0, VDD), (50e-6, VDD), (51e-6, 0), (71e-6, 0), (72e-6, VDD), (1.25e-3, VDD)],
}

# Settled currents, turn-on supply and rise near those of the bench at tt
SETTLED = {output: 2.358e-6 if output.startswith("ibn") else 2.352e-6 for output in OUTPUTS}
TURN_ON = 2.46  # V
RISE = 0.1e-6  # s
LEAKAGE = 4e-9  # A, while the supply is under TURN_ON

# The dip's fall ends with a reverse current out of each load's decoupling, as in the bench.
KICK = {"ibn": -0.57e-6, "ibp": -0.76e-6}


def time_points():
    spans = [(0, 3e-6, 0.1e-6), (3e-6, 50e-6, 2.5e-6), (50e-6, 52e-6, 0.1e-6), (52e-6, 71e-6, 1e-6),
             (71e-6, 75e-6, 0.1e-6), (75e-6, 1.25e-3, 50e-6)]
    points = [np.linspace(start, stop, int(round((stop - start) / step)) + 1) for start, stop, step in spans]
    return np.unique(np.round(np.concatenate(points), 12))


def supply(case, time):
    times, volts = zip(*SUPPLIES[case])
    return np.interp(time, times, volts)


def output_current(time, volts, settled):
    """LEAKAGE under TURN_ON, and a rise to settled with time constant RISE from each turn-on. A supply
    that starts above TURN_ON starts settled."""
    current = np.full_like(time, LEAKAGE)
    on_since = -np.inf if volts[0] >= TURN_ON else None
    for index, (at, volt) in enumerate(zip(time, volts)):
        if volt < TURN_ON:
            on_since = None
            continue
        if on_since is None:
            on_since = at
        current[index] = max(LEAKAGE, settled * (1 - np.exp(-(at - on_since) / RISE)))
    return current


def started_record():
    time = time_points()
    columns = {"v(%s)" % case: supply(case, time) for case in CASES}
    for output in OUTPUTS:
        columns["dc_" + output] = np.full_like(time, SETTLED[output])
    for case in CASES:
        volts = columns["v(%s)" % case]
        for output in OUTPUTS:
            current = output_current(time, volts, SETTLED[output])
            if case == "dip":
                current[np.flatnonzero(time == 51e-6)] = KICK[output[:3]]
            columns["%s_%s" % (case, output)] = current
    return time, columns


def never_started_record():
    """The started record with every ramp and dip column replaced by the dc copy's column."""
    time, columns = started_record()
    for case in CASES:
        for output in OUTPUTS:
            columns["%s_%s" % (case, output)] = columns["dc_" + output].copy()
    return time, columns


def text(time, columns):
    names = ["v(%s)" % case for case in CASES] + ["%s_%s" % (case, output) for case in ("dc",) + CASES
                                                  for output in OUTPUTS]
    lines = [" ".join(["time"] + names)]
    for index, at in enumerate(time):
        lines.append(" ".join("%.6e" % value for value in [at] + [columns[name][index] for name in names]))
    return "\n".join(lines) + "\n"


RECORDS = {"startup_started.data": started_record, "startup_never.data": never_started_record}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the start-up records of the bias bench's post tests.")
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).parent))
    arguments = parser.parse_args(argv)
    for name, record in RECORDS.items():
        (Path(arguments.folder) / name).write_text(text(*record()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
