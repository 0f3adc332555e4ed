import os
import re
import subprocess
from pathlib import Path

from dholp.kit import tool

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


class BenchError(Exception):
    pass


def run(folder, deck, data, timeout=600, env=None):
    """Runs ngspice on a deck already in its folder and returns its wrdata file, or a BenchError."""
    folder = Path(folder)
    data = folder / data
    if data.exists():
        data.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    try:
        done = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice ran past %d s in %s" % (timeout, folder)) from None
    log = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".out")).write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors or not data.exists():
        raise BenchError("ngspice failed in %s: %s" % (folder, "; ".join(errors) or "no %s" % data.name))
    return data
