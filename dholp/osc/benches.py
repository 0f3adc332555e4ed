"""Transient benches of the oscillator under signoff: the settled run, the start-up runs and the
settled states that the settled run starts from."""

import argparse
import cmath
import hashlib
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dholp.measure import crossing
from dholp.measure.ac import value_at
from dholp.measure.envelope import settling
from dholp.measure.osc import measure
from dholp.measure.startup import AMPLITUDE_FLOOR, STARTUP_LIMIT, half_cycle_peaks, startup_time
from dholp.measure.supply import SUPPLIES, supply_sensitivity
from dholp.measure.waveform import MeasureError, checked, thd, time_mean
from dholp.measure.wrdata import figure, read_wrdata
from dholp.ngspice import BenchError, run

ROOT = Path(__file__).resolve().parents[2]
STATES = ROOT / "benches" / "osc" / "states"
VIEWS = ("otra_quad_osc", "otra", "bias", "vmid_buffer", "limiter")  # the netlists that a state belongs to

# CORNERS
# supply and temperature of each corner of the specification, where the supply sweep runs
CORNERS = {"tt": (3.3, 27.0), "slow": (3.0, 125.0), "fast": (3.6, -40.0)}

# DECK
LOAD = "0.5p"  # on each output, the Ports table's largest
STEP = 5e-9  # s, T/200, the cap of every run that takes a settled figure

# SETTLED RUN
SETTLE = 5e-6  # s from the saved state before the record starts
WINDOW = 25e-6  # s of record

# START-UP RUNS
START_WINDOW = 210e-6  # s after each start, longer than the 200 us limit
START_SHORT = 120e-6  # s, first window of each start but the 1 us ramp; one not passed by then runs the whole window
HOLD_RESISTANCE = "10"  # Ohm, of the bench's ideal switches that hold each output at a rail, against the output stage
HOLD_END, HOLD_FALL = 20e-6, 10e-9  # s; the operating point of an .ic at a rail does not converge at fast
START_STEP = 5e-9  # s, T/200; at 20 ns ngspice stops in the clipped state after a 1 us ramp (timestep too small)
# At the default reltol of 1e-3 the 1 us ramp at tt stopped 6.03 us in (time step too small at V01)
START_SOLVER = ".option reltol=1e-4"
# The loop already runs clipped from about 1.7 V of a slow ramp, where ngspice stops at 20 ns steps
# (timestep too small at the fast corner), so the ramp runs at 10 ns once its supply passes 30 %.
RAMP_SPLIT = 0.3  # of the 1 ms ramp, run at RAMP_STEP_LOW
RAMP_STEP_LOW, RAMP_STEP = 100e-9, 10e-9  # s
FAST_RAMP = 1e-6  # s
SLOW_RAMP = 1e-3  # s
END_SPAN = 20e-6  # s at the end of each start-up run that must hold the settled amplitude
END_TOLERANCE = 0.05  # of the settled amplitude

# STATES
STATE_RUN = 200e-6  # s from a 1 us ramp, then again from the end until settled
STATE_RECORD = 25e-6  # s at the end of each state run, judged for settling
STATE_TRIES = 3


class Condition:
    """Corner, supply and temperature of one run, from signoff's environment."""

    def __init__(self, environ=os.environ):
        try:
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ.get("SIGNOFF_DIR", "."))
        except KeyError as missing:
            raise BenchError("signoff's %s is not set" % missing) from None
        except ValueError as error:
            raise BenchError("signoff's supply or temperature is not a number (%s)" % error) from None
        if not re.fullmatch(r"\w+", self.corner):
            raise BenchError("corner %r is not a name" % self.corner)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError("no file %s" % path)

    @property
    def own(self):
        """True at a corner's own supply and temperature, where the supply sweep runs; a crossing has none."""
        if self.corner not in CORNERS:
            return False
        vdd, temp = CORNERS[self.corner]
        return math.isclose(self.vdd, vdd) and math.isclose(self.temp, temp)


# SAVED STATES

def state_path(corner, vdd, temp):
    return STATES / ("%s_%.1fv_%gc.ic" % (corner, vdd, temp))


def netlist_digest(views=ROOT / "views"):
    digest = hashlib.sha256()
    for name in VIEWS:
        digest.update((views / (name + ".spice")).read_bytes())
    return digest.hexdigest()[:16]


def read_state(path):
    """The .ic lines and the settled V02 amplitude of a saved state."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError("no saved state %s; write it with make osc-states" % path) from None
    found = re.search(r"^\* amplitude_v02 = (\S+)", text, re.M)
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    if not found or not lines:
        raise BenchError("%s holds no amplitude line or no .ic line" % path)
    return lines, float(found[1])


def state_digest(path):
    found = re.search(r"^\* .*, views (\w+)$", path.read_text(), re.M)
    return found[1] if found else None


def state_text(nodes, amplitude, condition):
    lines = ["* Written by make osc-states (python -m dholp.osc.benches state) from a settled run; do not edit.",
             "* %s, %.1f V, %g C, views %s" % (condition.corner, condition.vdd, condition.temp, netlist_digest()),
             "* amplitude_v02 = %.6g" % amplitude]
    items = ["v(%s)=%.6g" % (name, value) for name, value in nodes]
    for start in range(0, len(items), 4):
        lines.append(".ic " + " ".join(items[start:start + 4]))
    return "\n".join(lines) + "\n"


def last_point(raw):
    """Every node voltage at the last point of an ngspice binary raw file, as (name, value) pairs."""
    blob = Path(raw).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError("%s is no binary raw file" % raw)
    header = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)", header.split("Variables:", 2)[-1], re.M)
    values = np.frombuffer(blob[marker + 8:], dtype="<f8", count=count * points).reshape(points, count)[-1]
    nodes = []
    for (name, kind), value in zip(names, values):
        bare = name[2:-1] if name.startswith("v(") else name
        if kind == "voltage" and "#" not in bare and bare != "vdd":
            nodes.append((bare, float(value)))
    if not nodes:
        raise BenchError("%s holds no node voltage" % raw)
    return nodes


# DECKS

def deck(condition, supply, stop, start=0.0, initial=(), step=STEP, data="osc.data", extra=()):
    """An oscillator deck on signoff's header and netlist, with every output at its largest load."""
    lines = ["* oscillator at %s, %.1f V, %g C" % (condition.corner, condition.vdd, condition.temp),
             ".include %s" % condition.header,
             ".include %s" % condition.netlist,
             "Vdd vdd 0 %s" % supply,
             "Xdut v01 v02 v03 vdd 0 otra_quad_osc"]
    lines += ["C%s %s 0 %s" % (name, name, LOAD) for name in ("v01", "v02", "v03")]
    lines += list(initial)
    tran = "tran %g %g %g" % (step or 2e-9, stop, start)
    if step:
        tran += " %g" % step
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", tran,
              "wrdata %s v(v01) v(v02) v(v03) v(xdut.vmid) i(vdd)" % data]
    lines += list(extra) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


class Record:
    """Time and the named columns of one run, read as dholp.measure.osc reads a wrdata file."""

    def __init__(self, time, columns, path):
        self.time, self.columns, self.path = time, columns, path

    def signal(self, name):
        return self.columns[name]


def simulate(condition, name, text, data="osc.data"):
    """Runs a deck in its own folder; the outputs come back centred on VMID."""
    folder = condition.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    waves = read_wrdata(run(folder, "run.sp", data, timeout=3600))
    vmid = waves.signal("v(xdut.vmid)")
    columns = {signal: waves.signal("v(%s)" % signal) - vmid for signal in ("v01", "v02", "v03")}
    columns["vmid"] = vmid
    columns["idd"] = -waves.signal("i(vdd)")
    return Record(waves.time, columns, folder / data)


def simulate_halving(condition, name, make_deck, step, bench):
    """Runs make_deck(step); a run that ngspice stops runs once more at half the step. The line that
    says so leaves out ngspice's own words, which would void the run under signoff."""
    try:
        return simulate(condition, name, make_deck(step))
    except BenchError:
        print("%s: run %s ended early, so it runs again at %g ns" % (bench, name, step / 2 * 1e9))
        return simulate(condition, name, make_deck(step / 2))


# SETTLED RUN

def settled_run(condition, vdd, name):
    """Figures of one settled run at a supply, started from its saved state."""
    lines, _ = read_state(state_path(condition.corner, vdd, condition.temp))
    record = simulate(condition, name, deck(condition, "dc %g" % vdd, SETTLE + WINDOW, SETTLE, lines))
    figures, _, _ = measure(record, ["v01", "v02"], "v02")
    found = dict(figures)
    for signal in ("v01", "v02", "v03"):
        found["amplitude_%s_v" % signal] = settling(record.time, record.signal(signal)).amplitude
    found["idd_ua"] = 1e6 * time_mean(record.time, record.signal("idd"))
    if not found["settled"]:
        for key in ("amplitude_v01_v", "amplitude_v02_v", "amplitude_v03_v", "idd_ua"):
            found[key] = math.nan
    return found


def osc(condition):
    """Figures of the settled run, and at the corner's own supply and temperature the supply sweep too."""
    supplies = [condition.vdd]
    if condition.own:
        supplies += [vdd for vdd in SUPPLIES if not math.isclose(vdd, condition.vdd)]
    names = ["settled"] + ["supply_%.1fv" % vdd for vdd in supplies[1:]]
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        runs = list(pool.map(lambda pair: settled_run(condition, *pair), zip(supplies, names)))
    found = runs[0]
    keys = ("frequency_hz", "frequency_crossings_hz", "freq_methods_pct", "phase_deg", "phase_error_deg",
            "thd_v02_pct", "thd_v01_pct", "amplitude_v02_v", "amplitude_v01_v", "amplitude_v03_v", "idd_ua",
            "settled", "envelope_change_pct")
    figures = [(key, found[key]) for key in keys]
    if condition.own:
        points = {vdd: other["frequency_hz"] for vdd, other in zip(supplies, runs)}
        for vdd, other in sorted(zip(supplies, runs), key=lambda pair: pair[0]):
            label = "%dv%d" % divmod(round(10 * vdd), 10)
            figures += [("frequency_%s_hz" % label, other["frequency_hz"]), ("settled_%s" % label, other["settled"])]
        if all(math.isfinite(frequency) for frequency in points.values()):
            sensitivity = supply_sensitivity(points.items())
            figures.append(("fsens_pct_per_v", sensitivity.worst_pct_per_v))
            figures.append(("fsens_endpoint_pct_per_v", sensitivity.endpoint_pct_per_v))
        else:
            figures.append(("fsens_pct_per_v", math.nan))
    return figures


# START-UP RUNS

def start_cases(vdd):
    """Name, supply source, bench lines and the ramp that goes before it, and the release time, of each start.

    An all-rail state is made by switches of HOLD_RESISTANCE from each output to a rail, closed
    from a 1 us ramp until HOLD_END, and it is timed from their release.
    """
    ramp = "pwl(0 0 %g %g)" % (FAST_RAMP, vdd)
    control = ["Vhold hold 0 pwl(0 1 %g 1 %g 0)" % (HOLD_END, HOLD_END + HOLD_FALL),
               ".model hold_switch sw vt=0.5 vh=0.1 ron=%s roff=1e12" % HOLD_RESISTANCE]
    rails = lambda rail: control + ["S%s_hold %s %s hold 0 hold_switch" % (name, name, rail)
                                    for name in ("v01", "v02", "v03")]
    return [
        ("ramp_1us", ramp, [], None, 0.0),
        ("ramp_1ms", "dc %g" % vdd, [], "pwl(0 0 %g %g)" % (SLOW_RAMP, vdd), 0.0),
        ("rail_high", ramp, rails("vdd"), None, HOLD_END + HOLD_FALL),
        ("rail_low", ramp, rails("0"), None, HOLD_END + HOLD_FALL),
    ]


def settle_time(time, v02, amplitude):
    """Time from the start after which every half-cycle peak of V02 stays within END_TOLERANCE of amplitude.

    The record's last half cycle is cut off by its end, so its peak is left out.
    """
    times, peaks = half_cycle_peaks(time, v02, 0.0)
    times, peaks = times[:-1], peaks[:-1]
    outside = np.flatnonzero(np.abs(peaks / amplitude - 1) > END_TOLERANCE)
    if len(outside) == len(peaks):
        return time[-1] - time[0]
    return (times[outside[-1]] - time[0]) if len(outside) else 0.0


def judged_start(time, v02, amplitude):
    """Start-up time against a saved amplitude, the amplitude at the end, the time it stays within
    END_TOLERANCE of it, and the reason for a failed start.

    A start that does not end within END_TOLERANCE of the saved amplitude, for example one held
    at a rail or in a clipped state, counts as never started, and gives the window length.
    """
    found = startup_time(time, v02, amplitude)
    window = time[-1] - time[0]
    tail = time >= time[-1] - END_SPAN
    try:
        end = settling(time[tail], v02[tail]).amplitude
    except MeasureError as error:
        return window, 0.0, window, "no oscillation at the end (%s)" % error
    if abs(end / amplitude - 1) > END_TOLERANCE:
        reason = "it ends at %.4g V, not within %g %% of the settled %.4g V" % (end, 100 * END_TOLERANCE, amplitude)
        return window, end, window, reason
    return found.seconds, end, settle_time(time, v02, amplitude), found.reason


def passed_within(time, v02, amplitude):
    """True where a start reaches 90 % of amplitude and ends within END_TOLERANCE of it, in a short window."""
    try:
        found = startup_time(time, v02, amplitude)
    except MeasureError:
        return False
    if found.reason:
        return False
    tail = time >= time[-1] - END_SPAN
    try:
        end = settling(time[tail], v02[tail]).amplitude
    except MeasureError:
        return False
    return abs(end / amplitude - 1) <= END_TOLERANCE


def ramp_state(condition, name, lines):
    """The .ic lines of every node at the end of the 1 ms ramp, run in two parts at two steps."""
    low, vdd = RAMP_SPLIT * SLOW_RAMP, condition.vdd
    parts = [("ramp_%s_low" % name, "pwl(0 0 %g %g)" % (SLOW_RAMP, vdd), low, RAMP_STEP_LOW),
             ("ramp_%s" % name, "pwl(0 %g %g %g)" % (RAMP_SPLIT * vdd, SLOW_RAMP - low, vdd), SLOW_RAMP - low, RAMP_STEP)]
    for folder, supply, stop, step in parts:
        simulate(condition, folder, deck(condition, supply, stop, stop - 1e-6, lines, step=step, extra=["write state.raw"]))
        nodes = last_point(condition.folder / folder / "state.raw")
        lines = [line for line in state_text(nodes, 0.0, condition).splitlines() if line.startswith(".ic ")]
    return lines


def start_run(condition, case, amplitude, ramped=None, window=START_SHORT):
    """One start, timed from its own time 0; the amplitude that it is judged on comes from the saved state.

    The 1 ms ramp runs first on its own, or is already running as the future ramped, and its last
    point starts the timed run on a full supply, so it is timed from the end of the ramp; an all-rail
    start is timed from its release. A start that has passed within window is judged there; any
    other runs again over the whole window, so that a failed start gives its length.
    """
    name, supply, lines, ramp, release = case
    if ramp:
        lines = ramped.result() if ramped else ramp_state(condition, name, lines)
    def timed(folder, window):
        record = simulate_halving(condition, folder, lambda step: deck(condition, supply, release + window, 0.0,
                                                                       lines + [START_SOLVER], step=step),
                                  START_STEP, "startup")
        kept = record.time >= release
        return record.time[kept] - release, record.signal("v02")[kept]

    time, v02 = timed("start_" + name, window)
    if window < START_WINDOW and not passed_within(time, v02, amplitude):
        time, v02 = timed("start_%s_whole" % name, START_WINDOW)
    return (name,) + judged_start(time, v02, amplitude)


def startup(condition):
    """The worst of the four starts. The 1 µs ramp is timed first, over the whole window at once, and where
    it fails it gives the window length, which no other start can exceed, so the other three are not
    timed. The 1 ms ramp's own run, the longest, needs nothing from it and runs beside it from the start."""
    _, amplitude = read_state(state_path(condition.corner, condition.vdd, condition.temp))
    first, *others = start_cases(condition.vdd)
    with ThreadPoolExecutor(max_workers=len(others) + 1) as pool:
        ramped = {case[0]: pool.submit(ramp_state, condition, case[0], case[2]) for case in others if case[3]}
        results = [start_run(condition, first, amplitude, window=START_WINDOW)]
        if results[0][4]:
            print("startup: %s fails, so the worst is its window and the other starts are not timed" % first[0])
        else:
            results += list(pool.map(lambda case: start_run(condition, case, amplitude, ramped.get(case[0])), others))
    figures = [("settled_amplitude_v", amplitude)]
    for name, seconds, end, settle, reason in results:
        figures += [("startup_us_%s" % name, seconds * 1e6), ("settle_us_%s" % name, settle * 1e6),
                    ("end_amplitude_v_%s" % name, end)]
        if reason:
            print("startup: %s: %s" % (name, reason))
    worst = max(results, key=lambda result: result[1])
    figures.append(("startup_us", worst[1] * 1e6))
    print("startup: the worst start is %s" % worst[0])
    return figures


# MISMATCH RUNS

MC_WINDOW = START_WINDOW  # s from the start of a 1 us supply ramp, with no kick and no saved state
MC_TAIL = END_SPAN  # s at the end of the run that gives the final amplitude, THD and DC level
MC_SOLVER = ".option reltol=1e-4"
MC_STEADY = END_TOLERANCE  # largest change of V02's amplitude between the two halves of the tail
MC_SWING = 1e-3  # V, least amplitude whose THD is printed; the FFT of a flat record reads its numerical noise


def mc_figures(time, v02, hold=None):
    """Figures of one mismatch sample from V02 against VMID and the limiter's hold node, as (name, value) pairs.

    A sample is stopped where V02's amplitude over the tail is under the start-up floor. One that
    swings but whose two tail halves differ by more than MC_STEADY has no final amplitude to start
    to. Either gives the window length as its start-up time. Otherwise the start-up time runs from
    the start of the record to 90 % of the tail's amplitude. THD is nan where V02 swings less
    than MC_SWING.
    """
    time, v02 = checked(time, v02)
    window = time[-1] - time[0]
    if window <= MC_TAIL * 2 or window <= STARTUP_LIMIT:
        raise MeasureError("the %.4g us record is too short for a start within %.4g us"
                           % (window * 1e6, STARTUP_LIMIT * 1e6))
    tail = time >= time[-1] - MC_TAIL
    middle = time[-1] - MC_TAIL / 2
    dc = time_mean(time[tail], v02[tail])
    halves = []
    for kept in (tail & (time < middle), time >= middle):
        try:
            halves.append(settling(time[kept], v02[kept]).amplitude)
        except MeasureError:
            halves.append(0.0)
    amplitude = halves[1]
    change = 100 * (halves[1] / halves[0] - 1) if halves[0] > 0 else math.nan
    stopped = amplitude < AMPLITUDE_FLOOR
    seconds = window
    if stopped:
        reason = "it stops: V02's amplitude at the end is %.4g V, under the %g V floor" % (amplitude, AMPLITUDE_FLOOR)
    elif not abs(change) <= 100 * MC_STEADY:
        reason = ("its envelope is not steady: V02's amplitude moves from %.4g V to %.4g V over the last %g us"
                  % (halves[0], halves[1], MC_TAIL * 1e6))
    else:
        found = startup_time(time, v02, amplitude)
        seconds, reason = found.seconds, found.reason
    distortion = math.nan
    if amplitude >= MC_SWING:
        distortion = thd(time[tail], v02[tail])
    figures = [("stopped", 1 if stopped else 0), ("startup_us", seconds * 1e6), ("thd_v02_pct", distortion),
               ("amplitude_v02_v", amplitude), ("envelope_change_pct", change), ("v02_dc_mv", 1e3 * dc)]
    if hold is not None:
        figures.append(("hold_v", time_mean(time[tail], hold[tail])))
    return figures, reason


# The mismatch runs take the resistor and capacitor arrays from their extracted netlists, wire R and C
# with them, because every chip carries them; make arrays writes them with signoff extract.
ARRAYS = ("osc_rarray", "cap_array_3x2p")
EXTRACTED = ROOT / "build" / "extracted"
MC_STOP_SPAN = 5e-6  # s before a stopped run's end, over which its failure line says where the loop stood


def subcircuit(name, text):
    """The span of the subcircuit NAME in a netlist's text, from its .subckt line to its .ends line."""
    return re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*$" % re.escape(name), text, re.M | re.I | re.S)


def with_arrays(netlist, folder=None):
    """The netlist's text with each of ARRAYS' subcircuits replaced by its extracted netlist, ports in the same order;
    the extracted netlists are read from folder, or else from EXTRACTED."""
    folder = EXTRACTED if folder is None else folder
    text = netlist.read_text()
    for name in ARRAYS:
        path = folder / (name + ".spice")
        try:
            extracted = path.read_text()
        except FileNotFoundError:
            raise BenchError("no extracted netlist %s; write it with make arrays" % path) from None
        drawn, own = subcircuit(name, extracted), subcircuit(name, text)
        if not drawn:
            raise BenchError("%s holds no subcircuit %s" % (path, name))
        if not own:
            raise BenchError("%s holds no subcircuit %s" % (netlist, name))
        if drawn[0].split("\n", 1)[0].split()[2:] != own[0].split("\n", 1)[0].split()[2:]:
            raise BenchError("%s's ports in %s differ from those in %s" % (name, path, netlist))
        text = text[:own.start()] + drawn[0] + text[own.end():]
    return text


def where_stopped(folder):
    """Where the loop stood when ngspice stopped a mismatch run, from the records that it wrote before."""
    try:
        waves = read_wrdata(folder / "osc.data")
        hold = read_wrdata(folder / "hold.data")
        time, vmid = checked(waves.time, waves.signal("v(xdut.vmid)"))
    except MeasureError as error:
        return "its records can't be read (%s)" % error
    last = time >= time[-1] - MC_STOP_SPAN
    swings = []
    for name in ("v01", "v02", "v03"):
        centred = waves.signal("v(%s)" % name)[last] - vmid[last]
        swings.append("%s from %+.3f V to %+.3f V" % (name.upper(), centred.min(), centred.max()))
    level = hold.signal("v(xdut.xlim.hold)")[hold.time >= time[-1] - MC_STOP_SPAN]
    return ("it stopped at %.4g us; over the %g us before, about VMID, %s, and the limiter's hold node sat at "
            "%.3f V to %.3f V" % (time[-1] * 1e6, MC_STOP_SPAN * 1e6, ", ".join(swings), level.min(), level.max()))


# A run that ngspice stops is repeated with Gear integration at the same step, and then with Gear at half
# the step. Gear damps the numerical ringing at the clipped start where the trapezoidal runs stop, and a
# rerun at the same step costs one run where one at half the step costs two.
MC_RERUNS = (("mc_gear", ".option method=gear", START_STEP),
             ("mc_gear_half_step", ".option method=gear", START_STEP / 2))


def mismatch(condition):
    """One mismatch sample of the whole oscillator with its arrays as extracted, started by a 1 us supply
    ramp alone. A run that ngspice stops is repeated as MC_RERUNS says; one that stops every time fails,
    with a line that says where the loop stood in the last."""
    folder = condition.folder / "mc"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(with_arrays(condition.netlist))
    condition.netlist = netlist
    supply = "pwl(0 0 %g %g)" % (FAST_RAMP, condition.vdd)
    stops = []
    for name, option, step in (("mc", "", START_STEP),) + MC_RERUNS:
        solver = [MC_SOLVER] + ([option] if option else [])
        text = deck(condition, supply, MC_WINDOW, 0.0, solver, step=step, extra=["wrdata hold.data v(xdut.xlim.hold)"])
        try:
            record = simulate(condition, name, text)
        except BenchError as error:
            stops.append((name, str(error), where_stopped(condition.folder / name)))
            continue
        break
    else:
        raise BenchError("every run stopped: " + " | ".join("%s: %s; %s" % stop for stop in stops))
    # signoff voids a run whose output holds ngspice's own words, so a run that finished names the
    # earlier stops by where the loop stood; their ngspice lines stay in each run's run.out
    for name, _, where in stops:
        print("mc: run %s ended early, so the next one ran; %s" % (name, where))
    print("mc: the figures are those of run %s" % record.path.parent.name)
    hold = read_wrdata(record.path.parent / "hold.data").signal("v(xdut.xlim.hold)")
    figures, reason = mc_figures(record.time, record.signal("v02"), hold)
    if reason:
        print("mc: no start within the window, because %s" % reason)
    return figures


# STATE RUNS

def state(condition):
    """Runs from a 1 us ramp until V02 settles, and saves every node at the end as the corner's state."""
    initial, supply, stop = [], "pwl(0 0 %g %g)" % (FAST_RAMP, condition.vdd), STATE_RUN
    for attempt in range(1, STATE_TRIES + 1):
        name = "state_%d" % attempt
        record = simulate_halving(condition, name, lambda step: deck(condition, supply, stop, stop - STATE_RECORD, initial,
                                                                     step=step, extra=["write state.raw"]), STEP, "state")
        found = settling(record.time, record.signal("v02"))
        nodes = last_point(condition.folder / name / "state.raw")
        print("state: run %d ends with V02 at %.5g V, changing %.4g %% a cycle"
              % (attempt, found.amplitude, found.change_pct))
        if found.settled:
            path = state_path(condition.corner, condition.vdd, condition.temp)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(state_text(nodes, found.amplitude, condition))
            return [("amplitude_v02_v", found.amplitude), ("envelope_change_pct", abs(found.change_pct)),
                    ("state_runs", attempt)]
        initial = [line for line in state_text(nodes, found.amplitude, condition).splitlines()
                   if line.startswith(".ic ")]
        supply = "dc %g" % condition.vdd
    raise BenchError("V02 has not settled after %d runs" % STATE_TRIES)


# BROKEN LOOP

OPEN = "otra_quad_osc_open"
REPLICA = """* REPLICA OF OTRA1'S P INPUT
* A second ratio array gives R1, and a second OTRA with its own bias generator takes it at INP.
* The replica integrates on 2 pF with a DC servo (an ideal 1 GH inductor) and drives R2's value.
Xr_replica v03 inp_replica vmid_copy vmid_copy vmid_copy vmid_copy vmid_copy vmid_copy vmid_copy vmid_copy 0 osc_rarray
Xbias_replica ibn_replica n2 n3 nl nv ibp_replica p2 p3 pl vdd 0 bias
Xotra_replica inp_replica inn_replica out_replica vmid_copy ibn_replica ibp_replica vdd 0 otra
Cfb_replica out_replica inn_replica 2p
Lservo_replica out_replica inn_replica 1G
Rl_replica out_replica vmid_copy 75k
Cl_replica out_replica 0 0.5p

* ELEMENT VALUES AT THE CORNER
* R2 and R6 from 1 V across copies, C1 and C2 from their current at 1 MHz
Xr2_probe pr2 0 0 osc_r2
Vr2_probe pr2 0 dc 1
Xr_probe 0 0 0 0 0 0 0 0 pr6 0 0 osc_rarray
Vr6_probe pr6 0 dc 1
Xc_probe pc1 0 pc2 0 0 0 0 cap_array_3x2p
Vc1_probe pc1 0 dc 0 ac 1
Vc2_probe pc2 0 dc 0 ac 1
"""
LOOP_CONTROL = """.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let r2_ohm = -1 / i(vr2_probe)
let r6_ohm = -1 / i(vr6_probe)
echo "r2_ohm = $&r2_ohm" > loop_elements.txt
echo "r6_ohm = $&r6_ohm" >> loop_elements.txt
ac lin 1 1meg 1meg
let c1_f = -imag(i(vc1_probe)) / (2 * pi * 1meg)
let c2_f = -imag(i(vc2_probe)) / (2 * pi * 1meg)
echo "c1_f = $&c1_f" >> loop_elements.txt
echo "c2_f = $&c2_f" >> loop_elements.txt
ac lin 2401 500k 2meg
let loop = v(v03) / v(test)
wrdata loop.data loop v(v01) v(v02) i(vr1) i(vr6) i(vr2)
.endc
"""


def open_loop(netlist):
    """The oscillator's own subcircuit opened at V03 into R1, with the ends of R1, R6 and R2 brought out.

    It is cut from the netlist under test, so the open loop has exactly its wiring.
    """
    found = re.search(r"^\.subckt otra_quad_osc V01 V02 V03 VDD VSS\s*\n(.*?)^\.ends\b.*$", netlist, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no subcircuit otra_quad_osc V01 V02 V03 VDD VSS")
    body, cuts = [], {"osc_rarray": 0, "osc_r2": 0}
    for line in found[1].splitlines():
        fields = line.split()
        if fields and fields[-1] == "osc_rarray":
            if fields[1:3] != ["V03", "INP1"] or fields[10] != "INN1":
                raise BenchError("the ratio array is not wired V03 to INP1 and V02 to INN1: %s" % line)
            fields[1:3], fields[10] = ["TEST", "R1_END"], "R6_END"
            line = " ".join(fields)
            cuts["osc_rarray"] += 1
        elif fields and fields[-1] == "osc_r2":
            if fields[1:3] != ["V01", "INP2"]:
                raise BenchError("R2 is not wired V01 to INP2: %s" % line)
            fields[2] = "R2_END"
            line = " ".join(fields)
            cuts["osc_r2"] += 1
        body.append(line)
    if any(count != 1 for count in cuts.values()):
        raise BenchError("the oscillator holds %s, not one of each" % ", ".join("%d %s" % (count, name) for name, count in cuts.items()))
    ports = "TEST V01 V02 V03 VDD VSS R1_END INP1 R6_END INN1 R2_END INP2"
    return "\n".join([".subckt %s %s" % (OPEN, ports)] + body + [".ends %s" % OPEN]) + "\n"


LOOP_SOLVER = ".option rshunt=1e12"


def loop_deck(condition):
    lines = ["* oscillator opened at V03 into R1, %s, %.1f V, %g C" % (condition.corner, condition.vdd, condition.temp),
             ".include %s" % condition.header,
             ".include %s" % condition.netlist,
             open_loop(condition.netlist.read_text()),
             "Vdd vdd 0 dc %g" % condition.vdd,
             "Xopen test v01 v02 v03 vdd 0 r1_end inp1 r6_end inn1 r2_end inp2 %s" % OPEN,
             "* the currents into OTRA1's inputs and OTRA2's p input, for the inner ring's lead",
             "Vr1 r1_end inp1 0", "Vr6 r6_end inn1 0", "Vr2 r2_end inp2 0"]
    lines += ["C%s %s 0 %s" % (name, name, LOAD) for name in ("v01", "v02", "v03")]
    lines += ["* TEST SOURCE",
              "* An ideal copy of VMID carries the AC drive, so the open loop keeps its operating point.",
              "Ecopy vmid_copy 0 xopen.vmid 0 1",
              "Vtest test vmid_copy dc 0 ac 1", "",
              "* 1 TOhm from every node to ground, without which the operating point at fast does not converge",
              LOOP_SOLVER, REPLICA, LOOP_CONTROL, ".end"]
    return "\n".join(lines) + "\n"


def loop(condition):
    """Crossing of the opened loop against the formula at the corner's R2, R6, C1 and C2, the inner ring's lead,
    and the small-signal V01 to V02 phase that the settled run's phase error can be held to."""
    folder = condition.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(loop_deck(condition))
    data = run(folder, "run.sp", "loop.data", timeout=3600)
    elements = dict(read_elements(folder / "loop_elements.txt"))
    try:
        formula = crossing.formula_hz(*(elements[name] for name in ("r2_ohm", "r6_ohm", "c1_f", "c2_f")))
    except KeyError as missing:
        raise BenchError("%s has no %s" % (folder / "loop_elements.txt", missing)) from None
    names = {"loop": "loop", "v01": "v(v01)", "v02": "v(v02)", "i_r1": "i(vr1)", "i_r6": "i(vr6)", "i_r2": "i(vr2)"}
    sweep, found, lead1, lead2 = crossing.measure(data, formula, names)
    if found.crossing is None:
        print("loop: the phase has no 0 deg crossing within %g %% of %.6g Hz, so the error is given as %g %%"
              % (crossing.BAND_PCT, formula, found.error_pct))
    v01, v02, i_r2 = (value_at(sweep.frequency, sweep.signal(name), formula) for name in ("v(v01)", "v(v02)", "i(vr2)"))
    figures = sorted(elements.items())
    figures += [("crossing_hz", math.nan if found.crossing is None else found.crossing), ("formula_hz", formula),
                ("crossing_error_pct", found.error_pct), ("lead1_deg", lead1), ("lead2_deg", lead2),
                ("ring_lead_deg", lead1 + lead2),
                ("phase_v01_v02_deg", -math.degrees(cmath.phase(v02 / v01))),
                ("r2_lag_deg", -math.degrees(cmath.phase(i_r2 / v01)))]
    return figures


def read_elements(path):
    values = []
    for line in path.read_text().splitlines():
        name, separator, number = line.partition("=")
        try:
            values.append((name.strip(), float(number)))
        except ValueError:
            raise BenchError("%s: %r is no name = number line" % (path, line)) from None
    return values


# GROWTH RUN

QUIET_RUN = 60e-6  # s from a 1 us ramp with the limiter's hold node clamped to 0 V, which damps the loop
GROWTH_RUN = 80e-6  # s from the quiet state
# a 4 fC pulse into INN1 at 1 us, which C1 turns into a 2 mV step of V01
GROWTH_KICK = "Ikick 0 xdut.inn1 pulse(0 0.08u 1u 1n 1n 50n)"
GROWTH_SPAN = (0.01, 0.25)  # V, the envelope of V02 that the fit takes, under the limiter's threshold


def growth(condition):
    """Small-signal growth rate and frequency of the loop, kicked from rest with the limiter off.

    The loop's operating point does not converge, so rest comes from a run whose limiter is held
    fully on, and the growth run starts from that run's last point with the hold node at VDD.
    This run exists for the comparison with dholp.osc.analysis; no row takes a figure from it.
    """
    clamp = "Vclamp xdut.xlim.hold 0 dc 0"
    quiet = deck(condition, "pwl(0 0 %g %g)" % (FAST_RAMP, condition.vdd), QUIET_RUN, QUIET_RUN - 1e-6, [clamp],
                 extra=["write state.raw"])
    simulate(condition, "quiet", quiet)
    nodes = last_point(condition.folder / "quiet" / "state.raw")
    nodes = [(name, condition.vdd if name in ("xdut.xlim.hold", "xdut.xlim.hold_z") else value) for name, value in nodes]
    initial = [line for line in state_text(nodes, 0.0, condition).splitlines() if line.startswith(".ic ")]
    record = simulate(condition, "growth", deck(condition, "dc %g" % condition.vdd, GROWTH_RUN, 0.0,
                                                initial + [GROWTH_KICK]))
    time, v02 = record.time, record.signal("v02")
    return growth_figures(time, v02)


GROWTH_LEAST_PEAKS = 8


def growth_figures(time, v02):
    """Growth rate and frequency from the half-cycle peaks of V02 while they rise through GROWTH_SPAN.

    The loop grows by a factor of about e in two cycles, so the fit takes half cycles rather than
    the 20 whole cycles of dholp.measure.growth: the mean of each two neighbouring half-cycle
    peaks, which cancels an offset, wherever they rise steadily from the span's low end to the
    first beyond its high end, which is left out.
    """
    low, high = GROWTH_SPAN
    times, peaks = half_cycle_peaks(time, v02, 0.0)
    # neighbouring half cycles together cancel V02's offset from VMID
    times, peaks = (times[1:] + times[:-1]) / 2, (peaks[1:] + peaks[:-1]) / 2
    over = np.flatnonzero(peaks > high)
    if len(over) == 0:
        raise BenchError("V02 never grows past %g V" % high)
    stop = start = int(over[0])
    while start > 0 and low <= peaks[start - 1] < peaks[start]:
        start -= 1
    if peaks[start] < low or (start > 0 and peaks[start - 1] >= low):
        raise BenchError("the half-cycle peaks of V02 do not rise steadily from %g V to %g V" % GROWTH_SPAN)
    if stop - start < GROWTH_LEAST_PEAKS:
        raise BenchError("only %d half cycles from %g V to %g V" % (stop - start, low, high))
    slope, _ = np.polyfit(times[start:stop], np.log(peaks[start:stop]), 1)
    frequency = (stop - start - 1) / (2 * (times[stop - 1] - times[start]))
    return [("sigma_per_s", float(slope)), ("frequency_hz", float(frequency)), ("growth_half_cycles", stop - start)]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.osc.benches",
                                     description="The oscillator's transient benches, run by signoff per corner.")
    parser.add_argument("bench", choices=("osc", "startup", "state", "loop", "growth", "mc"))
    arguments = parser.parse_args(argv)
    try:
        condition = Condition()
        figures = {"osc": osc, "startup": startup, "state": state, "loop": loop, "growth": growth,
                   "mc": mismatch}[arguments.bench](condition)
    except (BenchError, MeasureError) as error:
        print("%s: %s" % (arguments.bench, error), file=sys.stderr)
        return 2
    for name, value in figures:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
