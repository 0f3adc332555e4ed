import math
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest

from dholp.measure.waveform import MeasureError
from dholp.ngspice import BenchError
from dholp.osc import benches

CASES = Path(__file__).parent / "cases" / "osc"
F = 1e6


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# CONDITION

def test_condition_reads_signoff_environment(tmp_path):
    condition = benches.Condition(environment(tmp_path))
    assert (condition.corner, condition.vdd, condition.temp) == ("slow", 3.0, 125.0)
    assert condition.own


def test_a_crossing_runs_but_has_no_supply_sweep(tmp_path):
    assert not benches.Condition(environment(tmp_path, SIGNOFF_CORNER="ss_wcs_cold")).own


@pytest.mark.parametrize("vdd, temp", [("3.3", "125"), ("3.0", "27")])
def test_supply_sweep_runs_only_at_the_corners_own_supply_and_temperature(tmp_path, vdd, temp):
    assert not benches.Condition(environment(tmp_path, SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)).own


@pytest.mark.parametrize("changes", [{"SIGNOFF_VDD": None}, {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_CORNER": "slow corner"},
                                     {"SIGNOFF_HEADER": "/nonexistent/header.spice"}])
def test_condition_refuses_a_missing_or_garbled_environment(tmp_path, changes):
    with pytest.raises(BenchError):
        benches.Condition(environment(tmp_path, **changes))


# SAVED STATES

def test_state_names_hold_corner_supply_and_temperature():
    assert benches.state_path("fast", 3.3, -40.0).name == "fast_3.3v_-40c.ic"


def test_a_missing_state_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="make osc-states"):
        benches.read_state(tmp_path / "tt_3.3v_27c.ic")


@pytest.mark.parametrize("text", ["* amplitude_v02 = 0.5\n", ".ic v(v01)=1.6\n", ""])
def test_a_state_without_amplitude_or_nodes_is_an_error(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(BenchError):
        benches.read_state(path)


def test_every_committed_state_belongs_to_the_committed_views():
    digest = benches.netlist_digest()
    states = sorted(benches.STATES.glob("*.ic"))
    assert states, "no saved state in benches/osc/states"
    stale = [path.name for path in states if benches.state_digest(path) != digest]
    assert not stale, "written for other netlists, rerun make osc-states: %s" % ", ".join(stale)


def test_every_state_that_the_rows_need_is_committed():
    needed = {benches.state_path(corner, vdd, temp).name
              for corner, (_, temp) in benches.CORNERS.items() for vdd in (3.0, 3.3, 3.6)}
    needed |= {benches.state_path(corner, 3.3, temp).name for corner in benches.CORNERS for temp in (-40, 27, 125)}
    assert needed <= {path.name for path in benches.STATES.glob("*.ic")}


def test_last_point_reads_every_node_of_an_ngspice_raw_file(tmp_path):
    # an RC charged through 1 kOhm for 5 time constants from 0 V: 1 - exp(-5) of the source
    shutil.copy(CASES / "rc_raw.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_raw.sp"], cwd=tmp_path, capture_output=True, check=True,
                   env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    nodes = dict(benches.last_point(tmp_path / "state.raw"))
    assert set(nodes) == {"in", "out"}
    assert nodes["in"] == pytest.approx(1.0)
    assert nodes["out"] == pytest.approx(1 - math.exp(-5), abs=2e-3)


def test_a_file_that_is_no_binary_raw_file_is_an_error(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: nothing\n")
    with pytest.raises(BenchError):
        benches.last_point(path)


# START-UP

def rising(amplitude, rate, window=benches.START_WINDOW, final=None, step=5e-9):
    """A sine growing from 1 mV at rate (1/s) until it holds amplitude, and then final if given."""
    time = np.arange(0, window, step)
    envelope = np.minimum(1e-3 * np.exp(rate * time), amplitude)
    if final is not None:
        envelope = np.where(time > window - 2 * benches.END_SPAN, final, envelope)
    return time, envelope * np.sin(2 * math.pi * F * time)


def test_start_is_timed_to_ninety_percent_of_the_saved_amplitude():
    rate = 1e5
    time, v02 = rising(0.5, rate)
    seconds, end, settle, reason = benches.judged_start(time, v02, 0.5)
    assert reason is None
    assert seconds == pytest.approx(math.log(0.45 / 1e-3) / rate, rel=0.02)
    assert settle == pytest.approx(math.log(0.475 / 1e-3) / rate, rel=0.02)
    assert end == pytest.approx(0.5, rel=1e-3)


def test_settle_time_counts_the_last_peak_outside_the_band():
    # 0.5 V, then 0.6 V from 100 us to 150 us, then 0.5 V again
    time = np.arange(0, benches.START_WINDOW, 5e-9)
    envelope = np.where((time > 100e-6) & (time < 150e-6), 0.6, 0.5)
    seconds, end, settle, reason = benches.judged_start(time, envelope * np.sin(2 * math.pi * F * time), 0.5)
    assert reason is None and seconds < 1e-6
    assert settle == pytest.approx(150e-6, abs=1e-6)


@pytest.mark.parametrize("final, started", [(0.5 * 0.94, False), (0.5 * 0.96, True), (0.5 * 1.06, False),
                                            (0.5 * 1.04, True)])
def test_a_start_must_end_within_five_percent_of_the_saved_amplitude(final, started):
    time, v02 = rising(0.5, 2e5, final=final)
    seconds, end, settle, reason = benches.judged_start(time, v02, 0.5)
    assert (reason is None) == started
    if not started:
        assert seconds == pytest.approx(time[-1]) and seconds > 200e-6


def test_a_start_that_never_grows_gives_the_window():
    time, v02 = rising(0.5, 1e4)
    seconds, _, settle, reason = benches.judged_start(time, v02, 0.5)
    assert reason and seconds > 200e-6


def test_a_start_held_at_a_rail_gives_the_window():
    time = np.arange(0, benches.START_WINDOW, 5e-9)
    seconds, end, settle, reason = benches.judged_start(time, np.full_like(time, 1.5), 0.5)
    assert reason and seconds > 200e-6


def test_start_cases_cover_both_ramps_and_both_rails():
    cases = {name: rest for name, *rest in benches.start_cases(3.6)}
    assert set(cases) == {"ramp_1us", "ramp_1ms", "rail_high", "rail_low"}
    assert cases["ramp_1us"] == ["pwl(0 0 1e-06 3.6)", [], None, 0.0]
    assert cases["ramp_1ms"] == ["dc 3.6", [], "pwl(0 0 0.001 3.6)", 0.0]
    release = benches.HOLD_END + benches.HOLD_FALL
    control = ["Vhold hold 0 pwl(0 1 2e-05 1 2.001e-05 0)", ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    assert cases["rail_high"] == ["pwl(0 0 1e-06 3.6)", control + ["Sv01_hold v01 vdd hold 0 hold_switch",
                                                                  "Sv02_hold v02 vdd hold 0 hold_switch",
                                                                  "Sv03_hold v03 vdd hold 0 hold_switch"], None, release]
    assert cases["rail_low"][1][2:] == ["Sv01_hold v01 0 hold 0 hold_switch", "Sv02_hold v02 0 hold 0 hold_switch",
                                        "Sv03_hold v03 0 hold 0 hold_switch"]


# DECKS

def tran_words(text):
    return [line.split() for line in text.splitlines() if line.startswith("tran ")]


def test_settled_and_state_runs_cap_the_time_step_at_5_ns(tmp_path):
    condition = benches.Condition(environment(tmp_path))
    for text in (benches.deck(condition, "dc 3", 30e-6, 5e-6), benches.deck(condition, "dc 3", 200e-6, 175e-6)):
        (words,) = tran_words(text)
        assert len(words) == 5 and float(words[4]) <= 5e-9


def test_start_runs_cap_the_time_step():
    # their amplitude comes from the 5 ns state run, so their own steps judge only the 5 % end band
    assert benches.START_STEP <= 5e-9 and benches.RAMP_STEP <= 10e-9 and benches.RAMP_STEP_LOW <= 100e-9


def test_every_run_is_one_thread(tmp_path):
    condition = benches.Condition(environment(tmp_path))
    assert "set num_threads=1" in benches.deck(condition, "dc 3", 30e-6).splitlines()
    assert "set num_threads=1" in benches.LOOP_CONTROL.splitlines()


# BROKEN LOOP

NETLIST = """.subckt otra_quad_osc V01 V02 V03 VDD VSS
Xr V03 INP1 V03 INN3 V02 INN3 V02 INP3 V02 INN1 VSS osc_rarray
Xr2 V01 INP2 VSS osc_r2
Xotra1 INP1 INN1 V01 VMID IBN1 IBP1 VDD VSS otra
.ends otra_quad_osc
"""


def test_open_loop_cuts_r1_from_v03_and_brings_out_the_ammeter_ends():
    text = benches.open_loop(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt otra_quad_osc_open TEST V01 V02 V03 VDD VSS R1_END INP1 R6_END INN1 R2_END INP2"
    assert "Xr TEST R1_END V03 INN3 V02 INN3 V02 INP3 V02 R6_END VSS osc_rarray" in lines
    assert "Xr2 V01 R2_END VSS osc_r2" in lines
    assert "Xotra1 INP1 INN1 V01 VMID IBN1 IBP1 VDD VSS otra" in lines


@pytest.mark.parametrize("change", [("Xr V03 INP1", "Xr V02 INP1"), ("V02 INN1 VSS osc_rarray", "V02 INN2 VSS osc_rarray"),
                                    ("Xr2 V01 INP2", "Xr2 V02 INP2"), ("Xr2 V01 INP2 VSS osc_r2\n", ""),
                                    ("otra_quad_osc V01", "otra_quad_osc V02")])
def test_open_loop_refuses_a_netlist_it_cannot_cut(change):
    with pytest.raises(BenchError):
        benches.open_loop(NETLIST.replace(*change))


def test_open_loop_refuses_a_second_ratio_array():
    twice = NETLIST.replace("Xr2 ", "Xr V03 INP1 V03 INN3 V02 INN3 V02 INP3 V02 INN1 VSS osc_rarray\nXr2 ")
    with pytest.raises(BenchError):
        benches.open_loop(twice)


def test_element_file_lines_must_be_numbers(tmp_path):
    path = tmp_path / "loop_elements.txt"
    path.write_text("r2_ohm = 74886.4\nc1_f = \n")
    with pytest.raises(BenchError):
        benches.read_elements(path)


# GROWTH RUN

def growing(sigma, frequency=1.05e6, offset=0.005, start=1e-4, window=40e-6, step=5e-9):
    time = np.arange(0, window, step)
    envelope = np.minimum(start * np.exp(sigma * time), 0.5)
    return time, offset + envelope * np.sin(2 * math.pi * frequency * time)


@pytest.mark.parametrize("sigma", [4e5, 7.5e5])
def test_growth_figures_read_rate_and_frequency_through_an_offset(sigma):
    found = dict(benches.growth_figures(*growing(sigma)))
    assert found["sigma_per_s"] == pytest.approx(sigma, rel=0.03)
    assert found["frequency_hz"] == pytest.approx(1.05e6, rel=0.01)
    assert found["growth_half_cycles"] >= benches.GROWTH_LEAST_PEAKS


def test_growth_figures_refuse_a_loop_that_does_not_grow_through_the_span():
    with pytest.raises(BenchError):
        benches.growth_figures(*growing(-2e5, start=0.3))
    with pytest.raises(BenchError):
        benches.growth_figures(*growing(3e6))


def test_settle_time_leaves_out_the_half_cycle_that_the_record_cuts_off():
    time = np.arange(0, benches.START_WINDOW + 0.1e-6, 5e-9)
    seconds, end, settle, reason = benches.judged_start(time, 0.5 * np.sin(2 * math.pi * F * time), 0.5)
    assert reason is None and settle == 0.0


def test_a_short_window_passes_only_a_start_that_reached_and_holds_the_amplitude():
    time, v02 = rising(0.5, 2e5, window=benches.START_SHORT)
    assert benches.passed_within(time, v02, 0.5)
    assert not benches.passed_within(time, v02, 0.56)
    time, v02 = rising(0.5, 1e4, window=benches.START_SHORT)
    assert not benches.passed_within(time, v02, 0.5)
    time, v02 = rising(0.5, 2e5, window=benches.START_SHORT, final=0.46)
    assert not benches.passed_within(time, v02, 0.5)


# MISMATCH RUNS

def sample(amplitude, rate, offset=0.0, third=0.0, window=benches.MC_WINDOW, step=5e-9):
    """V02 of one sample about offset, grown at rate to amplitude, with a third harmonic of third times it."""
    time = np.arange(0, window, step)
    envelope = np.minimum(1e-3 * np.exp(rate * time), amplitude)
    phase = 2 * math.pi * F * time
    return time, offset + envelope * (np.sin(phase) + third * np.sin(3 * phase))


def mc(time, v02, hold=None):
    figures, reason = benches.mc_figures(time, v02, hold)
    return dict(figures), reason


def test_a_sample_is_timed_to_ninety_percent_of_its_own_final_amplitude():
    rate = 1e5
    found, reason = mc(*sample(0.5, rate, offset=0.2))
    assert reason is None and found["stopped"] == 0
    assert found["startup_us"] == pytest.approx(1e6 * math.log(0.45 / 1e-3) / rate, rel=0.02)
    assert found["amplitude_v02_v"] == pytest.approx(0.5, rel=1e-3)
    assert found["v02_dc_mv"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("offset", [-0.4, 0.4])
def test_the_dc_level_keeps_its_sign(offset):
    found, _ = mc(*sample(0.5, 2e5, offset=offset))
    assert found["v02_dc_mv"] == pytest.approx(1e3 * offset, abs=1)


def test_thd_of_a_known_third_harmonic():
    found, _ = mc(*sample(0.5, 2e5, third=0.1))
    assert found["thd_v02_pct"] == pytest.approx(10, rel=0.02)


def test_a_flat_sample_is_stopped_and_gives_the_window():
    time = np.arange(0, benches.MC_WINDOW, 5e-9)
    found, reason = mc(time, np.full_like(time, 0.45), np.full_like(time, 0.05))
    assert found["stopped"] == 1 and reason
    assert found["startup_us"] == pytest.approx(1e6 * time[-1]) and found["startup_us"] > 200
    assert math.isnan(found["thd_v02_pct"])
    assert found["v02_dc_mv"] == pytest.approx(450) and found["hold_v"] == pytest.approx(0.05)


def test_a_flat_sample_with_numerical_noise_gives_no_thd():
    time = np.arange(0, benches.MC_WINDOW, 5e-9)
    noise = 1e-9 * np.random.default_rng(1).standard_normal(len(time))
    found, _ = mc(time, 0.48 + noise)
    assert found["stopped"] == 1 and math.isnan(found["thd_v02_pct"])


@pytest.mark.parametrize("amplitude, stopped", [(0.29, 1), (0.31, 0)])
def test_a_sample_must_end_over_the_floor(amplitude, stopped):
    found, _ = mc(*sample(amplitude, 2e5))
    assert found["stopped"] == stopped


@pytest.mark.parametrize("change", [0.94, 1.06])
@pytest.mark.parametrize("steady", [False, True])
def test_a_sample_whose_envelope_still_moves_at_the_end_has_no_start(change, steady):
    # the amplitude steps in the middle of the last 20 us, by 6 % either way, or by 4 % where steady
    if steady:
        change = 1 + (change - 1) * 4 / 6
    time, v02 = sample(0.5, 2e5)
    v02 = np.where(time > time[-1] - benches.MC_TAIL / 2, change * v02, v02)
    found, reason = mc(time, v02)
    assert found["stopped"] == 0
    assert found["envelope_change_pct"] == pytest.approx(100 * (change - 1), abs=0.2)
    assert (found["startup_us"] > 200) != steady and bool(reason) != steady


@pytest.mark.parametrize("reached", [150e-6, 205e-6])
def test_a_late_start_gives_its_time_or_the_window(reached):
    # a start that passes 90 % after 200 us is still growing in the last 20 us
    rate = math.log(0.45 / 1e-3) / reached
    found, _ = mc(*sample(0.5, rate))
    assert found["stopped"] == 0
    if reached < 200e-6:
        assert found["startup_us"] == pytest.approx(1e6 * reached, rel=0.02)
    else:
        assert found["startup_us"] == pytest.approx(1e6 * benches.MC_WINDOW, rel=1e-3)


def test_a_short_record_is_an_error():
    time, v02 = sample(0.5, 2e5, window=150e-6)
    with pytest.raises(MeasureError):
        benches.mc_figures(time, v02)


def test_a_garbled_record_is_an_error():
    time, v02 = sample(0.5, 2e5)
    v02[1000] = math.nan
    with pytest.raises(MeasureError):
        benches.mc_figures(time, v02)


def test_the_mismatch_deck_ramps_the_supply_with_no_kick_and_a_tight_tolerance(tmp_path):
    condition = benches.Condition(environment(tmp_path))
    text = benches.deck(condition, "pwl(0 0 1e-06 3)", benches.MC_WINDOW, 0.0, [benches.MC_SOLVER],
                        step=benches.START_STEP)
    (words,) = tran_words(text)
    assert float(words[4]) <= 5e-9 and float(words[2]) >= 200e-6
    assert ".option reltol=1e-4" in text.splitlines() and "Ikick" not in text and ".ic" not in text


# EXTRACTED ARRAYS OF THE MISMATCH RUNS

DRAWN = """* osc view
.subckt osc_rarray R1A R1B VSS
XR1_0 R1A R1B VSS rppd w=2u l=10u b=0
.ends osc_rarray
.subckt cap_array_3x2p C1T C1B VSS
XC1_0 C1T C1B cap_cmim w=18.2u l=18.2u
.ends cap_array_3x2p
.subckt otra_quad_osc V01 V02 V03 VDD VSS
Xr a b 0 osc_rarray
.ends otra_quad_osc
"""


def arrays(tmp_path, rarray="R1A R1B VSS", skip=()):
    folder = tmp_path / "extracted"
    folder.mkdir()
    texts = {"osc_rarray": ".subckt osc_rarray %s\nX0 R1A n1 VSS rppd l=5u w=2u\nX1 n1 R1B VSS rppd l=5u w=2u\n"
                           "C0 n1 VSS 1.5f\n.ends\n" % rarray,
             "cap_array_3x2p": ".subckt cap_array_3x2p C1T C1B VSS\nX0 C1T C1B cap_cmim w=18.2u l=18.2u\n"
                               "C0 C1B VSS 60f\n.ends\n"}
    for name, text in texts.items():
        if name not in skip:
            (folder / (name + ".spice")).write_text("* %s, extracted by Magic\n%s" % (name, text))
    netlist = tmp_path / "osc.spice"
    netlist.write_text(DRAWN)
    return netlist, folder


def test_the_mismatch_netlist_takes_both_arrays_as_extracted(tmp_path):
    text = benches.with_arrays(*arrays(tmp_path))
    assert "C0 n1 VSS 1.5f" in text and "C0 C1B VSS 60f" in text
    assert "l=10u" not in text and "w=18.2u l=18.2u\n.ends cap_array_3x2p" not in text
    assert text.count(".subckt osc_rarray") == 1 and "Xr a b 0 osc_rarray" in text


@pytest.mark.parametrize("skip", [("osc_rarray",), ("cap_array_3x2p",)])
def test_a_missing_extracted_array_is_an_error(tmp_path, skip):
    with pytest.raises(BenchError, match="make arrays"):
        benches.with_arrays(*arrays(tmp_path, skip=skip))


def test_an_extracted_array_with_other_ports_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="ports"):
        benches.with_arrays(*arrays(tmp_path, rarray="R1B R1A VSS"))


def test_a_netlist_without_the_array_is_an_error(tmp_path):
    netlist, folder = arrays(tmp_path)
    netlist.write_text(DRAWN.replace("osc_rarray", "other_array"))
    with pytest.raises(BenchError, match="no subcircuit osc_rarray"):
        benches.with_arrays(netlist, folder)


def stopped_records(folder, end=19.3e-6):
    time = np.arange(0, end, 5e-9)
    vmid = np.full_like(time, 1.65)
    v02 = vmid + np.clip(1.2 * np.sin(2 * np.pi * F * time), -1.58, 0.82)
    columns = np.column_stack([time, vmid + 0.3, v02, vmid - 0.1, vmid, -np.full_like(time, 3e-4)])
    np.savetxt(folder / "osc.data", columns, header="time v(v01) v(v02) v(v03) v(xdut.vmid) i(vdd)", comments="")
    np.savetxt(folder / "hold.data", np.column_stack([time, np.full_like(time, 0.17)]), header="time v(xdut.xlim.hold)",
               comments="")


def test_a_stopped_run_says_where_the_loop_stood(tmp_path):
    stopped_records(tmp_path)
    line = benches.where_stopped(tmp_path)
    assert "stopped at 19.3 us" in line and "V02 from -1.200 V to +0.820 V" in line
    assert "V01 from +0.300 V to +0.300 V" in line and "0.170 V to 0.170 V" in line


def test_a_stopped_run_without_records_says_so(tmp_path):
    assert "can't be read" in benches.where_stopped(tmp_path)


def mismatch_with(tmp_path, monkeypatch, outcomes):
    """Runs the mismatch bench with simulate replaced: each outcome is 'stop' or 'run'; the decks are kept."""
    netlist, folder = arrays(tmp_path)
    monkeypatch.setattr(benches, "EXTRACTED", folder)
    condition = benches.Condition(environment(tmp_path, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                                              SIGNOFF_NETLIST=str(netlist)))
    decks, left = [], list(outcomes)

    def simulate(condition, name, text):
        decks.append(text)
        run = condition.folder / name
        run.mkdir(parents=True, exist_ok=True)
        if left.pop(0) == "stop":
            stopped_records(run)
            raise BenchError("ngspice failed in %s: timestep too small" % run)
        time, v02 = sample(0.5, 2e5)
        np.savetxt(run / "hold.data", np.column_stack([time, np.full_like(time, 0.7)]),
                   header="time v(xdut.xlim.hold)", comments="")
        return benches.Record(time, {"v02": v02}, run / "osc.data")

    monkeypatch.setattr(benches, "simulate", simulate)
    return condition, decks


def test_a_mismatch_run_that_stops_once_is_repeated_with_gear_at_the_same_step(tmp_path, monkeypatch, capsys):
    condition, decks = mismatch_with(tmp_path, monkeypatch, ["stop", "run"])
    figures = dict(benches.mismatch(condition))
    assert [float(tran_words(text)[0][4]) for text in decks] == [5e-9, 5e-9]
    assert [".option method=gear" in text for text in decks] == [False, True]
    assert figures["stopped"] == 0
    printed = capsys.readouterr().out
    assert "the figures are those of run mc_gear\n" in printed and "run mc ended early" in printed


def test_a_stopped_mismatch_run_is_repeated_with_gear_then_at_half_step(tmp_path, monkeypatch, capsys):
    condition, decks = mismatch_with(tmp_path, monkeypatch, ["stop", "stop", "run"])
    figures = dict(benches.mismatch(condition))
    steps = [float(tran_words(text)[0][4]) for text in decks]
    assert steps == [5e-9, 5e-9, 2.5e-9]
    assert [".option method=gear" in text for text in decks] == [False, True, True]
    assert figures["stopped"] == 0 and figures["amplitude_v02_v"] == pytest.approx(0.5, rel=0.02)
    printed = capsys.readouterr().out
    assert "the figures are those of run mc_gear_half_step" in printed
    assert "run mc ended early" in printed and "run mc_gear ended early" in printed and "it stopped at 19.3 us" in printed
    # signoff voids a run whose output holds ngspice's words for a failure
    assert not re.search(r"(?i)error|fail|abort|timestep too small", printed)


def test_a_mismatch_run_that_stops_every_time_fails_and_says_where_the_loop_stood(tmp_path, monkeypatch):
    condition, decks = mismatch_with(tmp_path, monkeypatch, ["stop", "stop", "stop"])
    with pytest.raises(BenchError, match="every run stopped.*mc_gear_half_step.*V02 from -1.200 V to \\+0.820 V"):
        benches.mismatch(condition)
    assert len(decks) == 3


def test_the_mismatch_deck_includes_the_netlist_with_the_extracted_arrays(tmp_path, monkeypatch):
    condition, decks = mismatch_with(tmp_path, monkeypatch, ["run"])
    benches.mismatch(condition)
    included = [line.split()[1] for line in decks[0].splitlines() if line.startswith(".include")]
    assert included[1].endswith("mc/netlist.spice") and "C0 n1 VSS 1.5f" in Path(included[1]).read_text()


def stopping_once(tmp_path, monkeypatch, window, rate):
    """A tt condition whose first simulation stops and whose second gives V02 grown at rate to 0.5 V over window;
    the decks are kept."""
    condition = benches.Condition(environment(tmp_path, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27"))
    decks, left = [], ["stop", "run"]

    def simulate(condition, name, text):
        decks.append(text)
        if left.pop(0) == "stop":
            raise BenchError("ngspice failed: timestep too small")
        time, v02 = sample(0.5, rate, window=window)
        return benches.Record(time, {"v02": v02}, tmp_path / name / "osc.data")

    monkeypatch.setattr(benches, "simulate", simulate)
    return condition, decks


def test_a_stopped_state_run_is_repeated_at_half_the_step(tmp_path, monkeypatch, capsys):
    condition, decks = stopping_once(tmp_path, monkeypatch, 25e-6, 1e7)
    monkeypatch.setattr(benches, "last_point", lambda raw: [("v01", 1.6), ("v02", 1.7)])
    monkeypatch.setattr(benches, "state_path", lambda corner, vdd, temp: tmp_path / "states" / "tt.ic")
    figures = dict(benches.state(condition))
    assert [float(tran_words(text)[0][4]) for text in decks] == [5e-9, 2.5e-9]
    assert figures["state_runs"] == 1 and (tmp_path / "states" / "tt.ic").exists()
    assert not re.search(r"(?i)error|fail|abort|timestep too small", capsys.readouterr().out)


def test_a_state_run_that_stops_twice_fails(tmp_path, monkeypatch):
    condition = benches.Condition(environment(tmp_path, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27"))

    def simulate(condition, name, text):
        raise BenchError("ngspice failed: timestep too small")

    monkeypatch.setattr(benches, "simulate", simulate)
    with pytest.raises(BenchError, match="timestep too small"):
        benches.state(condition)


def test_a_stopped_start_runs_again_at_half_the_step(tmp_path, monkeypatch, capsys):
    condition, decks = stopping_once(tmp_path, monkeypatch, benches.START_SHORT, 1e6)
    name, seconds, *_ = benches.start_run(condition, ("ramp_1us", "pwl(0 0 1e-06 3.3)", [], None, 0.0), 0.5)
    assert [float(tran_words(text)[0][4]) for text in decks] == [5e-9, 2.5e-9]
    assert all(".option reltol=1e-4" in text.splitlines() for text in decks)
    assert name == "ramp_1us" and seconds < 20e-6
    assert not re.search(r"(?i)error|fail|abort|timestep too small", capsys.readouterr().out)


def startup_with(tmp_path, monkeypatch, first_starts):
    """Runs the start-up bench with simulate and ramp_state replaced. The 1 us ramp's run grows to the saved
    0.5 V if first_starts, and otherwise stays flat; it waits for the 1 ms ramp's own run to have begun.
    Gives the figures, the names of the timed runs and the tran words of each."""
    condition = benches.Condition(environment(tmp_path, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27"))
    monkeypatch.setattr(benches, "read_state", lambda path: ([], 0.5))
    ramp_begun, timed, decks = threading.Event(), [], {}

    def ramp_state(condition, name, lines):
        ramp_begun.set()
        return [".ic v(v01)=1.23"]

    def simulate(condition, name, text):
        timed.append(name)
        decks[name] = tran_words(text)[0]
        if name.startswith("start_ramp_1us"):
            assert ramp_begun.wait(5), "the 1 ms ramp's own run had not begun"
            (words,) = tran_words(text)
            time, v02 = sample(0.5 if first_starts else 1e-3, 1e6, window=float(words[2]))
        else:
            assert not name.startswith("start_ramp_1ms") or ".ic v(v01)=1.23" in text.splitlines()
            time, v02 = sample(0.5, 1e6, window=benches.START_SHORT)
        return benches.Record(time, {"v02": v02}, tmp_path / name / "osc.data")

    monkeypatch.setattr(benches, "ramp_state", ramp_state)
    monkeypatch.setattr(benches, "simulate", simulate)
    return dict(benches.startup(condition)), timed, decks


def test_the_slow_ramp_runs_beside_the_first_start_and_every_start_is_timed(tmp_path, monkeypatch):
    figures, timed, decks = startup_with(tmp_path, monkeypatch, True)
    assert sorted(timed) == ["start_rail_high", "start_rail_low", "start_ramp_1ms", "start_ramp_1us"]
    assert figures["startup_us"] < 20
    # the first start runs the whole window at once, the others only the short one
    assert {name: float(words[2]) for name, words in decks.items()} == {
        "start_ramp_1us": benches.START_WINDOW, "start_ramp_1ms": benches.START_SHORT,
        "start_rail_high": benches.START_SHORT + benches.HOLD_END + benches.HOLD_FALL,
        "start_rail_low": benches.START_SHORT + benches.HOLD_END + benches.HOLD_FALL}


def test_where_the_first_start_fails_the_other_starts_are_not_timed(tmp_path, monkeypatch, capsys):
    figures, timed, decks = startup_with(tmp_path, monkeypatch, False)
    assert timed == ["start_ramp_1us"]
    assert figures["startup_us"] > 200 and "startup_us_ramp_1ms" not in figures
    assert "the other starts are not timed" in capsys.readouterr().out


def test_the_loop_deck_shunts_every_node_for_its_operating_point(tmp_path):
    netlist = tmp_path / "osc.spice"
    netlist.write_text(NETLIST)
    condition = benches.Condition(environment(tmp_path, SIGNOFF_NETLIST=str(netlist)))
    assert ".option rshunt=1e12" in benches.loop_deck(condition).splitlines()
