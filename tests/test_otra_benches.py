import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dholp.kit import tool
from dholp.measure import otra
from dholp.measure.ac import read_ac
from dholp.measure.loop import double_injection, margins
from dholp.osc.analysis import ladder_r2
from kit_sim import errors, scaled, values

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "otra"
CASES = ROOT / "tests" / "cases" / "otra"
MODEL = CASES / "otra_behavioural.spice"
BIAS = CASES / "bias_behavioural.spice"  # ideal bias outputs and VMID

# integrator and load of the benches
R, C, L, CLOAD = 80e3, 2e-12, 1e9, 0.5e-12
LOADS = {"otra1_code0": 178213.4, "otra1_code15": 45225.85, "otra2": 33e3, "otra3": 40e3}


# RUNS

def model_parameters(text):
    """{name: value} of the parameters on the .subckt line of the behavioural OTRA and its continuation."""
    header = re.search(r"(?ms)^\.subckt otra .*?(?=^\s*$)", text)[0]
    return {name.lower(): scaled(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


def behavioural(folder, **changes):
    """The behavioural OTRA with some default parameters changed, and all its parameters."""
    text = MODEL.read_text()
    for name, value in changes.items():
        text, count = re.subn(r"\b%s=\S+" % name, "%s=%r" % (name, value), text, count=1)
        assert count == 1, name
    path = Path(folder) / "otra.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, model_parameters(text)


def run_deck(folder, deck, model, vdd=3.3):
    """The deck on one thread in folder, with the model as the OTRA, as signoff runs it on a schematic."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = ["* %s" % Path(deck).stem, ".param vdd=%g" % vdd, '.include "%s"' % model, '.include "%s"' % BIAS,
             '.include "%s"' % deck, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not errors(log), log
    return log


def post(folder, *arguments):
    """A post script as signoff starts it: from the project's root, with the run's folder in SIGNOFF_DIR."""
    done = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return done.returncode, {name: numbers[-1] for name, numbers in values(done.stdout).items()}, done.stderr


def bench(tmp_path, name, post_arguments, vdd=3.3, **changes):
    model, parameters = behavioural(tmp_path, **changes)
    log = run_deck(tmp_path, BENCHES / (name + ".sp"), model, vdd)
    if not post_arguments:
        return values(log), parameters
    code, found, message = post(tmp_path, *post_arguments)
    assert code == 0, message
    return found, parameters


# HAND FIGURES OF THE BEHAVIOURAL OTRA

def transresistance(frequency, p):
    s = 2j * math.pi * frequency
    return p["r0"] / ((1 + s * p["r0"] * p["cp"]) * (1 + s / (2 * math.pi * p["fp"])))


def inn_admittance(frequency, p):
    """Current into INN per volt at OUT, through the 2 pF and the servo inductor."""
    s = 2j * math.pi * frequency
    branch = s * C + 1 / (s * L)
    return branch / (1 + p["rinn"] * branch)


def integrator_response(frequency, p, load):
    s = 2j * math.pi * frequency
    zt, y = transresistance(frequency, p), inn_admittance(frequency, p)
    return zt * p["gain_p"] / ((R + p["rinp"]) * (1 + p["rout"] * (1 / load + s * CLOAD + y) + zt * p["gain_n"] * y))


def loop_gain(frequency, p, load):
    s = 2j * math.pi * frequency
    y = inn_admittance(frequency, p)
    load_impedance = 1 / (1 / load + s * CLOAD + y)
    return p["gain_n"] * transresistance(frequency, p) * y * load_impedance / (p["rout"] + load_impedance)


def unity_frequency(response, low=1e5, high=1e7):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


# POSITIONS

def test_positions_are_the_ladder_ends_and_the_fixed_loads():
    text = (BENCHES / "positions.inc").read_text()
    found = {name: scaled(value) for name, value in re.findall(r"rload_(\w+)=(\S+)", text)}
    assert found == pytest.approx(LOADS, rel=1e-9)
    assert found["otra1_code0"] == pytest.approx(ladder_r2(0), rel=1e-6)
    assert found["otra1_code15"] == pytest.approx(ladder_r2(15), rel=1e-6)


@pytest.mark.parametrize("deck, positions", [
    ("otra_dc", otra.POSITIONS), ("otra_zin", otra.POSITIONS), ("otra_int", otra.POSITIONS),
    ("otra_loop", otra.POSITIONS), ("otra_gain", otra.POSITIONS), ("otra_thd", otra.POSITIONS),
    ("otra_mc", ("otra2",)),
])
def test_every_deck_instances_its_positions_at_their_loads(deck, positions):
    text = (BENCHES / (deck + ".sp")).read_text()
    instances = re.findall(r"(?m)^X(\w+) .* rload=\{rload_(\w+)\}$", text)
    assert instances == [(position, position) for position in positions]
    listed = re.search(r"set positions = \( (.*) \)", text)
    if deck == "otra_mc":
        assert listed is None
    else:
        assert tuple(listed[1].split()) == positions


def test_thd_deck_runs_both_transients_at_a_5ns_step_at_most():
    runs = re.findall(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", (BENCHES / "otra_thd.sp").read_text())
    assert len(runs) == 2
    assert all(scaled(run[3]) <= 5e-9 and scaled(run[1]) == pytest.approx(30e-6) for run in runs)


# BENCHES ON THE BEHAVIOURAL OTRA

def test_dc_reads_r0_offsets_and_supply(tmp_path):
    found, p = bench(tmp_path, "otra_dc", ["dholp.measure.otra", "dc", "otra_dc_op.txt", "otra_dc_ac.txt"])
    r0 = {position: p["r0"] * p["gain_p"] * load / (load + p["rout"]) / 1e6 for position, load in LOADS.items()}
    for position, value in r0.items():
        assert found["r0_mohm_" + position] == pytest.approx(value, rel=1e-3)
    assert found["r0_mohm"] == min(found["r0_mohm_" + position] for position in LOADS)
    assert found["r0_mohm"] == pytest.approx(r0["otra2"], rel=1e-3)

    offset = (p["ios"] * p["r0"] - p["vosn"]) / (p["r0"] * p["gain_n"] + p["rinn"])
    assert found["ios_na"] == pytest.approx(1e9 * offset, rel=1e-4)
    assert found["vin_mv"] == pytest.approx(1e3 * abs(p["vosn"] + p["rinn"] * offset), rel=1e-6)
    assert found["vinp_mv_otra3"] == pytest.approx(1e3 * p["vosp"], rel=1e-6)
    ibias = scaled(re.search(r"^\.subckt bias .* ibias=(\S+)", BIAS.read_text(), re.M)[1])
    assert found["idd_ua"] == pytest.approx(1e6 * (p["iq"] + 2 * ibias), rel=1e-6)


def test_zin_reads_the_input_resistances(tmp_path):
    found, p = bench(tmp_path, "otra_zin", ["dholp.measure.otra", "zin", "otra_zin.txt"], rinp=300, rinn=700)
    assert found["zp_ohm_otra1_code0"] == pytest.approx(300, rel=1e-6)
    assert found["zn_ohm_otra2"] == pytest.approx(700, rel=1e-6)
    assert found["zin_ohm"] == pytest.approx(700, rel=1e-6)


def test_int_reads_error_and_lead_of_each_load(tmp_path):
    found, p = bench(tmp_path, "otra_int", ["dholp.measure.otra", "int", "otra_int.data"])
    for position, load in LOADS.items():
        response = lambda frequency: integrator_response(frequency, p, load)
        error = 100 * (unity_frequency(response) / otra.INTEGRATOR_HZ - 1)
        lead = math.degrees(np.angle(response(1e6))) + 90
        assert found["error_pct_" + position] == pytest.approx(error, abs=2e-3)
        assert found["lead_deg_" + position] == pytest.approx(lead, abs=1e-3)
    assert found["error_pct"] == max(abs(found["error_pct_" + position]) for position in LOADS)
    assert found["lead_low_deg"] == min(found["lead_deg_" + position] for position in LOADS)
    assert found["lead_high_deg"] == max(found["lead_deg_" + position] for position in LOADS)


@pytest.mark.parametrize("changes, lead", [
    # an ideal integrator with 1 kOhm in series with the 2 pF leads by atan(w r C)
    (dict(r0=1e15, cp=1e-18, rinp=1e-3, rinn=1e3, gain_p=1, fp=1e15, rout=1e-3), 0.7200),
    # a lossy integrator leads by atan(1 / (w R0 C))
    (dict(r0=1e6, cp=1e-18, rinp=1e-3, rinn=1e-3, gain_p=1, fp=1e15, rout=1e-3), 4.5499),
    # a loop gain of C/Cp = 1 with a pole at 10 MHz lags by atan(w Cp / (wp (C + Cp)))
    (dict(r0=1e15, cp=2e-12, rinp=1e-3, rinn=1e-3, gain_p=1, fp=1e7, rout=1e-3), -2.8624),
])
def test_int_lead_sign(tmp_path, changes, lead):
    found, p = bench(tmp_path, "otra_int", ["dholp.measure.otra", "int", "otra_int.data"], **changes)
    exact = math.degrees(np.angle(integrator_response(1e6, p, LOADS["otra2"]))) + 90
    assert exact == pytest.approx(lead, abs=2e-3)
    assert found["lead_deg_otra2"] == pytest.approx(exact, abs=1e-3)


def test_gain_reads_the_p_to_n_difference(tmp_path):
    found, _ = bench(tmp_path, "otra_gain", ["dholp.measure.otra", "gain", "otra_gain.txt"], gain_p=0.996)
    for position in LOADS:
        assert found["gain_diff_pct_" + position] == pytest.approx(-0.4, abs=1e-6)
        assert found["gain_diff_10hz_pct_" + position] == pytest.approx(-0.4, abs=1e-4)
    assert found["gain_diff_pct"] == pytest.approx(0.4, abs=1e-6)


def test_loop_reads_the_loop_gain_of_each_load(tmp_path):
    found, p = bench(tmp_path, "otra_loop", ["dholp.measure.loop", "otra_loop.data"])
    sweep = read_ac(tmp_path / "otra_loop.data")
    assert sweep.frequency[0] == pytest.approx(100) and sweep.frequency[-1] == pytest.approx(1e10)
    assert len(sweep.frequency) >= 800
    for position, load in LOADS.items():
        measured = double_injection(*(sweep.signal(name + position) for name in ("vout_", "vload_", "ibreak_")))
        expected = loop_gain(sweep.frequency, p, load)
        assert np.max(np.abs(measured / expected - 1)) < 1e-4
        hand = margins(sweep.frequency, expected)
        assert found["pm_deg_" + position] == pytest.approx(hand.phase_margin, abs=0.01)
        assert found["peak_" + position] == pytest.approx(hand.peak, rel=1e-3)
    assert found["pm_deg"] == min(found["pm_deg_" + position] for position in LOADS)
    assert found["gm_db"] == min(found["gm_db_" + position] for position in LOADS)
    assert found["peak"] == max(found["peak_" + position] for position in LOADS)


def test_loop_of_an_inverted_otra_reads_unstable(tmp_path):
    found, _ = bench(tmp_path, "otra_loop", ["dholp.measure.loop", "otra_loop.data"], gain_n=-1)
    assert found["pm_deg"] < 0
    assert found["gm_db"] < 0


def test_thd_of_a_linear_otra_is_nil_at_the_set_amplitude(tmp_path):
    found, _ = bench(tmp_path, "otra_thd", ["dholp.measure.otra", "thd", "otra_thd.data", "otra_thd_high.data"],
                     vdd=3.0)
    assert set(otra.THD_CASES) == set(otra.POSITIONS) | {"otra1_code0_high"}
    for case, peak in otra.THD_CASES.items():
        assert found["peak_v_" + case] == pytest.approx(peak, rel=2e-3)
        assert found["thd_pct_" + case] < 0.01
    assert found["thd_pct"] == max(found["thd_pct_" + case] for case in otra.THD_CASES)


def test_mc_prints_signed_gain_difference_and_offset(tmp_path):
    found, p = bench(tmp_path, "otra_mc", None, gain_p=0.997, ios=-35e-9)
    assert found["gain_diff_pct"] == [pytest.approx(-0.3, abs=1e-6)]
    offset = (p["ios"] * p["r0"] - p["vosn"]) / (p["r0"] * p["gain_n"] + p["rinn"])
    assert found["ios_na"] == [pytest.approx(1e9 * offset, rel=1e-4)]


# HAND-WORKED LOOPS

def pole_loops():
    """{position: (a0, f1, f2, f3)} of the loops in pole_loops.sp."""
    loops = {}
    for name, settings in re.findall(r"(?m)^X(\w+) 0 poles (.*)$", (CASES / "pole_loops.sp").read_text()):
        given = {key: scaled(value) for key, value in re.findall(r"(\w+)=(\S+)", settings)}
        loops[name] = (given["a0"], given["f1"], given["f2"], given.get("f3", 1e15))
    return loops


def hand_loop(frequency, a0, f1, f2, f3):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / f1) * (1 + s / f2) * (1 + s / f3))


def hand_phase_margin(a0, f1, f2):
    """Crossover and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), from |T|^2 = 1 as a quadratic in f^2."""
    a, b, c = 1 / (f1 * f1 * f2 * f2), 1 / (f1 * f1) + 1 / (f2 * f2), 1 - a0 * a0
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))


def hand_gain_margin(a0, f1, f2, f3):
    """-20 log |T| where the three pole lags add to 180 deg."""
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        lag = sum(math.degrees(math.atan(middle / pole)) for pole in (f1, f2, f3))
        low, high = (middle, high) if lag < 180 else (low, middle)
    return -20 * math.log10(abs(hand_loop(low, a0, f1, f2, f3)))


@pytest.fixture(scope="module")
def pole_run(pole_loops_data):
    code, found, message = post(pole_loops_data.parent, "dholp.measure.loop", pole_loops_data.name, "--positions",
                                *pole_loops())
    assert code == 0, message
    return read_ac(pole_loops_data), found


def test_pole_loops_are_the_hand_loops(pole_run):
    sweep, _ = pole_run
    for name, poles in pole_loops().items():
        measured = double_injection(*(sweep.signal(prefix + name) for prefix in ("vout_", "vload_", "ibreak_")))
        hand = hand_loop(sweep.frequency, *poles)
        # wrdata keeps nine digits, and the combination loses most of them where |T| is tiny
        kept = np.abs(hand) > 0.01
        assert np.max(np.abs(measured / hand - 1)[kept]) < 1e-6
        assert np.max(np.abs(measured - hand)) < 1e-4


def test_hand_loop_phase_margin(pole_run):
    _, found = pole_run
    a0, f1, f2, _ = pole_loops()["hand"]
    crossover, phase_margin = hand_phase_margin(a0, f1, f2)
    assert (crossover, phase_margin) == (pytest.approx(7.8615e6, rel=1e-4), pytest.approx(51.90, abs=0.005))
    assert found["pm_deg_hand"] == pytest.approx(phase_margin, abs=2.0)
    assert found["crossover_hz_hand"] == pytest.approx(crossover, rel=1e-3)


def test_voltage_injection_alone_misreads_the_loaded_loop(pole_run):
    sweep, found = pole_run
    voltage_gain = -sweep.signal("vout_hand") / sweep.signal("vload_hand")
    unity = np.argmin(np.abs(np.abs(voltage_gain) - 1))
    assert abs(180 + math.degrees(np.angle(voltage_gain[unity])) - found["pm_deg_hand"]) > 2.0


def test_thirty_degree_loop_reads_thirty(pole_run):
    _, found = pole_run
    a0, f1, f2, _ = pole_loops()["thirty"]
    assert hand_phase_margin(a0, f1, f2)[1] == pytest.approx(30.0, abs=0.01)
    assert found["pm_deg_thirty"] == pytest.approx(30.0, abs=2.0)
    assert found["peak_thirty"] > 1.2


def test_positive_feedback_reads_negative_margins(pole_run):
    _, found = pole_run
    assert found["pm_deg_positive"] < 0
    assert found["gm_db_positive"] == pytest.approx(-60.0, abs=0.01)


def test_three_pole_gain_margin(pole_run):
    _, found = pole_run
    assert found["gm_db_three"] == pytest.approx(hand_gain_margin(*pole_loops()["three"]), abs=0.05)
    assert found["gm_db"] == found["gm_db_positive"]
    assert found["pm_deg"] == found["pm_deg_positive"]
    assert found["peak"] == found["peak_thirty"]


# FAILED RUNS

@pytest.mark.parametrize("arguments", [
    ["dholp.measure.otra", "dc", "otra_dc_op.txt"],
    ["dholp.measure.otra", "zin", "otra_zin.txt"],
    ["dholp.measure.otra", "int", "otra_int.data"],
    ["dholp.measure.otra", "gain", "otra_gain.txt"],
    ["dholp.measure.otra", "thd", "otra_thd.data", "otra_thd_high.data"],
    ["dholp.measure.loop", "otra_loop.data"],
])
def test_post_without_its_file_fails(tmp_path, arguments):
    code, found, message = post(tmp_path, *arguments)
    assert code == 2 and not found
    assert "no such file" in message


def test_post_of_a_run_short_of_a_position_fails(tmp_path):
    run_deck(tmp_path, BENCHES / "otra_zin.sp", behavioural(tmp_path)[0])
    text = (tmp_path / "otra_zin.txt").read_text()
    (tmp_path / "otra_zin.txt").write_text(re.sub(r"(?m)^zn_ohm_otra3 = .*\n", "", text))
    code, found, message = post(tmp_path, "dholp.measure.otra", "zin", "otra_zin.txt")
    assert code == 2 and not found
    assert "no zn_ohm for otra3" in message


def test_loop_post_for_an_unknown_position_fails(pole_run, tmp_path):
    (tmp_path / "pole_loops.data").write_text(pole_run[0].path.read_text())
    code, found, message = post(tmp_path, "dholp.measure.loop", "pole_loops.data", "--positions", "hand", "otra2")
    assert code == 2 and not found
    assert "no signal vout_otra2" in message
