import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dholp.kit import tool
from dholp.measure import limiter as post
from kit_sim import errors, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "limiter"
BENCH = ROOT / "benches" / "osc" / "limiter.sp"

NOMINAL = {"r1": 80e3, "r3": 80e3, "r4": 112e3, "r5": 160e3, "r6": 80e3}
G_NOMINAL = 1 / 80e3 + 1 / 112e3 - 1 / 160e3  # 15.178571 uS
VMID = 1.651  # off the 10 mV grid, so no point sits exactly at the 20 mV edge
COLUMNS = ("v(in)", "vmid_free", "ilim_free", "hold_free", "vmid_pinned", "ilim_pinned", "hold_pinned", "mean_pinned",
           "vmid_saturated", "ilim_saturated", "hold_saturated")


# SYNTHETIC FILES

def resistor_file(path, resistors=NOMINAL, drop=None):
    lines = ["%s_ohm = %.10e" % (name, value) for name, value in resistors.items() if name != drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def ratio_curve(base, peak=None, at=None):
    """A ratio of base over the sweep, with peak at the V02 point at."""
    def curve(v02):
        ratio = np.full(len(v02), base)
        if peak is not None:
            ratio[np.argmin(np.abs(v02 - at))] = peak
        return ratio
    return curve


def sweep_file(path, free, saturated, pinned=None, step=0.01, start=0.0, stop=3.3, hold=0.0, mean=0.0, fired=0.0,
               drop=None):
    """wrdata of the three sweeps, with each current set by its ratio curve against G_NOMINAL.

    The pinned copy's mean sits mean off VMID, and its hold node falls to fired once V02 is 0.35 V over VMID.
    """
    v02 = np.round(np.arange(start, stop + step / 2, step), 6)
    vmid = np.full(len(v02), VMID)
    pinned = pinned or free
    columns = {
        "v(in)": v02,
        "vmid_free": vmid,
        "ilim_free": free(v02) * G_NOMINAL * (v02 - vmid),
        "hold_free": np.full(len(v02), 3.3),
        "vmid_pinned": vmid,
        "ilim_pinned": pinned(v02) * G_NOMINAL * (v02 - vmid),
        "hold_pinned": np.where(v02 > VMID + 0.35, fired, 3.3),
        "mean_pinned": vmid + mean,
        "vmid_saturated": vmid,
        "ilim_saturated": saturated(v02) * G_NOMINAL * (v02 - vmid),
        "hold_saturated": np.full(len(v02), hold),
    }
    names = [name for name in COLUMNS if name != drop]
    lines = [" ".join(["v-sweep"] + names)]
    for index, value in enumerate(v02):
        lines.append(" ".join("%.10e" % number for number in [value] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(capsys, resistors, sweep):
    code = post.main([str(resistors), str(sweep)])
    captured = capsys.readouterr()
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return code, found, captured.err


def figures(capsys, tmp_path, free, saturated, pinned=None):
    code, found, error = run_post(capsys, resistor_file(tmp_path / "r.txt"),
                                  sweep_file(tmp_path / "sweep.data", free, saturated, pinned))
    assert code == 0, error
    return found


# LATCH CONDUCTANCE

def test_latch_conductance_from_the_nominal_resistors():
    values = {name + "_ohm": value for name, value in NOMINAL.items()}
    assert post.latch_conductance(values) == pytest.approx(15.178571e-6, rel=1e-6)


def test_latch_conductance_follows_r5():
    values = {name + "_ohm": value for name, value in NOMINAL.items()}
    values["r5_ohm"] = 112e3
    assert post.latch_conductance(values) == pytest.approx(12.5e-6, rel=1e-9)


# RATIO AT THE LIMIT

def test_ratio_just_under_half(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2), ratio_curve(0.3, 0.499, 0.5))
    assert found["latch_ratio"] == pytest.approx(0.499, abs=1e-9)
    assert found["latch_ratio"] < 0.5


def test_ratio_just_over_half(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2), ratio_curve(0.3, 0.501, 0.5))
    assert found["latch_ratio"] == pytest.approx(0.501, abs=1e-9)
    assert found["latch_ratio"] > 0.5


def test_g_latch_is_printed_in_microsiemens(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2), ratio_curve(0.3))
    assert found["g_latch_us"] == pytest.approx(15.178571, rel=1e-6)


# WORST OF THE THREE SWEEPS

def test_free_sweep_worse(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2, 0.45, 0.3), ratio_curve(0.2, 0.40, 3.0))
    assert found["latch_ratio"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_v02_v"] == pytest.approx(0.3)
    assert found["latch_ratio_free"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_ratio_saturated"] == pytest.approx(0.40, abs=1e-9)


def test_saturated_sweep_worse(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2, 0.40, 0.3), ratio_curve(0.2, 0.45, 3.0))
    assert found["latch_ratio"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_v02_v"] == pytest.approx(3.0)
    assert found["latch_v02_v_free"] == pytest.approx(0.3)


def test_pinned_sweep_worse(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2), ratio_curve(0.2, 0.40, 3.0), ratio_curve(0.2, 0.45, 2.5))
    assert found["latch_ratio"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_v02_v"] == pytest.approx(2.5)
    assert found["latch_ratio_pinned"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_ratio_saturated"] == pytest.approx(0.40, abs=1e-9)


def test_saturated_sweep_worse_than_pinned(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2), ratio_curve(0.2, 0.45, 3.0), ratio_curve(0.2, 0.40, 2.5))
    assert found["latch_ratio"] == pytest.approx(0.45, abs=1e-9)
    assert found["latch_v02_v"] == pytest.approx(3.0)
    assert found["latch_v02_v_pinned"] == pytest.approx(2.5)


def test_worst_of_a_sweep_on_either_side_of_vmid(capsys, tmp_path):
    low = figures(capsys, tmp_path, ratio_curve(0.2, 0.35, 0.1), ratio_curve(0.2, 0.30, 3.2))
    high = figures(capsys, tmp_path, ratio_curve(0.2, 0.30, 0.1), ratio_curve(0.2, 0.35, 3.2))
    assert low["latch_v02_v"] == pytest.approx(0.1)
    assert high["latch_v02_v"] == pytest.approx(3.2)


# POINTS NEAR VMID

def test_point_19_mv_from_vmid_is_left_out(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2, 5.0, 1.67), ratio_curve(0.3))
    assert found["latch_ratio"] == pytest.approx(0.3, abs=1e-9)


def test_point_21_mv_from_vmid_counts(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2, 5.0, 1.63), ratio_curve(0.3))
    assert found["latch_ratio"] == pytest.approx(5.0, rel=1e-9)
    assert found["latch_v02_v"] == pytest.approx(1.63)


def test_current_against_the_bound_counts_as_its_magnitude(capsys, tmp_path):
    found = figures(capsys, tmp_path, ratio_curve(0.2, -0.6, 2.5), ratio_curve(0.3))
    assert found["latch_ratio"] == pytest.approx(0.6, abs=1e-9)


# BAD INPUT

def assert_refused(capsys, resistors, sweep, words):
    code, found, error = run_post(capsys, resistors, sweep)
    assert code == 2
    assert "latch_ratio" not in found
    assert words in error


def good_sweep(tmp_path):
    return sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3))


def test_missing_sweep_file(capsys, tmp_path):
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), tmp_path / "absent.data", "no such file")


def test_missing_resistor_file(capsys, tmp_path):
    assert_refused(capsys, tmp_path / "absent.txt", good_sweep(tmp_path), "no such file")


def test_missing_resistor(capsys, tmp_path):
    assert_refused(capsys, resistor_file(tmp_path / "r.txt", drop="r5"), good_sweep(tmp_path), "no r5_ohm")


@pytest.mark.parametrize("value", [0.0, -80e3])
def test_resistor_that_is_not_positive(capsys, tmp_path, value):
    resistors = dict(NOMINAL, r3=value)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt", resistors), good_sweep(tmp_path),
                   "not a positive resistance")


def test_resistors_that_leave_no_latch_margin(capsys, tmp_path):
    resistors = dict(NOMINAL, r5=30e3)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt", resistors), good_sweep(tmp_path),
                   "no limiter current is safe")


def test_garbled_resistor_line(capsys, tmp_path):
    resistors = resistor_file(tmp_path / "r.txt")
    resistors.write_text(resistors.read_text().replace("r4_ohm = ", "r4_ohm "))
    assert_refused(capsys, resistors, good_sweep(tmp_path), "not a 'name = number' line")


def test_garbled_sweep_line(capsys, tmp_path):
    sweep = good_sweep(tmp_path)
    lines = sweep.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    sweep.write_text("\n".join(lines) + "\n")
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "line 101: not a number")


def test_short_sweep_line(capsys, tmp_path):
    sweep = good_sweep(tmp_path)
    lines = sweep.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    sweep.write_text("\n".join(lines) + "\n")
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "line 101: 11 fields")


@pytest.mark.parametrize("column", ["ilim_free", "ilim_pinned", "mean_pinned", "hold_pinned", "vmid_saturated",
                                    "hold_saturated", "v(in)"])
def test_missing_column(capsys, tmp_path, column):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), drop=column)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "no signal %s" % column)


def test_empty_sweep(capsys, tmp_path):
    sweep = tmp_path / "sweep.data"
    sweep.write_text("")
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "empty")


def test_too_few_points(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), step=0.33)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "a step of 330 mV")


def test_one_point(capsys, tmp_path):
    sweep = good_sweep(tmp_path)
    sweep.write_text("\n".join(sweep.read_text().splitlines()[:2]) + "\n")
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "only one row of data")


def test_step_just_over_20_mv(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), step=0.0201, stop=3.31)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "over 20 mV")


def test_step_of_20_mv_is_accepted(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), step=0.02)
    code, found, error = run_post(capsys, resistor_file(tmp_path / "r.txt"), sweep)
    assert code == 0, error


def test_sweep_short_of_the_upper_rail(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), stop=3.2)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "not rail to rail")


def test_sweep_short_of_the_lower_rail(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), start=0.06)
    assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, "not rail to rail")


def test_sweep_within_50_mv_of_both_rails(capsys, tmp_path):
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), start=0.04, stop=3.26)
    code, found, error = run_post(capsys, resistor_file(tmp_path / "r.txt"), sweep)
    assert code == 0, error


@pytest.mark.parametrize("change, refusal", [
    ({"hold": 0.0011}, "not held at 0 V"), ({"hold": -0.0009}, None),
    ({"mean": 0.0011}, "not held there"), ({"mean": -0.0009}, None),
    ({"fired": 0.11}, "never fired"), ({"fired": 0.09}, None),
])
def test_held_nodes_just_past_and_within_their_limits(capsys, tmp_path, change, refusal):
    # the saturated copy's hold node and the pinned copy's mean within 1 mV, the pinned hold node under 0.1 V
    sweep = sweep_file(tmp_path / "sweep.data", ratio_curve(0.2), ratio_curve(0.3), **change)
    if refusal:
        assert_refused(capsys, resistor_file(tmp_path / "r.txt"), sweep, refusal)
    else:
        code, found, error = run_post(capsys, resistor_file(tmp_path / "r.txt"), sweep)
        assert code == 0, error


# HAND CHECK IN NGSPICE

def test_bench_on_plain_resistors_against_the_hand_ratio(capsys, tmp_path):
    """The committed bench with cases/limiter/resistor_cells.spice for its cells.

    Free, the limiter is 400 kOhm, a ratio of 1/(G 400 kOhm) = 0.16471. Saturated, 200 kOhm more is
    switched in beside it, so the ratio is (1/400 kOhm + 1/200 kOhm)/G = 0.49412. Pinned, the stand-in
    detector pulls the hold node down once V02 is 0.35 V over VMID, so the worst ratio is the saturated one.
    """
    bench = BENCH.read_text().splitlines()
    include = [index for index, line in enumerate(bench) if line.startswith(".include")]
    assert len(include) == 1 and "otra_quad_osc.spice" in bench[include[0]]
    bench[include[0]] = '.include "%s"' % (CASES / "resistor_cells.spice")
    deck = [bench[0], ".param vdd=3.3", ".temp 27", *bench[1:]]
    (tmp_path / "limiter.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    done = subprocess.run([tool("ngspice"), "-b", "limiter.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not errors(log), log

    resistors = values((tmp_path / "limiter_r.txt").read_text())
    for name, value in NOMINAL.items():
        assert resistors[name + "_ohm"] == [pytest.approx(value, rel=1e-6)]
    code, found, error = run_post(capsys, tmp_path / "limiter_r.txt", tmp_path / "limiter_sweep.data")
    assert code == 0, error
    assert found["g_latch_us"] == pytest.approx(15.178571, rel=1e-5)
    assert found["latch_ratio_free"] == pytest.approx(1 / (G_NOMINAL * 400e3), rel=1e-3)
    assert found["latch_ratio_saturated"] == pytest.approx((1 / 400e3 + 1 / 200e3) / G_NOMINAL, rel=1e-3)
    assert found["latch_ratio_pinned"] == pytest.approx(found["latch_ratio_saturated"], rel=1e-3)
    assert found["latch_v02_v_pinned"] > 1.65 + 0.35
    assert found["latch_ratio"] == pytest.approx(0.49412, rel=1e-3)
