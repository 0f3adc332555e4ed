import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dholp.kit import tool
from dholp.measure import (AMPLITUDE_FLOOR, HARMONICS, SETTLED_CHANGE_PCT, STARTUP_LIMIT, MeasureError,
                           UnsettledError, envelope, frequency_crossings, frequency_fft, phase, read_wrdata,
                           require_settled, settling, startup_time, supply_sensitivity, thd, wrap_degrees)
from dholp.measure import growth, osc, startup, supply
from dholp.osc import bench
from dholp.measure.growth import GROWTH_MIN_CYCLES, NotExponentialError, growth_rate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
F0 = 1.0e6
OMEGA = 2 * math.pi * F0
VMID = 1.65
SEED = 20240


def uniform(cycles, per_cycle=100, frequency=F0):
    return np.arange(int(cycles * per_cycle) + 1) / (per_cycle * frequency)


def growing(change_pct, cycles=20.3, amplitude=0.5):
    """A sine whose peak changes by change_pct in every cycle."""
    time = uniform(cycles, 150)
    rate = math.log(1 + change_pct / 100) * F0
    return time, VMID + amplitude * np.exp(rate * time) * np.sin(OMEGA * time + 0.2)


def power_up(t90, amplitude, window=300e-6, rate=3e5, per_cycle=50):
    """A 1 us supply ramp, then a logistic envelope that reaches 90 % of amplitude at t90."""
    time = np.arange(int(window * F0 * per_cycle) + 1) / (per_cycle * F0)
    centre = VMID * np.minimum(time / 1e-6, 1.0)
    start = amplitude / (1 + math.exp(rate * t90) / 9)
    swing = amplitude / (1 + (amplitude / start - 1) * np.exp(-rate * time))
    return time, centre + swing * np.sin(OMEGA * time)


def ngspice(folder, lines):
    """Run a batch deck on one thread in folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(["* measure test", *lines, ".end", ""]))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return log


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# WRDATA READER

def test_reader_every_ngspice_layout(tmp_path):
    lines = ["V1 a 0 sin(1.65 0.5 1meg)", "R1 a b 1k", "C1 b 0 100p", ".control", "set num_threads=1",
             "tran 10n 3u", "wrdata plain.data v(a) v(b)", "set wr_vecnames", "wrdata named.data v(a) v(b)",
             "set wr_singlescale", "wrdata both.data v(a) v(b)", "unset wr_vecnames",
             "wrdata single.data v(a) v(b)", ".endc"]
    ngspice(tmp_path, lines)
    reference = read_wrdata(tmp_path / "named.data")
    assert list(reference.columns) == ["v(a)", "v(b)"]
    assert len(reference.time) > 100
    for name in ["plain", "named", "both", "single"]:
        waves = read_wrdata(tmp_path / (name + ".data"), ["a", "b"])
        assert np.array_equal(waves.time, reference.time)
        assert np.array_equal(waves.signal("a"), reference.signal("v(a)"))
        assert np.array_equal(waves.signal("B"), reference.signal("b"))


def test_reader_names_from_header():
    waves = read_wrdata(CASES / "pairs_named.data")
    assert list(waves.columns) == ["v(v01)", "v(v02)"]
    assert waves.time[-1] == pytest.approx(2e-10)
    assert waves.signal("v02")[1] == pytest.approx(1.64968584)
    with pytest.raises(MeasureError, match="no signal v03"):
        waves.signal("v03")


def test_reader_columns_without_names(tmp_path):
    path = tmp_path / "three.data"
    path.write_text("0 1 2 3\n1 2 3 4\n2 3 4 5\n")
    assert list(read_wrdata(path).columns) == ["column1", "column2", "column3"]
    with pytest.raises(MeasureError, match="three.data: 4 columns for 4 names"):
        read_wrdata(path, ["v01", "v02", "v03", "v04"])


@pytest.mark.parametrize("name, says", [
    ("empty.data", r"empty.data: empty"),
    ("header_only.data", r"header_only.data: empty"),
    ("binary.data", r"binary.data: can't be read"),
    ("text_field.data", r"text_field.data, line 3: not a number"),
    ("ragged.data", r"ragged.data, line 4: 2 fields where line 1 has 3"),
    ("truncated.data", r"truncated.data, line 4: 2 fields where line 1 has 3"),
    ("time_repeats.data", r"time_repeats.data, line 4: time .* does not increase"),
    ("not_finite.data", r"not_finite.data, line 2: a non-finite number"),
    ("scales_differ.data", r"scales_differ.data, line 3: scale column 3 differs"),
])
def test_reader_bad_files(name, says):
    with pytest.raises(MeasureError, match=says):
        read_wrdata(CASES / name, ["v01", "v02"])


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.data: no such file"):
        read_wrdata(tmp_path / "absent.data")


def test_relative_file_found_in_signoff_folder(tmp_path, monkeypatch):
    (tmp_path / "run.data").write_text((CASES / "pairs_named.data").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert len(read_wrdata("run.data").time) == 3


@pytest.mark.parametrize("name", ["empty.data", "text_field.data", "truncated.data", "absent.data"])
def test_command_fails_on_bad_input(name, capsys):
    assert osc.main([str(CASES / name), "--signals", "v01", "v02"]) == 2
    output = capsys.readouterr()
    assert name in output.err
    assert " = " not in output.out


# FREQUENCY

def test_fft_against_crossings_on_noisy_sine():
    # A non-integer number of cycles, a variable time step, an offset, a second harmonic and noise.
    generator = np.random.default_rng(SEED)
    frequency = 1.00037 * F0
    cycles = 20.37
    time = np.sort(generator.uniform(0, cycles / frequency, int(cycles * 120)))
    values = (VMID + 0.5 * np.sin(2 * math.pi * frequency * time + 0.3)
              + 0.01 * np.sin(4 * math.pi * frequency * time) + 1e-3 * generator.standard_normal(len(time)))
    by_fft = frequency_fft(time, values)
    by_crossings = frequency_crossings(time, values)
    assert by_fft == pytest.approx(by_crossings, rel=1e-4)
    assert by_fft == pytest.approx(frequency, rel=1e-4)
    assert by_crossings == pytest.approx(frequency, rel=1e-4)


def test_crossings_ignore_chatter():
    # Noise of 2 % on a slow edge would add false crossings without hysteresis.
    generator = np.random.default_rng(SEED)
    time = uniform(10.5, 2000)
    values = np.sin(OMEGA * time) + 0.02 * generator.standard_normal(len(time))
    assert frequency_crossings(time, values) == pytest.approx(F0, rel=1e-3)


@pytest.mark.parametrize("measure", [frequency_fft, frequency_crossings])
def test_frequency_needs_whole_cycles(measure):
    time = uniform(3.9)
    with pytest.raises(MeasureError, match="needs 3 whole cycles, found 2"):
        measure(time, np.sin(OMEGA * time))
    time = uniform(4.1)
    assert measure(time, np.sin(OMEGA * time)) == pytest.approx(F0, rel=1e-3)
    with pytest.raises(MeasureError, match="flat"):
        measure(time, np.full(len(time), VMID))


# THD AND PHASE

def test_thd_of_known_harmonics():
    time = uniform(20.6, 200)
    values = (VMID + 0.5 * np.sin(OMEGA * time) + 0.015 * np.sin(2 * OMEGA * time + 0.4)
              + 0.005 * np.sin(3 * OMEGA * time + 1.1))
    assert thd(time, values) == pytest.approx(math.sqrt(3 ** 2 + 1 ** 2), rel=1e-3)


def test_thd_counts_harmonics_two_to_nine_only():
    time = uniform(12, 400)
    clean = np.sin(OMEGA * time)
    assert list(HARMONICS) == list(range(2, 10))
    assert thd(time, clean + 0.02 * np.sin(9 * OMEGA * time), F0) == pytest.approx(2, rel=1e-3)
    assert thd(time, clean + 0.02 * np.sin(10 * OMEGA * time), F0) < 1e-6


def test_thd_refuses_too_few_samples():
    time = uniform(10, 12)
    with pytest.raises(MeasureError, match="can't resolve harmonic 9"):
        thd(time, np.sin(OMEGA * time), F0)


@pytest.mark.parametrize("shift", [90, -90, 179, -179, 180])
def test_phase_sign_and_wrap(shift):
    time = uniform(15.3, 100)
    first = VMID + 0.5 * np.sin(OMEGA * time + math.radians(shift + 30))
    second = VMID + 0.3 * np.sin(OMEGA * time + math.radians(30)) + 0.01 * np.sin(2 * OMEGA * time)
    assert phase(time, first, second, F0) == pytest.approx(shift, abs=1e-3)
    assert phase(time, second, first, F0) == pytest.approx(wrap_degrees(-shift), abs=1e-3)


def test_wrap_limits():
    assert wrap_degrees(180) == 180
    assert wrap_degrees(-180) == 180
    assert wrap_degrees(-181) == 179
    assert wrap_degrees(270) == -90


# ENVELOPE AND SETTLING

@pytest.mark.parametrize("change, settled", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_settled_limit(change, settled):
    found = settling(*growing(change))
    assert found.change_pct == pytest.approx(change, abs=2e-4)
    assert found.settled is settled
    assert SETTLED_CHANGE_PCT == 0.1


@pytest.mark.parametrize("change", [14.0, -14.0, 1.0, -1.0])
def test_growing_and_decaying_sines_fail(change):
    # 14 % per cycle is the growth rate of the ideal loop (1.4e5 per second at 1 MHz).
    time, values = growing(change)
    with pytest.raises(UnsettledError, match="grows" if change > 0 else "decays"):
        require_settled(time, values)


def test_settled_sine_passes():
    time, values = growing(0.0)
    found = require_settled(time, values)
    assert abs(found.change_pct) < 1e-6
    assert found.amplitude == pytest.approx(0.5, rel=1e-5)
    assert found.cycles == 19


@pytest.mark.parametrize("even", [True, False], ids=["even", "uneven"])
@pytest.mark.parametrize("steep_first", [True, False])
def test_settling_picks_the_worst_cycle(steep_first, even):
    # A step of 0.3 % and one of 0.05 % in either order, each where a cycle starts.
    time = uniform(20.3, 150) if even else uneven(20.3, **SPARSE)
    steps = [(6e-6, 0.003), (14e-6, -0.0005)] if steep_first else [(6e-6, 0.0005), (14e-6, -0.003)]
    scale = np.ones(len(time))
    for at, size in steps:
        scale[time >= at] *= 1 + size
    found = settling(time, VMID + 0.5 * scale * np.sin(OMEGA * time))
    assert found.change_pct == pytest.approx(0.3 if steep_first else -0.3, rel=1e-3)
    assert not found.settled


def stepped(size, at_cycle, per_cycle=150):
    """A settled sine whose amplitude steps by the fraction size at_cycle cycles from the start."""
    time = uniform(20.3, per_cycle)
    scale = np.where(time >= at_cycle / F0, 1 + size, 1.0)
    return time, VMID + 0.5 * scale * np.sin(OMEGA * time)


@pytest.mark.parametrize("size", [0.0015, 0.0017, 0.0019, -0.0015, -0.0017, -0.0019])
@pytest.mark.parametrize("phase", [0.0, 0.25, 0.375, 0.5, 0.625, 0.75])
def test_step_in_mid_cycle_is_seen_in_full(size, phase):
    # Phase 0 is where a cycle starts, 0.5 is mid-cycle. One amplitude a cycle reads a
    # mid-cycle step as two changes of half its size, so 0.19 % would pass as 0.095 %.
    found = settling(*stepped(size, 10 + phase))
    assert found.change_pct == pytest.approx(100 * size, rel=1e-3)
    assert not found.settled


@pytest.mark.parametrize("size, settled", [(0.00101, False), (-0.00101, False), (0.00099, True), (-0.00099, True),
                                           (0.0009, True), (-0.0009, True)])
def test_step_at_the_limit_anywhere_in_the_cycle(size, settled):
    # 64 places across one cycle, and one between the two samples at the peak
    for phase in list(np.arange(64) / 64) + [0.25 + 0.5 / 150]:
        found = settling(*stepped(size, 10 + phase))
        assert found.change_pct == pytest.approx(100 * size, rel=1e-3), phase
        assert found.settled is settled, phase


@pytest.mark.parametrize("values, says", [
    (np.full(3046, VMID), "flat"),
    (VMID + 0.5 * np.sin(OMEGA * uniform(20.3, 150)) * np.where(uniform(20.3, 150) < 12e-6, 1, np.nan),
     "non-finite"),
    (VMID + 0.5 * np.sin(OMEGA * uniform(20.3, 150))[:-1], "differ in shape"),
])
def test_settling_of_garbled_input_fails(values, says):
    with pytest.raises(MeasureError, match=says):
        settling(uniform(20.3, 150), values)


def test_settling_needs_three_cycles():
    time = uniform(3.1, 150)
    with pytest.raises(MeasureError, match="needs 3 whole cycles, found 2"):
        settling(time, VMID + 0.5 * np.sin(OMEGA * time))


def test_envelope_per_cycle():
    time, values = growing(1.0, cycles=10.5)
    middles, amplitudes = envelope(time, values)
    assert len(middles) == len(amplitudes) == 9
    assert np.allclose(amplitudes[1:] / amplitudes[:-1], 1.01, rtol=1e-6)
    assert np.allclose(np.diff(middles), 1 / F0, rtol=1e-2)


# SETTLING ON UNEVEN TIME POINTS
# ngspice writes unevenly spaced points. Every case below runs on fixed draws of such points.

def uneven(cycles, shortest=1 / 80, longest=1 / 20, gaps=0.0, gap=0.08, seed=SEED):
    """Time points whose steps are drawn between shortest and longest periods, with a fraction
    gaps of them replaced by a step of gap periods."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(cycles / shortest) + 10)
    steps[generator.random(len(steps)) < gaps] = gap
    time = np.concatenate([[0.0], np.cumsum(steps)]) / F0
    return time[time <= cycles / F0]


def growing_on(time, change_pct, amplitude=0.5):
    rate = math.log(1 + change_pct / 100) * F0
    return VMID + amplitude * np.exp(rate * time) * np.sin(OMEGA * time + 0.2)


SPARSE = dict(shortest=1 / 80, longest=1 / 20)  # steps of T/80 to T/20
GAPPED = dict(shortest=1 / 300, longest=1 / 60, gaps=0.02)  # about 100 points a cycle, gaps of 8 %


@pytest.mark.parametrize("points", [SPARSE, GAPPED], ids=["sparse", "gapped"])
def test_constant_sine_on_uneven_points_is_settled(points):
    time = uneven(20.3, **points)
    assert np.diff(time).max() * F0 <= 0.08 + 1e-9
    found = require_settled(time, growing_on(time, 0.0))
    assert abs(found.change_pct) < 1e-3
    assert found.amplitude == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("points", [SPARSE, GAPPED], ids=["sparse", "gapped"])
@pytest.mark.parametrize("change", [0.15, -0.15])
def test_sine_growing_on_uneven_points_fails(points, change):
    time = uneven(20.3, **points)
    with pytest.raises(UnsettledError, match="grows" if change > 0 else "decays"):
        require_settled(time, growing_on(time, change))
    assert settling(time, growing_on(time, change)).change_pct == pytest.approx(change, abs=2e-3)


@pytest.mark.parametrize("change, settled", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_settled_limit_on_uneven_points(change, settled):
    time = uneven(20.3, **SPARSE)
    assert settling(time, growing_on(time, change)).settled is settled


def test_distorted_sine_on_uneven_points_is_settled():
    # 1.5 % of third and 2 % of second harmonic, more than THD of V02 asks of the oscillator
    time = uneven(20.3, **SPARSE)
    angle = OMEGA * time + 0.2
    values = VMID + 0.5 * np.sin(angle) + 0.0075 * np.sin(3 * angle + 0.7) + 0.01 * np.sin(2 * angle + 1.3)
    assert abs(settling(time, values).change_pct) < 0.01


@pytest.mark.parametrize("size", [0.0015, -0.0019])
@pytest.mark.parametrize("phase", [0.0, 0.25, 0.375, 0.5, 0.875])
def test_step_on_uneven_points_is_seen_in_full(size, phase):
    time = uneven(20.3, **SPARSE)
    scale = np.where(time >= (10 + phase) / F0, 1 + size, 1.0)
    found = settling(time, VMID + 0.5 * scale * np.sin(OMEGA * time))
    assert found.change_pct == pytest.approx(100 * size, abs=2e-3)
    assert not found.settled


@pytest.mark.parametrize("size, settled", [(0.00101, False), (-0.00101, False), (0.00099, True), (-0.00099, True)])
def test_step_at_the_limit_on_uneven_points(size, settled):
    time = uneven(20.3, **SPARSE)
    for phase in np.arange(16) / 16:
        scale = np.where(time >= (10 + phase) / F0, 1 + size, 1.0)
        assert settling(time, VMID + 0.5 * scale * np.sin(OMEGA * time)).settled is settled, phase


@pytest.mark.parametrize("change", [14.0, -14.0, 1.0, -1.0])
def test_fast_growth_and_decay_on_uneven_points_fail(change):
    time = uneven(20.3, **SPARSE)
    with pytest.raises(UnsettledError, match="grows" if change > 0 else "decays"):
        require_settled(time, growing_on(time, change))


def test_half_cycle_with_too_few_points_fails():
    time = uniform(20.3, 14)
    with pytest.raises(MeasureError, match="7 samples, too few to fit a sine"):
        settling(time, VMID + 0.5 * np.sin(OMEGA * time + 0.2))


def test_command_on_uneven_quadrature(tmp_path, capsys):
    time = uneven(20.3, **GAPPED)
    v01 = VMID + 0.75 * np.cos(OMEGA * time + 0.2)
    v02 = growing_on(time, 0.0)
    path = tmp_path / "osc.data"
    path.write_text(" time v(v01) v(v02)\n" + "".join(" %.8e %.8e %.8e\n" % row for row in zip(time, v01, v02)))
    assert osc.main([str(path), "--signals", "v01", "v02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settled"] == 1 and found["envelope_change_pct"] < 1e-3
    assert found["frequency_hz"] == pytest.approx(F0, rel=1e-4)
    assert found["phase_error_deg"] < 0.01


def test_settled_benches_cap_the_time_step():
    # a settled figure needs the time step held to 5 ns, T/200 at 1 MHz
    config = tomllib.loads((ROOT / "signoff" / "otra_quad_osc.toml").read_text())
    settled = ("dholp.measure.osc", "dholp.measure.startup", "dholp.measure.supply", "dholp.measure.otra thd")
    decks = [ROOT / bench["deck"] for bench in config["bench"] if any(name in bench.get("post", "") for name in settled)]
    decks.append(ROOT / "benches" / "osc" / "worked_example.sp")
    assert ROOT / "benches" / "otra" / "otra_thd.sp" in decks
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines() if re.match(r"\s*\.?tran\s", line, re.I)]
        assert lines, deck
        for words in lines:
            assert len(words) >= 5 and bench.spice_number(words[4]) <= 5e-9, (deck, words)


# GROWTH RATE

def exponential(sigma, cycles, amplitude=1e-3, per_cycle=100, centre=0.0, factor=None):
    """A sine from amplitude at t = 0 whose envelope is exp(sigma t), times factor(t) if given."""
    time = uniform(cycles, per_cycle)
    envelope = amplitude * np.exp(sigma * time) * (1.0 if factor is None else factor(time))
    return time, centre + envelope * np.sin(OMEGA * time + 0.2)


@pytest.mark.parametrize("sigma, cycles, amplitude, centre", [
    (1.5e3, 400.5, 1e-3, 0.0),  # the loop at 7:8 with R0 = 10 MOhm and Rin = 2 kOhm
    (2.4e5, 30.5, 1e-5, 0.0),  # the loop at 7:10 with R0 = 30 MOhm and Rin = 1 kOhm
    (-2.4e5, 30.5, 1.0, 0.0),
    (-3e4, 60.5, 0.5, VMID),
])
def test_growth_rate_of_growing_and_decaying_sines(sigma, cycles, amplitude, centre):
    found = growth_rate(*exponential(sigma, cycles, amplitude, 50, centre), centre)
    assert found.sigma == pytest.approx(sigma, rel=1e-4)
    assert found.frequency == pytest.approx(F0, rel=1e-6)
    assert found.residual_pct < 1e-3


@pytest.mark.parametrize("cycles, found", [(21.5, 20), (20.5, 19)])
def test_growth_rate_needs_twenty_cycles(cycles, found):
    time, values = exponential(5e4, cycles)
    if found < GROWTH_MIN_CYCLES:
        with pytest.raises(MeasureError, match="needs 20 whole cycles about 0, found 19"):
            growth_rate(time, values, 0.0)
    else:
        assert growth_rate(time, values, 0.0).cycles == found


@pytest.mark.parametrize("change, readable", [(0.51, True), (0.49, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_growth_rate_needs_a_clear_change(change, readable, sign):
    # 30.5 cycles hold 29 whole cycles, whose middles span 28 us.
    sigma = sign * change / 28e-6
    time, values = exponential(sigma, 30.5, 1e-3 if sign > 0 else 1.0)
    if readable:
        assert growth_rate(time, values, 0.0).sigma == pytest.approx(sigma, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="changes by a factor of only 1.63"):
            growth_rate(time, values, 0.0)


def alternate(depth):
    """A factor of 1 + depth and 1 - depth on alternate cycles between rising crossings."""
    return lambda time: 1 + depth * np.where(np.floor(time * F0 - 1 + 0.1 / math.pi) % 2 == 0, 1, -1)


@pytest.mark.parametrize("depth, exponential_enough", [(0.018, True), (0.019, False)])
def test_growth_rate_residual_limit(depth, exponential_enough):
    # 40 cycles of 5 % growth each, so 1 % of the change is 0.02 of ln(amplitude).
    time, values = exponential(5e4, 41.5, factor=alternate(depth))
    if exponential_enough:
        assert growth_rate(time, values, 0.0).residual_pct == pytest.approx(0.99, abs=0.01)
    else:
        with pytest.raises(NotExponentialError, match="1.04 % of its change"):
            growth_rate(time, values, 0.0)


@pytest.mark.parametrize("factor", [
    lambda time: 1 / (1 + np.exp(5e4 * (time - 40e-6))),  # saturates
    lambda time: np.exp(-5e4 * time) * (1 + time / 5e-6),  # grows linearly
    lambda time: np.where(time < 30e-6, 1.0, 1.1),  # steps by 10 % in mid-record
])
def test_envelope_that_is_no_exponential_fails(factor):
    with pytest.raises(NotExponentialError):
        growth_rate(*exponential(5e4, 60.5, factor=factor), 0.0)


def glitch(time, values):
    values = values.copy()
    values[2025:2028] *= -1  # about the peak of cycle 20
    return time, values


@pytest.mark.parametrize("time, values, centre, says", [
    (np.empty(0), np.empty(0), 0.0, "0 samples"),
    (*exponential(5e4, 30.5)[:1], exponential(5e4, 30.5)[1][:-1], 0.0, "differ in shape"),
    (*exponential(5e4, 30.5, factor=lambda time: np.where(time < 20e-6, 1.0, np.nan)), 0.0, "non-finite"),
    (*exponential(5e4, 30.5, factor=lambda time: np.where(time < 28.5e-6, 1.0, 0.0)), 0.0, "flat"),
    (*exponential(5e4, 30.5), None, "centre None"),
    (*exponential(5e4, 30.5), math.nan, "centre nan"),
    (*glitch(*exponential(5e4, 30.5)), 0.0, "missing or extra"),
])
def test_growth_rate_of_garbled_input_fails(time, values, centre, says):
    with pytest.raises(MeasureError, match=says):
        growth_rate(time, values, centre)


def test_growth_command(tmp_path, capsys):
    time, values = exponential(2.4e5, 40.5, 1e-5)
    path = tmp_path / "growth.data"
    path.write_text(" time v(v02)\n" + "".join(" %.12e %.12e\n" % row for row in zip(time, values)))
    assert growth.main([str(path), "--signal", "v02", "--centre", "0", "--start", "5e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["sigma_per_s"] == pytest.approx(2.4e5, rel=1e-4)
    assert found["cycles"] == 34

    assert growth.main([str(path), "--signal", "v02", "--centre", "0", "--start", "25e-6"]) == 2
    assert "needs 20 whole cycles about 0, found 14" in capsys.readouterr().err
    assert growth.main([str(CASES / "truncated.data"), "--signal", "v02", "--centre", "0"]) == 2
    assert "truncated.data, line 4" in capsys.readouterr().err


# START-UP

def test_startup_of_a_live_loop():
    found = startup_time(*power_up(100e-6, 0.5))
    assert found.reached and found.reason is None
    assert found.seconds == pytest.approx(100e-6, abs=0.5e-6)
    assert found.amplitude == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("amplitude, reached", [(AMPLITUDE_FLOOR - 0.001, False), (AMPLITUDE_FLOOR + 0.001, True)])
def test_startup_amplitude_floor(amplitude, reached):
    time, values = power_up(100e-6, amplitude)
    found = startup_time(time, values)
    assert found.reached is reached
    if reached:
        assert found.seconds == pytest.approx(100e-6, abs=0.5e-6)
    else:
        assert found.seconds == pytest.approx(time[-1]) and found.seconds > STARTUP_LIMIT
        assert "under the 0.3 V floor" in found.reason


@pytest.mark.parametrize("t90, reached", [(299e-6, True), (301e-6, False)])
def test_startup_near_window_end(t90, reached):
    # The settled amplitude comes from an earlier run, because this one is still growing at its end.
    time, values = power_up(t90, 0.5, window=300e-6, rate=1e5)
    found = startup_time(time, values, amplitude=0.5)
    assert found.reached is reached
    if reached:
        assert found.seconds == pytest.approx(t90, abs=0.5e-6)
    else:
        assert found.seconds == pytest.approx(300e-6)
        assert "never reaches 90 %" in found.reason


def test_startup_unsettled_end_fails():
    time, values = power_up(250e-6, 0.5, rate=1e5)
    found = startup_time(time, values)
    assert not found.reached
    assert found.seconds == pytest.approx(300e-6)
    assert "not settled" in found.reason


def test_startup_of_a_dead_loop():
    generator = np.random.default_rng(SEED)
    time = uniform(300, 50)
    values = VMID * np.minimum(time / 1e-6, 1.0) + 1e-6 * generator.standard_normal(len(time))
    found = startup_time(time, values)
    assert not found.reached and found.seconds == pytest.approx(300e-6)


def test_startup_ramp_is_no_swing():
    # 90 % of a 0.3 V swing is far below the 1.65 V step of the ramp.
    time, values = power_up(150e-6, 0.32)
    assert startup_time(time, values).seconds == pytest.approx(150e-6, abs=0.5e-6)


def test_startup_short_window_cannot_fail_quietly():
    time, values = power_up(250e-6, 0.5, window=150e-6)
    with pytest.raises(MeasureError, match="not longer than the 200 us limit"):
        startup_time(time, values, amplitude=0.5)


def test_startup_command(tmp_path, capsys):
    time, values = power_up(100e-6, 0.5)
    path = tmp_path / "startup.data"
    np.savetxt(path, np.column_stack([time, values]), fmt="%.8e")
    assert startup.main([str(path), "--signal", "v02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["startup_us"] == pytest.approx(100, abs=0.5)
    assert found["settled_amplitude_v"] == pytest.approx(0.5, rel=1e-4)


# SUPPLY SENSITIVITY

def sensitivity(low, nominal, high):
    return supply_sensitivity([(3.0, low), (3.3, nominal), (3.6, high)])


def test_supply_steep_half_in_either_order():
    first = sensitivity(990e3, 1000e3, 1000e3)
    second = sensitivity(1000e3, 1000e3, 1010e3)
    for found in (first, second):
        assert found.endpoint_pct_per_v == pytest.approx(10 / 6)
        assert found.worst_pct_per_v == pytest.approx(10 / 3)
    assert first.lower_pct_per_v == pytest.approx(10 / 3) and first.upper_pct_per_v == 0
    assert second.upper_pct_per_v == pytest.approx(10 / 3) and second.lower_pct_per_v == 0


@pytest.mark.parametrize("height", [10e3, -10e3, 3e3])
def test_supply_peak_at_nominal(height):
    found = sensitivity(1000e3, 1000e3 + height, 1000e3)
    assert found.endpoint_pct_per_v == 0
    assert found.worst_pct_per_v == pytest.approx(100 * abs(height) / (1000e3 + height) / 0.3)


@pytest.mark.parametrize("slope, over", [(2.01, True), (1.99, False)])
@pytest.mark.parametrize("half", ["lower", "upper"])
def test_supply_limit_in_each_half(slope, over, half):
    step = 1000e3 * slope / 100 * 0.3
    other = 0.5 * step
    points = (1000e3 - step, 1000e3, 1000e3 + other) if half == "lower" else (1000e3 - other, 1000e3, 1000e3 + step)
    found = sensitivity(*points)
    assert found.worst_pct_per_v == pytest.approx(slope)
    assert (found.worst_pct_per_v > 2) is over
    assert found.endpoint_pct_per_v < 2


def test_supply_order_of_points_does_not_matter():
    found = supply_sensitivity([(3.6, 1000e3), (3.0, 990e3), (3.3, 1000e3)])
    assert found.worst_pct_per_v == pytest.approx(10 / 3)


@pytest.mark.parametrize("points, says", [
    ([(3.0, 990e3), (3.6, 1000e3)], "no frequency at 3.3 V"),
    ([(3.0, 990e3), (3.3, 1000e3), (3.3, 1000e3), (3.6, 1e6)], "two frequencies at 3.3 V"),
    ([(3.0, 990e3), (3.3, 1000e3), (3.5, 1000e3)], "supply 3.5 V is none of"),
    ([(3.0, 0.0), (3.3, 1000e3), (3.6, 1000e3)], "not a positive number"),
    ([(3.0, math.nan), (3.3, 1000e3), (3.6, 1000e3)], "not a positive number"),
])
def test_supply_bad_points(points, says):
    with pytest.raises(MeasureError, match=says):
        supply_sensitivity(points)


def test_supply_command(tmp_path, capsys):
    paths = []
    for vdd, frequency in [(3.0, 0.99 * F0), (3.3, F0), (3.6, F0)]:
        time = uniform(20.3, 100, frequency)
        paths.append("%g=%s" % (vdd, tmp_path / ("f%g.data" % vdd)))
        np.savetxt(paths[-1].split("=")[1], np.column_stack([time, np.sin(2 * math.pi * frequency * time)]))
    assert supply.main(paths + ["--signal", "v02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["fsens_pct_per_v"] == pytest.approx(10 / 3, rel=1e-3)
    assert found["fsens_endpoint_pct_per_v"] == pytest.approx(10 / 6, rel=1e-3)
    assert found["frequency_3v0_hz"] == pytest.approx(0.99 * F0, rel=1e-5)


# OSCILLATOR COMMAND

def quadrature_file(path, change_pct=0.0, v01_change_pct=None):
    time = uniform(20.3, 150)
    scale = np.exp(math.log(1 + change_pct / 100) * F0 * time)
    if v01_change_pct is None:
        v01_change_pct = change_pct
    v01 = VMID + 0.75 * np.exp(math.log(1 + v01_change_pct / 100) * F0 * time) * np.cos(OMEGA * time + 0.2)
    v02 = VMID + 0.5 * scale * np.sin(OMEGA * time + 0.2)
    path.write_text(" time v(v01) v(v02)\n" + "".join(" %.8e %.8e %.8e\n" % row for row in zip(time, v01, v02)))
    return path


def test_command_on_settled_quadrature(tmp_path, capsys):
    path = quadrature_file(tmp_path / "osc.data")
    assert osc.main([str(path), "--signals", "v01", "v02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["frequency_hz"] == pytest.approx(F0, rel=1e-5)
    assert found["frequency_crossings_hz"] == pytest.approx(F0, rel=1e-5)
    assert found["freq_methods_pct"] < 1e-3
    assert found["thd_pct"] < 1e-3 and found["thd_v01_pct"] < 1e-3
    assert found["phase_deg"] == pytest.approx(90, abs=1e-3)
    assert found["phase_error_deg"] < 1e-3
    assert found["settled"] == 1
    assert found["envelope_change_pct"] < 1e-5


@pytest.mark.parametrize("change", [0.5, -0.5])
def test_command_fails_unsettled(tmp_path, capsys, change):
    path = quadrature_file(tmp_path / "osc.data", change)
    assert osc.main([str(path), "--signals", "v01", "v02"]) == 1
    output = capsys.readouterr()
    found = figures(output.out)
    assert found["settled"] == 0
    assert found["envelope_change_pct"] == pytest.approx(0.5, rel=1e-3)
    assert all(math.isnan(found[name]) for name in ["frequency_hz", "thd_pct", "phase_error_deg"])
    assert ("grows" if change > 0 else "decays") in output.err


@pytest.mark.parametrize("v01_change, v02_change, worst", [(0.3, 0.05, "v01"), (0.05, -0.3, "v02")])
def test_command_names_the_worst_signal(tmp_path, capsys, v01_change, v02_change, worst):
    path = quadrature_file(tmp_path / "osc.data", v02_change, v01_change)
    assert osc.main([str(path), "--signals", "v01", "v02"]) == 1
    output = capsys.readouterr()
    assert figures(output.out)["envelope_change_pct"] == pytest.approx(0.3, rel=1e-3)
    assert "%s is not settled" % worst in output.err


# AGAINST NGSPICE

def test_thd_against_ngspice_fourier(tmp_path):
    lines = ["B1 x 0 V = 1.65 + 0.5*sin(2*pi*1e6*time) + 0.015*sin(4*pi*1e6*time + 0.4)"
             " + 0.005*sin(6*pi*1e6*time + 1.1)",
             "R1 x 0 1k",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "tran 5n 20.4u 0 5n", "fourier 1meg v(x)", "wrdata wave.data v(x)", ".endc"]
    log = ngspice(tmp_path, lines)
    match = re.search(r"Fourier analysis for v\(x\):\s*No\. Harmonics: 10, THD: (\S+) %", log)
    assert match, log
    theirs = float(match[1])

    waves = read_wrdata(tmp_path / "wave.data")
    ours = thd(waves.time, waves.signal("x"))
    exact = math.sqrt(10)
    assert ours == pytest.approx(theirs, rel=0.02)
    assert ours == pytest.approx(exact, rel=0.01)
    assert theirs == pytest.approx(exact, rel=0.01)


def test_frequency_and_phase_of_ngspice_low_pass(tmp_path, capsys):
    # A 1 MHz sine through a low-pass with its corner at 1 MHz, which lags by 45 degrees.
    lines = ["V1 in 0 sin(1.65 0.5 1meg)", "R1 in out 1k", "C1 out 0 159.1549p",
             ".control", "set num_threads=1", "set wr_vecnames",
             "tran 5n 25.37u 0 5n", "wrdata lowpass.data v(in) v(out)", ".endc"]
    ngspice(tmp_path, lines)
    waves = read_wrdata(tmp_path / "lowpass.data")
    kept = waves.time >= 5e-6
    time, output = waves.time[kept], waves.signal("out")[kept]

    by_fft = frequency_fft(time, output)
    by_crossings = frequency_crossings(time, output)
    assert by_fft == pytest.approx(by_crossings, rel=1e-4)
    assert by_fft == pytest.approx(F0, rel=1e-4)
    assert by_crossings == pytest.approx(F0, rel=1e-4)
    assert phase(time, output, waves.signal("in")[kept], by_fft) == pytest.approx(-45, abs=0.1)
    assert require_settled(time, output).amplitude == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)

    assert osc.main([str(tmp_path / "lowpass.data"), "--signals", "in", "out", "--start", "5e-6",
                     "--phase", "45"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_deg"] == pytest.approx(45, abs=0.1)
    assert found["phase_error_deg"] < 0.1
    assert found["settled"] == 1


def test_growth_per_cycle_of_an_ngspice_low_pass(tmp_path):
    # A sine growing by 0.15 % a cycle through a low-pass at 1 MHz, with the time step capped at 5 ns
    # as in the benches; past the filter's transient it still grows by 0.15 % a cycle.
    rate = math.log(1.0015) * F0
    lines = ["B1 in 0 V = 1.65 + 0.5*exp(%.6g*time)*sin(2*pi*1e6*time)" % rate, "R1 in out 1k", "C1 out 0 159.1549p",
             ".control", "set num_threads=1", "set wr_vecnames", "tran 5n 25.37u 0 5n", "wrdata growing.data v(out)",
             ".endc"]
    ngspice(tmp_path, lines)
    waves = read_wrdata(tmp_path / "growing.data")
    kept = waves.time >= 5e-6
    found = settling(waves.time[kept], waves.signal("out")[kept])
    assert found.change_pct == pytest.approx(0.15, abs=2e-3)
    assert not found.settled
