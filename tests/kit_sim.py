import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dholp.kit import Kit, tool

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
VIEWS = ROOT / "views"

# corner files and typical sections, as signoff loads them
SECTIONS = [("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small", re.M)
WORKERS = 3


def header(seed=None, temp=27, vdd=3.3):
    """Model, seed, temperature and supply lines. A seed turns on the kit's mismatch sections."""
    models = Kit().model_dir
    suffix = "_mismatch" if seed else ""
    lines = [".lib %s %s%s" % (models / name, section, suffix) for name, section in SECTIONS]
    return lines + [".option seed=%d" % (seed or 1), ".temp %g" % temp, ".param vdd=%g" % vdd]


def simulate(folder, lines, name="deck"):
    """Run the lines as one batch ngspice deck in its own folder, on one thread, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = tool("ngspice")

    # The kit's start-up file loads the OSDI models through $PDK_ROOT/$PDK.
    init = Kit().spiceinit.read_text() + "\nset num_threads=1\nset numdgt=10\n"
    (folder / ".spiceinit").write_text(init)
    deck = folder / (name + ".sp")
    deck.write_text("\n".join(["* " + name, *lines, ".end", ""]))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(log)
    return log


def values(log):
    """{name: [numbers]} of every 'name = number' line; a word that is no number reads as nan."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            number = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
            found.setdefault(match[1].lower(), []).append(number)
    return found


def errors(log):
    return [line for line in log.splitlines() if ERROR.search(line)]


def run_bench(folder, deck, cells, seed=None, temp=27, vdd=3.3):
    """A bench deck on the committed schematics of its cells, as signoff composes it. Returns its values."""
    lines = header(seed, temp, vdd)
    lines += ['.include "%s"' % (VIEWS / (cell + ".spice")) for cell in cells]
    lines.append('.include "%s"' % (BENCHES / deck))
    log = simulate(folder, lines, Path(deck).stem)
    assert not errors(log), "\n".join(errors(log))
    return values(log)


def run_samples(folder, deck, cells, seeds):
    """One run of the bench for each mismatch seed, three at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_bench, Path(folder) / ("seed%d" % seed), deck, cells, seed) for seed in seeds]
        return [job.result() for job in jobs]


def sigma(numbers):
    mean = sum(numbers) / len(numbers)
    return math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))


# KIT PARAMETERS

def model_file(name):
    path = Kit().model_dir / name
    assert path.is_file(), "kit file missing: %s" % path
    return path.read_text()


def block(text, start, end):
    """The text between the first line that starts with start and the next that starts with end."""
    match = re.search(r"(?ms)^%s\b(.*?)^%s\b" % (re.escape(start), re.escape(end)), text)
    assert match, "no %s ... %s in the kit file" % (start, end)
    return match[1]


def parameter(text, name):
    """The number given to name in 'name = number' or 'name=number' form."""
    match = re.search(r"(?<![\w.])%s\s*=\s*(%s)" % (re.escape(name), NUMBER), text)
    assert match, "no value of %s in the kit file" % name
    return float(match[1])


def scaled(word):
    """A SPICE number such as 2u or 123.545u."""
    match = re.fullmatch(r"(%s)([a-zA-Z]*)" % NUMBER, word)
    assert match, "not a number: %s" % word
    factors = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * factors[match[2].lower()]


def instances(cell):
    """(name, nodes, model, {parameter: value}) of every device line of a committed schematic."""
    found = []
    for line in (VIEWS / (cell + ".spice")).read_text().splitlines():
        if line[:1].upper() != "X":
            continue
        words = line.split()
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0], plain[:-1], plain[-1], {key: scaled(value) for key, value in settings.items()}))
    assert found, "no devices in %s" % cell
    return found
