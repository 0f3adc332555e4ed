import re
import shutil
import sys
from pathlib import Path

from dholp.kit import KitError
from dholp.measure.waveform import MeasureError
from dholp.ngspice import BenchError, run

BENCH = Path(__file__).resolve().parents[2] / "benches" / "osc"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# DECK PARAMETERS

def spice_number(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if not found:
        raise BenchError("not a SPICE number: %r" % word)
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def deck_parameters(deck):
    """Every name=value of the deck's top-level .param lines."""
    parameters = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                parameters[name.lower()] = spice_number(value)
    return parameters


# SIMULATION

def simulate(folder, deck, includes, data):
    """Runs a deck of benches/osc in its own folder on one thread and returns its wrdata file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (deck, *includes):
        shutil.copy(BENCH / name, folder / name)
    return run(folder, deck, data)


# REPORT

def report(label, compute, verdict):
    """Prints each figure that compute() returns and each problem that verdict() finds; the exit status."""
    try:
        found = compute()
    except (BenchError, MeasureError, KitError, ValueError) as error:
        print("%s: %s" % (label, error), file=sys.stderr)
        return 2
    for name, value in found:
        print("%s = %.7g" % (name, value))
    problems = verdict(found)
    for problem in problems:
        print("%s: %s" % (label, problem), file=sys.stderr)
    return 1 if problems else 0
