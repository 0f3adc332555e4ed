import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dholp.measure import vmid as post
from dholp.measure.ac import read_ac
from dholp.measure.loop import double_injection, margins
from dholp.cells import common, otra, vmid
from dholp.devices.sizing import SizingError
from kit_sim import errors, header, simulate, values
from netlists import elements, subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vmid"
BENCH = ROOT / "benches" / "vmid"


@pytest.fixture(scope="module")
def text():
    return vmid.netlist()


def sizes():
    return {size.name: size.value for size in vmid.design().sizes}


# NETLIST

def test_ports_in_order(text):
    assert re.search(r"^\.subckt vmid_buffer VMID IBN VDD VSS$", text, re.M)
    assert re.search(r"^\.subckt vmid_amp INP INN OUT IBN VDD VSS$", text, re.M)


def test_buffer_is_the_divider_and_the_amplifier_as_a_follower(text):
    assert elements(subcircuit(text, "vmid_buffer")) == [
        "Xdivider VDD half half VSS VSS vmid_divider",
        "Xamp half VMID VMID IBN VDD VSS vmid_amp",
    ]


def test_divider_is_two_equal_rppd_resistors_about_the_same_centre(text):
    divider = subcircuit(text, "vmid_divider")
    segments = re.findall(r"^X(R[TB])_\d+ \S+ \S+ VSS rppd w=(\S+) l=(\S+) b=0$", divider, re.M)
    assert sorted(label for label, _, _ in segments) == ["RB"] * vmid.DIVIDER_SEGMENTS + ["RT"] * vmid.DIVIDER_SEGMENTS
    assert len({(w, l) for _, w, l in segments}) == 1
    assert re.search(r"^\* centroid offsets in pitches: RT 0\.00 RB 0\.00$", text, re.M)


def test_cascodes_sit_in_their_own_wells(text):
    amp = subcircuit(text, "vmid_amp")
    assert re.search(r"^XMc1 stack stack mirror mirror sg13_hv_pmos ", amp, re.M)
    assert re.search(r"^XMc2 OUT stack copy copy sg13_hv_pmos ", amp, re.M)


# SIZING


@pytest.mark.parametrize("share, fails", [(0.99, True), (1.01, False)])
def test_budget_just_past_its_limit(monkeypatch, share, fails):
    monkeypatch.setattr(vmid, "BUDGET", share * sizes()["I_total"] * 1e-6)
    if fails:
        with pytest.raises(SizingError, match="share of the bias budget"):
            vmid.design()
    else:
        vmid.design()


@pytest.mark.parametrize("share, fails", [(0.99, True), (1.01, False)])
def test_offset_just_past_its_limit(monkeypatch, share, fails):
    monkeypatch.setattr(vmid, "OFFSET_MOST", share * sizes()["v_offset"] * 1e-3)
    if fails:
        with pytest.raises(SizingError, match="systematic offset"):
            vmid.design()
    else:
        vmid.design()


@pytest.mark.parametrize("share, fails", [(0.98, True), (1.02, False)])
def test_output_capacitor_just_past_the_phase_margin(monkeypatch, share, fails):
    # the capacitance at which 90 - atan(fc / fm) is exactly 60 deg
    found = sizes()
    gm = vmid.GM_ID_PAIR * vmid.TAIL_UNITS * otra.UNIT / 2
    least = gm / (2 * math.pi * found["f_mirror"] * 1e6 * math.tan(math.radians(90 - vmid.PM_LEAST)))
    monkeypatch.setattr(vmid, "C_OUT", share * least - vmid.C_LOAD)
    if fails:
        with pytest.raises(SizingError, match="phase margin"):
            vmid.design()
    else:
        assert vmid.design() and sizes()["pm_hand"] >= vmid.PM_LEAST


def test_margin_model_in_both_directions():
    assert vmid.two_pole_margin(1e6, 10e6) == pytest.approx(90 - math.degrees(math.atan(0.1)))
    assert vmid.two_pole_margin(10e6, 1e6) == pytest.approx(90 - math.degrees(math.atan(10)))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError):
        vmid.design(table=tmp_path / "none.csv")


def test_unknown_corner_fails():
    with pytest.raises(SizingError):
        vmid.design(corner="nokit")


def test_narrow_rppd_fit_against_ngspice(tmp_path):
    from dholp.kit import Kit
    lengths = (50.0, 122.8, 200.0)
    lines = [".lib %s res_typ" % Kit().corner_library("res")]
    for index, length in enumerate(lengths):
        lines += ["V%d n%d 0 1" % (index, index), "XR%d n%d 0 0 rppd w=0.5u l=%gu b=0" % (index, index, length)]
    lines += [".control", "op"]
    lines += ["let r%d = 1 / abs(i(v%d))" % (index, index) for index in range(len(lengths))]
    lines += ["print " + " ".join("r%d" % index for index in range(len(lengths))), ".endc"]
    found = values(simulate(tmp_path, lines, "rppd_fit"))
    head, slope = common.RPPD_W05
    for index, length in enumerate(lengths):
        assert found["r%d" % index][-1] == pytest.approx(head + slope * length, rel=1e-3), length


# BENCH

def test_loop_copy_is_vmid_buffer_with_the_break(text):
    # vmid_buffer's lines with its nets renamed as buffer_loop names them, INN on the load side
    copy = elements(subcircuit((BENCH / "buffer.inc").read_text(), "buffer_loop"))
    nets = {"VDD": "supply", "VSS": "0", "IBN": "ibn", "half": "half"}
    expected = []
    for line in elements(subcircuit(text, "vmid_buffer")):
        words = line.split()
        if words[-1] == "vmid_amp":
            words[2:4] = ["load", "out"]
        expected.append(" ".join(nets.get(word, word) for word in words))
    assert [line for line in copy if line.split()[-1] in ("vmid_divider", "vmid_amp")] == expected
    assert "Vinj load out 0 ac 0" in copy and "Iinj 0 out 0 ac 0" in copy


def test_bench_steps_what_the_post_reads():
    deck = (BENCH / "vmid.sp").read_text()
    assert re.search(r"^foreach supply %s$" % " ".join("%d" % supply for supply in post.SUPPLIES_MV), deck, re.M)
    assert re.search(r"^set ends = \( %s \)$" % " ".join(post.ENDS), deck, re.M)
    assert re.search(r"^set positions = \( %s \)$" % " ".join("loop_" + end for end in post.ENDS), deck, re.M)
    assert re.findall(r"^X(\w+) sweep buffer_dc$", deck, re.M) == list(post.ENDS)
    assert re.findall(r"^Xloop_(\w+) vdd buffer_loop$", deck, re.M) == list(post.ENDS)


# POST
# The cases have two copies of the buffer, low and high, so that the post picks a worst.
ENDS = ("low", "high")


def loop_file(path, loops, frequency=np.logspace(2, 10, 801)):
    """A double-injection wrdata file of known loop gains behind an ideal driver and a gate.

    With Vinj = 1 between them, v(load) = 1/(1 + T) and v(out) = -T/(1 + T). The current run
    sees a load of 1 TOhm, so Ti is 1e12 and T is Tv to 1e-12.
    """
    columns, names = [frequency], []
    for end, loop in loops.items():
        position = "loop_" + end
        ibreak = np.full(len(frequency), -1 / (1e12 + 1), dtype=complex)
        for name, data in (("vout_", -loop / (1 + loop)), ("vload_", 1 / (1 + loop)), ("ibreak_", ibreak)):
            names += [name + position] * 2
            columns += [data.real, data.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(["frequency"] + names)] + [" ".join("%.12e" % number for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole(a0, first, second, third=math.inf, frequency=np.logspace(2, 10, 801)):
    s = 1j * frequency
    return a0 / ((1 + s / first) * (1 + s / second) * (1 + s / third))


def dc_file(path, errors_mv, supplies=None):
    """The error sweep's file for {end_supply: VMID - VDD/2 in mV}, with supplies read back as given."""
    supplies = supplies or {supply: supply / 1000 for supply in post.SUPPLIES_MV}
    lines = [""]
    for supply in post.SUPPLIES_MV:
        lines.append("vdd_v_%d = %.10e" % (supply, supplies[supply]))
        for end in ENDS:
            lines.append("vmid_v_%s_%d = %.10e" % (end, supply, supplies[supply] / 2
                                                   + errors_mv.get("%s_%d" % (end, supply), 0) / 1000))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, dc="dc.txt", idd="idd.txt", loop="loop.data"):
    done = subprocess.run([sys.executable, "-m", "dholp.measure.vmid", dc, idd, loop, "--ends", *ENDS], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    found = {name: numbers[-1] for name, numbers in values(done.stdout).items()}
    picked = dict(re.findall(r"^vmid: (\w+) from (\w+)$", done.stdout, re.M))
    return done.returncode, found, picked, done.stderr


@pytest.fixture
def good(tmp_path):
    """A run folder with the committed tt files and two known loops."""
    (tmp_path / "dc.txt").write_text((CASES / "dc_good.txt").read_text())
    (tmp_path / "idd.txt").write_text((CASES / "idd_good.txt").read_text())
    loop_file(tmp_path / "loop.data", {"low": two_pole(200, 7e3, 30e6), "high": two_pole(200, 9e3, 20e6)})
    return tmp_path


def test_post_reads_the_tt_files(good):
    code, found, picked, message = run_post(good)
    assert code == 0, message
    assert found["error_mv_high_3000"] == pytest.approx(1000 * (1.4985075160 - 1.5), abs=1e-9)
    assert found["error_mv"] == pytest.approx(1.4924840, abs=1e-6) and picked["error_mv"] == "high_3000"
    assert found["idd_ua"] == pytest.approx(7.2224675761) and picked["idd_ua"] == "high"
    for end, loop in (("low", two_pole(200, 7e3, 30e6)), ("high", two_pole(200, 9e3, 20e6))):
        expected = margins(np.logspace(2, 10, 801), loop)
        assert found["pm_deg_" + end] == pytest.approx(expected.phase_margin, abs=1e-6)
        assert found["crossover_hz_" + end] == pytest.approx(expected.crossover, rel=1e-6)


def test_post_margin_matches_the_hand_two_pole_loop(tmp_path):
    # a0 = 1000, poles at 10 kHz and 10 MHz: 51.90 deg at 7.862 MHz from the two-pole formula
    dc_file(tmp_path / "dc.txt", {})
    (tmp_path / "idd.txt").write_text((CASES / "idd_good.txt").read_text())
    loop_file(tmp_path / "loop.data", {"low": two_pole(1000, 10e3, 10e6), "high": two_pole(1000, 10e3, 10e6)})
    code, found, _, message = run_post(tmp_path)
    assert code == 0, message
    assert found["pm_deg"] == pytest.approx(51.90, abs=0.01)
    assert found["crossover_hz"] == pytest.approx(7.862e6, rel=1e-3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_post_picks_the_worst_in_both_orders(tmp_path, order):
    worse, better = order
    dc_file(tmp_path / "dc.txt", {"%s_3000" % worse: -1.5, "%s_3600" % better: 1.2})
    (tmp_path / "idd.txt").write_text("idd_ua_%s = 7.5\nidd_ua_%s = 6.5\n" % (worse, better))
    # the worse end has the faster loop, the lesser phase margin and the lesser gain margin
    loop_file(tmp_path / "loop.data", {worse: two_pole(200, 9e3, 8e6, 100e6), better: two_pole(200, 7e3, 30e6, 300e6)})
    code, found, picked, message = run_post(tmp_path)
    assert code == 0, message
    assert found["error_mv"] == pytest.approx(1.5, abs=1e-6) and picked["error_mv"] == "%s_3000" % worse
    assert found["idd_ua"] == 7.5 and picked["idd_ua"] == worse
    for quantity in ("pm_deg", "gm_db"):
        assert found[quantity] == found["%s_%s" % (quantity, worse)] < found["%s_%s" % (quantity, better)]
        assert picked[quantity] == worse
    assert found["crossover_hz"] == found["crossover_hz_" + worse] > found["crossover_hz_" + better]
    assert picked["crossover_hz"] == worse


@pytest.mark.parametrize("read, fails", [(3.0009, False), (3.0011, True), (2.9991, False), (2.9989, True)])
def test_supply_read_back_just_past_its_tolerance(good, read, fails):
    supplies = {supply: supply / 1000 for supply in post.SUPPLIES_MV}
    supplies[3000] = read
    dc_file(good / "dc.txt", {}, supplies)
    code, found, _, message = run_post(good)
    if fails:
        assert code == 2 and "the supply reads" in message and not found
    else:
        assert code == 0, message


@pytest.mark.parametrize("current, fails", [(0.001, False), (0.0, True), (-6.0, True)])
def test_supply_current_must_be_positive(good, current, fails):
    (good / "idd.txt").write_text("idd_ua_low = %g\nidd_ua_high = 7.2\n" % current)
    code, found, _, message = run_post(good)
    if fails:
        assert code == 2 and "not a positive current" in message and not found
    else:
        assert code == 0, message


@pytest.mark.parametrize("name, which, message", [
    ("dc_missing_case.txt", "dc", "no vmid_v_high_3300"),
    ("dc_garbled_number.txt", "dc", "1.80056.86791e+00 is not a number"),
    ("dc_no_equals.txt", "dc", "not a 'name = number' line"),
    ("dc_nan.txt", "dc", "vmid_v_low_3000 is nan"),
    ("dc_empty.txt", "dc", "empty"),
    ("idd_missing_end.txt", "idd", "no idd_ua_high"),
    ("no_such.txt", "dc", "no such file"),
    ("no_such.txt", "idd", "no such file"),
])
def test_post_refuses_missing_and_garbled_files(good, name, which, message):
    source, target = CASES / name, good / (which + ".txt")
    if source.exists():
        target.write_text(source.read_text())
    else:
        target.unlink()
    code, found, _, error = run_post(good)
    assert code == 2 and message in error and not found, error


def test_post_refuses_a_missing_position_and_a_loop_above_unity_at_the_end(good):
    loop_file(good / "loop.data", {"low": two_pole(200, 7e3, 30e6)})
    code, _, _, message = run_post(good)
    assert code == 2 and "no signal vout_loop_high" in message
    loop_file(good / "loop.data", {"low": two_pole(200, 7e3, 30e6), "high": two_pole(1e8, 7e3, 1e12)})
    code, _, _, message = run_post(good)
    assert code == 2 and "loop_high" in message and "end of the sweep" in message
    (good / "loop.data").unlink()
    code, _, _, message = run_post(good)
    assert code == 2 and "no such file" in message


# AGAINST HAND FIGURES

def devices(instance, side):
    return ["@n.%s.xamp.xpair.xm%d_%d.nsg13_hv_nmos" % (instance, side, finger) for finger in range(2)]


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    """At tt: the loop copy on the bias generator with its real load, and a bare vmid_buffer at 3.0 V and 2.8 uA."""
    folder = tmp_path_factory.mktemp("vmid_kit")
    lines = header(temp=27, vdd=3.3)
    lines += ['.include "%s"' % (ROOT / "views" / name) for name in ("otra.spice", "bias.spice", "vmid_buffer.spice")]
    lines += ['.include "%s"' % (BENCH / "buffer.inc")]
    lines += ["Vdd vdd 0 3.3", "Xloop_mid vdd buffer_loop",
              "Vlow low 0 3.0", "Ibn low ibn 2.8u", "Xbare vmid ibn low 0 vmid_buffer"]
    lines += [".control", "set numdgt=10", "op"]
    lines += ["let bare_out = v(vmid)", "let bare_stack = v(xbare.xamp.stack)", "let bare_half = v(xbare.half)"]
    printed = ["bare_out", "bare_stack", "bare_half"]
    for prefix, instance in (("loop", "xloop_mid"), ("bare", "xbare")):
        for quantity in ("gm", "gds"):
            lines.append("let %s_%s = %s" % (prefix, quantity, " + ".join("%s[%s]" % (device, quantity)
                                                                        for device in devices(instance, 2))))
            printed.append("%s_%s" % (prefix, quantity))
    lines += ["print " + " ".join(printed), "set positions = ( loop_mid )", "set loop_data = vmid_loop.data", ".endc",
              '.include "%s"' % (ROOT / "benches" / "otra" / "loop_runs.inc")]
    log = simulate(folder, lines, "vmid_hand")
    assert not errors(log), "\n".join(errors(log))
    found = {name: numbers[-1] for name, numbers in values(log).items()}
    sweep = read_ac(folder / "vmid_loop.data")
    loop = double_injection(sweep.signal("vout_loop_mid"), sweep.signal("vload_loop_mid"),
                            sweep.signal("ibreak_loop_mid"))
    return found, margins(sweep.frequency, loop)


def test_phase_margin_against_the_two_pole_hand_figure(kit_run):
    # crossover gm / (2 pi C) with the drawn MIM and the load estimate; the mirror pole is fT/2 of the load
    found, measured = kit_run
    side = sizes()["s_out"]
    area, perimeter = common.CMIM
    capacitance = area * side ** 2 + perimeter * 4 * side + vmid.C_LOAD
    crossover = found["loop_gm"] / (2 * math.pi * capacitance)
    margin = vmid.two_pole_margin(crossover, sizes()["f_mirror"] * 1e6)
    assert measured.crossover == pytest.approx(crossover, rel=0.1)
    assert measured.phase_margin == pytest.approx(margin, abs=2.5)


def test_error_against_the_divider_and_the_pair_offset(kit_run):
    # divider: equal halves, so VDD/2; pair: its drains apart by v(OUT) - v(stack), over gm/gds
    found, _ = kit_run
    measured = 1000 * (found["bare_out"] - 1.5)
    offset = -(found["bare_out"] - found["bare_stack"]) * found["bare_gds"] / found["bare_gm"]
    assert measured == pytest.approx(1000 * offset, abs=0.25)
    assert abs(found["bare_half"] - 1.5) < 20e-6


# MISMATCH BENCH

def mismatch_run(folder, seed):
    lines = header(seed=seed, temp=27, vdd=3.3)
    lines += ['.include "%s"' % (ROOT / "views" / name) for name in ("otra.spice", "bias.spice", "vmid_buffer.spice")]
    lines += ['.include "%s"' % (BENCH / "vmid_mc.sp")]
    log = simulate(folder, lines, "vmid_mc")
    assert not errors(log), "\n".join(errors(log))
    found = values(log)
    assert all(len(found[name]) == 1 for name in ("divider_mv", "amplifier_mv", "error_mv"))
    return {name: numbers[0] for name, numbers in found.items()}


def test_mismatch_bench_splits_the_error_between_divider_and_amplifier(tmp_path):
    nominal = mismatch_run(tmp_path / "nominal", None)
    sample = mismatch_run(tmp_path / "sample", 7)
    assert abs(nominal["divider_mv"]) < 0.02
    for found in (nominal, sample):
        assert found["error_mv"] == pytest.approx(found["divider_mv"] + found["amplifier_mv"], abs=1e-6)
    assert abs(sample["divider_mv"] - nominal["divider_mv"]) > 0.02
