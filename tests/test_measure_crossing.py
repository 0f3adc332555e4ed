import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dholp.kit import tool
from dholp.measure import crossing
from dholp.osc import analysis as an

ROOT = Path(__file__).resolve().parents[1]
RC_DECK = ROOT / "tests" / "cases" / "measure" / "crossing_rc.sp"
F0 = 1.0e6
LEAD1_DEG, LEAD2_DEG = 0.3, 0.5
CURRENTS = ("i(vir1)", "i(vir6)", "i(vir2)")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def sweep_file(path, frequency, loop, drop=(), rows=None):
    """A wrdata file of an AC run with T in loop and integrators of LEAD1_DEG and LEAD2_DEG at F0."""
    w, w0, c = 2 * math.pi * frequency, 2 * math.pi * F0, 2e-12
    capacitor_current = 0.75 * np.ones(len(frequency))
    columns = {
        "loop": loop,
        "v(v01)": capacitor_current * (math.tan(math.radians(LEAD1_DEG)) / (w0 * c) + 1 / (1j * w * c)),
        "v(v02)": 0.5 * (math.tan(math.radians(LEAD2_DEG)) / (w0 * c) + 1 / (1j * w * c)),
        "i(vir1)": np.ones(len(frequency)) + 0.1j,
        "i(vir6)": np.full(len(frequency), 0.25 + 0.1j),
        "i(vir2)": np.full(len(frequency), 0.5 + 0j),
    }
    columns = {name: values for name, values in columns.items() if name not in drop}
    header = " frequency" + "".join(" %s %s" % (name, name) for name in columns)
    lines = [" %.12e" % value + "".join(" %.12e %.12e" % (values[index].real, values[index].imag)
                                        for values in columns.values())
             for index, value in enumerate(frequency)]
    if rows:
        lines = rows(lines)
    path.write_text("\n".join([header, *lines, ""]))
    return path


def grid(points=2000):
    return F0 * np.geomspace(0.5, 2.0, points)


def phase_through(frequency, *zeros, slope_deg=300.0):
    """exp(j phase) with the phase crossing 0 deg at every frequency in zeros and nowhere else nearby."""
    phase = slope_deg * np.prod([np.log(frequency / zero) for zero in zeros], axis=0)
    return np.exp(1j * np.radians(phase))


def run(capsys, path, *options):
    code = crossing.main([str(path), *(options or ("--formula-hz", str(F0)))])
    output = capsys.readouterr()
    return code, figures(output.out), output


# ERROR AGAINST THE FORMULA

@pytest.mark.parametrize("ratio, error", [(1.0301, 3.01), (0.9699, 3.01), (1.0299, 2.99), (0.9701, 2.99)])
def test_crossing_just_either_side_of_the_limit(tmp_path, capsys, ratio, error):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), ratio * F0))
    code, found, _ = run(capsys, path)

    assert code == 0
    assert found["crossing_hz"] == pytest.approx(ratio * F0, rel=1e-9)
    assert found["formula_hz"] == F0
    assert found["crossing_error_pct"] == pytest.approx(error, abs=1e-6)
    assert (found["crossing_error_pct"] > 3) is (error > 3)


@pytest.mark.parametrize("zeros, nearest", [((0.98, 1.05), 0.98), ((1.05, 0.98), 0.98), ((0.95, 1.02), 1.02),
                                            ((1.02, 0.95), 1.02)])
def test_two_crossings_take_the_one_nearest_the_formula(tmp_path, capsys, zeros, nearest):
    frequency = grid()
    path = sweep_file(tmp_path / "loop.data", frequency, phase_through(frequency, *(F0 * zero for zero in zeros)))
    code, found, output = run(capsys, path)

    assert code == 0
    assert found["crossing_hz"] == pytest.approx(nearest * F0, rel=1e-5)
    assert found["crossing_error_pct"] == pytest.approx(2.0, rel=1e-4)
    assert "2 crossings in the band" in output.out


def test_formula_from_the_elements(tmp_path, capsys):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), 1.01 * F0))
    r, c = 80e3, 1 / (2 * math.pi * 80e3 * F0)
    code, found, _ = run(capsys, path, "--elements", str(r), str(r), str(c), str(c))

    assert code == 0
    assert found["formula_hz"] == pytest.approx(F0, rel=1e-12)
    assert found["crossing_error_pct"] == pytest.approx(1.0, rel=1e-6)


# LEADS

def test_leads_of_the_two_integrators(tmp_path, capsys):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0))
    code, found, _ = run(capsys, path)

    assert code == 0
    assert found["lead1_deg"] == pytest.approx(LEAD1_DEG, abs=1e-6)
    assert found["lead2_deg"] == pytest.approx(LEAD2_DEG, abs=1e-6)
    assert found["ring_lead_deg"] == pytest.approx(LEAD1_DEG + LEAD2_DEG, abs=1e-6)


# NO CROSSING

def no_crossing(capsys, path):
    code, found, output = run(capsys, path)
    assert code == 1
    assert math.isnan(found["crossing_hz"])
    assert found["crossing_error_pct"] == crossing.BAND_PCT
    assert found["crossing_error_pct"] > 3
    assert "no 0 deg crossing between 800000 Hz and 1.2e+06 Hz" in output.out
    return output


def test_phase_through_180_deg_is_no_crossing(tmp_path, capsys):
    # A lagging ring: the phase turns smoothly from 135 deg through 180 deg to 315 deg.
    frequency = grid()
    loop = -phase_through(frequency, F0)
    output = no_crossing(capsys, sweep_file(tmp_path / "loop.data", frequency, loop))
    assert "too far" not in output.out


def test_sign_flip_is_no_crossing(tmp_path, capsys):
    # A ring without net lead: the phase jumps from 135 deg to -45 deg between two points.
    frequency = grid()
    loop = np.exp(1j * np.radians(np.where(frequency < F0, 135.0, -45.0)))
    output = no_crossing(capsys, sweep_file(tmp_path / "loop.data", frequency, loop))
    assert "the phase turns by 180.0 deg between" in output.out
    assert "too far to tell a 0 deg crossing from a sign flip" in output.out


@pytest.mark.parametrize("ratio", [1.21, 0.79])
def test_crossing_outside_the_band_is_none(tmp_path, capsys, ratio):
    no_crossing(capsys, sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), ratio * F0)))


def test_coarse_sweep_is_no_crossing(tmp_path, capsys):
    # 100 points over 0.5 MHz to 2 MHz leave the steep phase of a ring with 0.05 deg of lead unresolved.
    frequency = grid(100)
    loop = an.broken_loop(frequency * an.formula_hz() / F0, otra1=an.Integrator(0.05), otra2=an.Integrator(0.0))
    output = no_crossing(capsys, sweep_file(tmp_path / "loop.data", frequency, loop))
    assert "too far to tell" in output.out


# AGAINST THE ANALYSIS

@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.9, -0.4)])
def test_crossing_of_the_analysis_model(tmp_path, capsys, first, second):
    otras = {"otra1": an.Integrator(first, -1.0), "otra2": an.Integrator(second, 0.5)}
    formula = an.formula_hz()
    frequency = formula * np.geomspace(0.5, 2.0, 4001)
    nodes = an.broken_loop_nodes(frequency, **otras)
    path = tmp_path / "model.data"
    columns = {"loop": nodes["v03"], "v01": nodes["v01"], "v02": nodes["v02"], "i(vir1)": nodes["i_r1"],
               "i(vir6)": nodes["i_r6"], "i(vir2)": nodes["i_r2"]}
    path.write_text(" frequency" + "".join(" %s %s" % (name, name) for name in columns) + "\n" + "".join(
        " %.15e" % value + "".join(" %.15e %.15e" % (values[index].real, values[index].imag)
                                   for values in columns.values()) + "\n"
        for index, value in enumerate(frequency)))
    code, found, _ = run(capsys, path, "--formula-hz", repr(formula))

    assert code == 0
    assert found["crossing_hz"] == pytest.approx(an.broken_loop_crossing(**otras), rel=1e-5)
    assert found["lead1_deg"] == pytest.approx(first, abs=1e-4)
    assert found["lead2_deg"] == pytest.approx(second, abs=1e-4)
    assert found["ring_lead_deg"] == pytest.approx(first + second, abs=2e-4)


# AGAINST NGSPICE

def test_crossing_of_an_ngspice_rc_network(tmp_path, capsys):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([tool("ngspice"), "-b", str(RC_DECK)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr

    # C2 is given 5 % above the drawn 2 pF, so the formula sits at 1/sqrt(1.05) of the crossing.
    code, found, _ = run(capsys, tmp_path / "crossing_rc.data", "--elements", "80e3", "80e3", "2e-12", "2.1e-12")
    hand = 1 / (2 * math.pi * 80e3 * 2e-12)
    formula = hand / math.sqrt(1.05)
    assert code == 0
    assert found["crossing_hz"] == pytest.approx(hand, rel=1e-6)
    assert found["formula_hz"] == pytest.approx(formula, rel=1e-9)
    assert found["crossing_error_pct"] == pytest.approx(100 * (math.sqrt(1.05) - 1), abs=1e-4)
    assert found["lead1_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * formula * 1e3 * 2e-12)), abs=1e-4)
    assert found["lead2_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * formula * 2e3 * 2e-12)), abs=1e-4)


# INPUT ERRORS

def bad_run(capsys, path, says, *options):
    code, found, output = run(capsys, path, *options)
    assert code == 2
    assert not found and " = " not in output.out
    assert re.search(says, output.err), output.err


def test_missing_file(tmp_path, capsys):
    bad_run(capsys, tmp_path / "absent.data", "absent.data: no such file")


@pytest.mark.parametrize("column", ["loop", "v(v01)", "i(vir6)", "i(vir2)"])
def test_missing_column(tmp_path, capsys, column):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0), drop=(column,))
    bad_run(capsys, path, r"no signal %s" % re.escape(column.removeprefix("v(").removesuffix(")")))


@pytest.mark.parametrize("rows, says", [
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 3)] + lines[6:], r"line 7: not a number"),
    (lambda lines: lines[:9] + [lines[9].rsplit(" ", 2)[0]] + lines[10:], r"line 11: 11 fields for 13"),
    (lambda lines: lines[:20] + [lines[22]] + lines[21:], r"does not increase"),
    (lambda lines: lines[:1], r"only one frequency"),
])
def test_garbled_file(tmp_path, capsys, rows, says):
    bad_run(capsys, sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0), rows=rows), says)


def test_too_few_points_in_the_band(tmp_path, capsys):
    frequency = grid(30)
    path = sweep_file(tmp_path / "loop.data", frequency, phase_through(frequency, F0))
    bad_run(capsys, path, r"9 points between 800000 Hz and 1.2e\+06 Hz, too few")


@pytest.mark.parametrize("low, high", [(0.85, 2.0), (0.5, 1.15)])
def test_sweep_short_of_the_band(tmp_path, capsys, low, high):
    frequency = F0 * np.geomspace(low, high, 500)
    path = sweep_file(tmp_path / "loop.data", frequency, phase_through(frequency, F0))
    bad_run(capsys, path, r"does not span the band")


@pytest.mark.parametrize("options, says", [
    (("--formula-hz", "0"), "not a positive number"),
    (("--formula-hz", "nan"), "not a positive number"),
    (("--elements", "80e3", "-80000", "2e-12", "2e-12"), "R6 is -80000.0, not a positive number"),
    (("--elements", "80e3", "80e3", "2e-12", "inf"), "C2 is inf"),
])
def test_bad_formula(tmp_path, capsys, options, says):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0))
    bad_run(capsys, path, says, *options)


def test_zero_current_is_an_input_error(tmp_path, capsys):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0), drop=("i(vir2)",))
    text = path.read_text().splitlines()
    text[0] += " i(vir2) i(vir2)"
    text[1:] = [line + " 0 0" for line in text[1:]]
    path.write_text("\n".join(text) + "\n")
    bad_run(capsys, path, "the capacitor current is zero")


def test_formula_is_required(tmp_path):
    path = sweep_file(tmp_path / "loop.data", grid(), phase_through(grid(), F0))
    with pytest.raises(SystemExit) as exited:
        crossing.main([str(path)])
    assert exited.value.code == 2
