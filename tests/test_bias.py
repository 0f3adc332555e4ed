import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dholp.measure import bias as measure
from dholp.measure.waveform import MeasureError
from dholp.cells import bias
from dholp.devices.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
LOADS = ROOT / "benches" / "bias" / "loads.inc"
OTRA = ROOT / "views" / "otra.spice"


# SIZING

def test_the_current_keeps_the_fast_corner_under_the_otra_limit():
    sizes = {size.name: size.value for size in bias.design().sizes}
    most = bias.OTRA_IDD_LIMIT / bias.OTRA_IDD_PER_BIAS * 1e6
    assert sizes["I_bias"] * sizes["spread_fast"] == pytest.approx(most / (1 + bias.MARGIN), rel=1e-9)
    assert sizes["I_bias"] * sizes["spread_slow"] > bias.FLOOR * 1e6


def test_a_slow_corner_just_under_the_floor_is_refused(monkeypatch):
    sizes = {size.name: size.value for size in bias.design().sizes}
    slow = sizes["I_bias"] * sizes["spread_slow"] * 1e-6
    monkeypatch.setattr(bias, "FLOOR", slow * 1.001)
    with pytest.raises(SizingError, match="floor"):
        bias.design()
    monkeypatch.setattr(bias, "FLOOR", slow * 0.999)
    bias.design()


# TABLE

def synthetic_table(path, vgs_of):
    """A table whose VGS at each slice follows vgs_of(corner, temperature, density)."""
    lines = [bias.FIRST_LINE, ",".join(bias.COLUMNS)]
    for corner, temperature in bias.SLICES:
        densities = np.geomspace(0.05, 50, 60)
        for density in densities:
            lines.append("%s,%g,%.6f,%.6g" % (corner, temperature, vgs_of(corner, temperature, density), density))
    path.write_text("\n".join(lines) + "\n")
    return path


def crossing_table(path, crossing):
    """VGS = 1 + 0.1 ln(J) with a temperature term that vanishes at J = crossing, past the rppd ratio."""
    target = bias.resistance_ratio(125.0) / bias.resistance_ratio(-40.0)

    def vgs(corner, temperature, density):
        base = 1.0 + 0.1 * math.log(density / crossing)
        slope = 0.002 * math.log(density / crossing)
        if temperature == 125.0:
            return base * target * (1 + slope)
        return base * (1 - slope) if temperature == -40.0 else base
    return synthetic_table(path, vgs)


@pytest.mark.parametrize("crossing", [1.5, 6.0])
def test_the_zero_temperature_point_is_where_the_ratio_matches(tmp_path, crossing):
    table = bias.read_table(crossing_table(tmp_path / "table.csv", crossing))
    assert bias.zero_temperature_density(table) == pytest.approx(crossing, rel=1e-3)


def test_a_table_without_a_zero_temperature_point_is_refused(tmp_path):
    path = synthetic_table(tmp_path / "table.csv", lambda corner, temperature, density: 1 + 0.1 * math.log(density))
    with pytest.raises(SizingError, match="no zero-temperature point"):
        bias.zero_temperature_density(bias.read_table(path))


def test_the_committed_table_reads_and_rises():
    table = bias.read_table()
    assert set(table) == set(bias.SLICES)
    for vgs, density in table.values():
        assert np.all(np.diff(vgs) > 0) and np.all(np.diff(density) > 0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "line 1"),
    (lambda lines: lines[:1] + ["corner,temp,vgs,density"] + lines[2:], "line 2"),
    (lambda lines: lines[:3] + ["tt,-40,0.61"] + lines[4:], "fields"),
    (lambda lines: lines[:3] + ["tt,-40,0.61,x"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + ["nokit,27,0.61,1"] + lines[4:], "no slice"),
    (lambda lines: lines[:3] + [lines[2]] + lines[4:], "must both rise"),
    (lambda lines: lines[:3] + ["tt,-40,0.61,-1"] + lines[4:], "positive"),
    (lambda lines: [line for line in lines if not line.startswith("fast,")], "fewer than 2 rows"),
])
def test_a_garbled_table_is_refused(tmp_path, change, message):
    lines = bias.TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(SizingError, match=message):
        bias.read_table(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        bias.read_table(tmp_path / "none.csv")


def test_a_density_off_the_table_is_refused():
    with pytest.raises(SizingError, match="outside"):
        bias.vgs_at(bias.read_table(), ("tt", 27.0), 1e6)


# LOADS

def devices(text, subcircuit, names):
    body = re.search(r"(?ms)^\.subckt %s .*?^\.ends" % subcircuit, text)[0]
    return sorted(re.search(r"(w=\S+ l=\S+)", line)[1] for line in body.splitlines()
                  if any(line.startswith(name) for name in names))


def test_the_load_replicas_match_the_otra_bias_inputs():
    otra, loads = OTRA.read_text(), LOADS.read_text()
    assert devices(loads, "otra_inputs", ["XMn"]) == devices(otra, "otra_nbias", ["XM0_"])
    assert devices(loads, "otra_inputs", ["XMp"]) == devices(otra, "otra_pbias", ["XM0_"])
    assert devices(loads, "otra_inputs", ["XCn", "XCp"]) == devices(otra, "otra", ["XCbn", "XCbp"])
    assert devices(loads, "otra_inputs", ["XMr"]) == devices(otra, "otra", ["XMcr"])


# OUTPUT CURRENTS

def currents(**changes):
    values = {output + "_ua": 2.4 for output in measure.OUTPUTS}
    values.update(changes)
    return values


def test_every_output_is_read():
    assert measure.output_currents(currents(ibp3_ua=2.2)) == {**{o: 2.4 for o in measure.OUTPUTS}, "ibp3": 2.2}


def test_a_missing_output_fails():
    values = currents()
    del values["ibnv_ua"]
    with pytest.raises(MeasureError, match="no ibnv_ua"):
        measure.output_currents(values)


@pytest.mark.parametrize("current, fails", [(0.49, True), (0.51, False)])
def test_a_stopped_output_fails(current, fails):
    if fails:
        with pytest.raises(MeasureError, match="stopped"):
            measure.output_currents(currents(ibn2_ua=current))
    else:
        measure.output_currents(currents(ibn2_ua=current))


# SUPPLY SLOPE

def supply_values(low, nominal, high, output="ibp1"):
    values = {}
    for name in measure.OUTPUTS:
        values.update({"%s_3v0" % name: 2.4e-6, "%s_3v3" % name: 2.4e-6, "%s_3v6" % name: 2.4e-6})
    values.update({"%s_3v0" % output: low, "%s_3v3" % output: nominal, "%s_3v6" % output: high})
    return values


@pytest.mark.parametrize("low, high, expected", [
    (2.4e-6 * (1 - 0.003), 2.4e-6 * (1 + 0.006), 0.6 / 0.3),
    (2.4e-6 * (1 - 0.006), 2.4e-6 * (1 + 0.003), 0.6 / 0.3),
])
def test_the_steeper_half_is_the_slope(low, high, expected):
    slopes = measure.supply_slopes(supply_values(low, 2.4e-6, high))
    assert slopes["ibp1"] == pytest.approx(expected, rel=1e-9)
    assert slopes["ibn1"] == 0


def test_a_sink_read_as_negative_gives_its_magnitude_slope():
    slopes = measure.supply_slopes(supply_values(-2.39e-6, -2.4e-6, -2.41e-6))
    assert slopes["ibp1"] == pytest.approx(100 * 0.01 / 2.4 / 0.3, rel=1e-9)


def test_a_missing_supply_fails():
    values = supply_values(2.4e-6, 2.4e-6, 2.4e-6)
    del values["ibnl_3v6"]
    with pytest.raises(MeasureError, match="no ibnl_3v6"):
        measure.supply_slopes(values)


@pytest.mark.parametrize("current, fails", [(0.49e-6, True), (0.51e-6, False)])
def test_a_stopped_output_at_low_supply_fails(current, fails):
    if fails:
        with pytest.raises(MeasureError, match="stopped"):
            measure.supply_slopes(supply_values(current, 2.4e-6, 2.4e-6))
    else:
        measure.supply_slopes(supply_values(current, 2.4e-6, 2.4e-6))


@pytest.mark.parametrize("settled, fails", [(0.49e-6, True), (0.51e-6, False)])
def test_a_stopped_reference_fails(settled, fails):
    current = rising(30e-6, final=settled)
    if fails:
        with pytest.raises(MeasureError, match="stopped reference"):
            measure.entry_time(TIME, current, settled)
    else:
        assert measure.entry_time(TIME, current, settled) == pytest.approx(30e-6)


# START-UP

TIME = np.linspace(0, 100e-6, 1001)


def rising(settle_at, final=2.4e-6, error=0.0):
    """Zero until settle_at, then final times 1 + error."""
    return np.where(TIME < settle_at, 0.0, final * (1 + error))


def test_a_current_settles_when_it_enters_the_band_for_good():
    current = rising(30e-6)
    current[500] = 0  # one excursion at 50 us
    assert measure.entry_time(TIME, current, 2.4e-6) == pytest.approx(50.1e-6)


@pytest.mark.parametrize("error, settled", [(0.0099, True), (0.0101, False)])
def test_the_band_is_one_percent(error, settled):
    found = measure.settling_time(TIME, rising(30e-6, error=error), 2.4e-6, 1e-6)
    assert found.settled is settled
    assert found.seconds == pytest.approx(29e-6 if settled else 99e-6)


def test_a_current_settled_before_the_supply_reads_zero():
    assert measure.settling_time(TIME, rising(0), 2.4e-6, 10e-6) == (0.0, True)


@pytest.mark.parametrize("time, current, settled, ready, message", [
    (TIME[::-1], rising(30e-6)[::-1], 2.4e-6, 1e-6, "does not increase"),
    (TIME, rising(30e-6)[:-1], 2.4e-6, 1e-6, "differ in shape"),
    (TIME[:2], rising(30e-6)[:2], 2.4e-6, 1e-6, "too few"),
    (TIME, np.where(TIME > 50e-6, np.nan, 2.4e-6), 2.4e-6, 1e-6, "non-finite"),
    (TIME, rising(30e-6), math.nan, 1e-6, "not a finite number"),
    (TIME, rising(30e-6), 0.4e-6, 1e-6, "stopped reference"),
    (TIME, rising(30e-6), 2.4e-6, 100e-6, "outside"),
])
def test_a_garbled_record_fails(time, current, settled, ready, message):
    with pytest.raises(MeasureError, match=message):
        measure.settling_time(time, current, settled, ready)


class Waves:
    def __init__(self, signals):
        self.time, self.signals = TIME, signals

    def signal(self, name):
        return self.signals[name]


def supplies(ready):
    """The three supplies on TIME: two ramps that reach 3.3 V at their ready times, and a dip to 0 V
    from 50 us to 71 us."""
    return {"v(ramp_1us)": np.minimum(TIME / ready["ramp_1us"], 1) * 3.3,
            "v(ramp_1ms)": np.minimum(TIME / ready["ramp_1ms"], 1) * 3.3,
            "v(dip)": np.interp(TIME, [0, 50e-6, 51e-6, 71e-6, 72e-6, 100e-6], [3.3, 3.3, 0, 0, 3.3, 3.3])}


READY = {"ramp_1us": 1e-6, "ramp_1ms": 40e-6, "dip": 72e-6}


def startup_waves(late=None, never=None):
    """Every case settles at 5 us after its supply is ready; late outputs at 20 us, never ones never."""
    signals = supplies(READY)
    for output in measure.OUTPUTS:
        signals["dc_" + output] = np.full_like(TIME, 2.4e-6)
        for case, at in READY.items():
            delay = 20e-6 if (case, output) == late else 5e-6
            signals["%s_%s" % (case, output)] = rising(at + delay) if (case, output) != never else TIME * 0
    return Waves(signals)


@pytest.mark.parametrize("output", ["ibn1", "ibpl"])
def test_the_slowest_output_sets_each_case(monkeypatch, output):
    monkeypatch.setattr(measure, "CASES", READY)
    cases, unpowered, supply_on = measure.startup(startup_waves(late=("dip", output)))
    assert cases["dip"].seconds == pytest.approx(20e-6, abs=0.2e-6)
    assert cases["ramp_1us"].seconds == pytest.approx(5e-6, abs=0.2e-6)
    assert supply_on == pytest.approx(3.3)
    assert all(entry.current < measure.LEAST_CURRENT for entry in unpowered.values())


def test_a_case_that_never_settles_is_not_started(monkeypatch):
    monkeypatch.setattr(measure, "CASES", READY)
    cases, _, supply_on = measure.startup(startup_waves(never=("ramp_1ms", "ibnv")))
    assert not cases["ramp_1ms"].settled and cases["dip"].settled
    assert supply_on is None


# OFF AT 0 V

def test_an_output_settled_from_time_zero_is_caught_in_each_case(monkeypatch):
    monkeypatch.setattr(measure, "CASES", READY)
    waves = startup_waves()
    for case in READY:
        waves.signals[case + "_ibp2"] = waves.signals["dc_ibp2"].copy()
    _, unpowered, _ = measure.startup(waves)
    for case in READY:
        assert unpowered[case].output == "ibp2" and unpowered[case].current == 2.4e-6


@pytest.mark.parametrize("greater, lesser", [("ibn1", "ibpl"), ("ibpl", "ibn1")])
def test_the_greatest_output_names_the_case(monkeypatch, greater, lesser):
    monkeypatch.setattr(measure, "CASES", READY)
    waves = startup_waves()
    off = waves.signals["v(dip)"] < measure.OFF_SUPPLY
    waves.signals["dip_" + greater][off] = 0.8e-6
    waves.signals["dip_" + lesser][off] = 0.6e-6
    _, unpowered, _ = measure.startup(waves)
    assert unpowered["dip"].output == greater and unpowered["dip"].current == 0.8e-6
    assert unpowered["ramp_1us"].current == 0


def on_at(supply, current):
    """A record whose supply steps from 0 V to supply at 10 us and to 3.3 V at 20 us, with the output
    at current from 10 us on."""
    volts = np.where(TIME < 10e-6, 0.0, np.where(TIME < 20e-6, supply, 3.3))
    return volts, np.where(TIME < 10e-6, 0.0, current)


@pytest.mark.parametrize("supply, judged", [(0.19, 2.4e-6), (0.21, 0.0)])
def test_near_zero_is_under_the_supply_threshold(supply, judged):
    volts, current = on_at(supply, 2.4e-6)
    assert measure.unpowered_current(TIME, volts, current) == (judged, supply if judged else 0.0)


@pytest.mark.parametrize("current, started", [(0.49e-6, 1), (0.51e-6, 0)])
def test_an_output_at_0_v_must_stay_under_the_least_current(tmp_path, capsys, current, started):
    def early(columns, rows):
        row = rows[1 + columns.index("ramp_1ms_ibn3")]
        row[1] = current  # at 0.5 us, 1.65 mV of supply
    code, found, _ = run_main(capsys, write_files(tmp_path, tran_rows=early))
    assert code == 0 and found["started"] == started
    assert found["unpowered_ua_ramp_1ms"] == pytest.approx(current * 1e6)


def test_a_reverse_current_at_0_v_is_not_a_running_output():
    volts, current = on_at(0.0, -0.76e-6)
    assert measure.unpowered_current(TIME, volts, current) == (0.0, 0.0)


@pytest.mark.parametrize("volts, current, message", [
    (np.full_like(TIME, 0.2), np.zeros_like(TIME), "never falls under 0.2 V"),
    (np.where(TIME > 50e-6, np.nan, 0.0), np.zeros_like(TIME), "non-finite"),
    (np.zeros_like(TIME)[:-1], np.zeros_like(TIME), "differ in shape"),
    (np.zeros_like(TIME), np.where(TIME > 50e-6, np.nan, 0.0), "non-finite"),
])
def test_a_garbled_supply_fails(volts, current, message):
    time = TIME if len(volts) == len(TIME) else TIME[:-1]
    with pytest.raises(MeasureError, match=message):
        measure.unpowered_current(time, volts, current)


# COMMAND

def write_files(folder, operating=None, tran_rows=None):
    (folder / "op.txt").write_text("".join("%s = %r\n" % item for item in (operating or currents()).items()))
    (folder / "supply.txt").write_text(
        "".join("%s = %r\n" % item for item in supply_values(2.39e-6, 2.4e-6, 2.41e-6).items()))
    columns = ["v(%s)" % case for case in measure.CASES] + [
        "%s_%s" % (case, output) for case in ("dc",) + tuple(measure.CASES) for output in measure.OUTPUTS]
    time = np.linspace(0, 1.25e-3, 2501)
    rows = [time, np.minimum(time / 1e-6, 1) * 3.3, np.minimum(time / 1e-3, 1) * 3.3,
            np.interp(time, [0, 50e-6, 51e-6, 71e-6, 72e-6, 1.25e-3], [3.3, 3.3, 0, 0, 3.3, 3.3])]
    for case in ("dc",) + tuple(measure.CASES):
        for output in measure.OUTPUTS:
            ready = measure.CASES.get(case, 0)
            rows.append(np.where(time < ready + 1e-6, 0, 2.4e-6) if case != "dc" else np.full_like(time, 2.4e-6))
    if tran_rows:
        tran_rows(columns, rows)
    lines = ["time " + " ".join(columns)] + [" ".join("%.9e" % value for value in row) for row in np.array(rows).T]
    (folder / "tran.data").write_text("\n".join(lines) + "\n")
    return [str(folder / name) for name in ("op.txt", "supply.txt", "tran.data")]


def run_main(capsys, arguments):
    code = measure.main(arguments)
    output = capsys.readouterr()
    found = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return code, {name: float(value) for name, value in found.items()}, output.err


@pytest.mark.parametrize("low, high", [("ibp2", "ibnl"), ("ibnl", "ibp2")])
def test_the_command_prints_the_least_and_most_current(tmp_path, capsys, low, high):
    code, found, _ = run_main(capsys, write_files(tmp_path, currents(**{low + "_ua": 2.2, high + "_ua": 2.6})))
    assert code == 0
    assert found["least_ua"] == 2.2 and found["most_ua"] == 2.6
    assert found["started"] == 1 and found["slope_pct_per_v"] == pytest.approx(100 * 0.01 / 2.4 / 0.3)


def test_the_command_prints_zero_for_a_case_that_never_settles(tmp_path, capsys):
    def stop(columns, rows):
        rows[1 + columns.index("dip_ibp3")] = rows[1 + columns.index("dip_ibp3")] * 0.5
    code, found, _ = run_main(capsys, write_files(tmp_path, tran_rows=stop))
    assert code == 0 and found["started"] == 0


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    arguments = write_files(tmp_path)
    Path(arguments[2]).unlink()
    code, found, message = run_main(capsys, arguments)
    assert code == 2 and "started" not in found and "bias:" in message


def test_the_command_fails_on_a_garbled_operating_point(tmp_path, capsys):
    arguments = write_files(tmp_path)
    Path(arguments[0]).write_text("ibn1_ua = 2.4\nthis is no value\n")
    code, found, _ = run_main(capsys, arguments)
    assert code == 2 and not found


def test_the_command_fails_on_a_missing_supply_column(tmp_path, capsys):
    def drop(columns, rows):
        del rows[1 + columns.index("v(dip)")]
        columns.remove("v(dip)")
    code, found, message = run_main(capsys, write_files(tmp_path, tran_rows=drop))
    assert code == 2 and not found and "v(dip)" in message


# START-UP CASES

CASES = ROOT / "tests" / "cases" / "bias"


def test_the_committed_start_up_cases_are_the_scripts(tmp_path):
    subprocess.run([sys.executable, str(CASES / "startup_cases.py"), str(tmp_path)], check=True, timeout=60)
    for name in ("startup_started.data", "startup_never.data"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_a_record_that_started_from_off_passes(tmp_path, capsys):
    arguments = write_files(tmp_path)[:2] + [str(CASES / "startup_started.data")]
    code, found, _ = run_main(capsys, arguments)
    assert code == 0 and found["started"] == 1
    assert found["unpowered_ua_dip"] == pytest.approx(0.004)


def test_a_record_settled_from_time_zero_never_started(tmp_path, capsys):
    arguments = write_files(tmp_path)[:2] + [str(CASES / "startup_never.data")]
    code = measure.main(arguments)
    output = capsys.readouterr().out
    assert code == 0 and "started = 0" in output
    for case in measure.CASES:
        assert "bias: %s: ibn1 carries 2.358 uA at 0.00 V supply" % case in output
