import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dholp.measure.ac import read_ac
from dholp.measure.loop import double_injection, margins
from dholp.measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "otra_bode.py"
PICTURE = ROOT / "doc" / "otra_bode.png"
CASES = ROOT / "tests" / "cases" / "otra"
LOOPS = ("hand", "thirty", "positive", "three")

spec = importlib.util.spec_from_file_location("otra_bode", SCRIPT)
otra_bode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(otra_bode)


def runs(folder, data, corners=("tt", "slow")):
    for corner in corners:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(data, folder / corner / otra_bode.DATA)
    return folder


def three_pole_180(f1=10e3, f2=10e6, f3=30e6):
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        lag = sum(math.degrees(math.atan(middle / pole)) for pole in (f1, f2, f3))
        low, high = (middle, high) if lag < 180 else (low, middle)
    return low


# READING

def test_curves_carry_the_margins_of_the_loop_measurement(pole_loops_data, tmp_path):
    curves = otra_bode.read_runs(runs(tmp_path, pole_loops_data), ["tt", "slow"], LOOPS)
    sweep = read_ac(pole_loops_data)
    for position in LOOPS:
        loop = double_injection(*(sweep.signal(prefix + position) for prefix in ("vout_", "vload_", "ibreak_")))
        assert curves["slow"][position].margins == margins(sweep.frequency, loop)
        assert np.array_equal(curves["tt"][position].gain_db, 20 * np.log10(np.abs(loop)))


def test_gain_margin_is_marked_where_it_is_read(pole_loops_data, tmp_path):
    curves = otra_bode.read_runs(runs(tmp_path, pole_loops_data, ["tt"]), ["tt"], LOOPS)["tt"]
    assert curves["three"].gain_margin_hz == pytest.approx(three_pole_180(), rel=5e-3)
    assert curves["hand"].margins.gain_bounded
    assert curves["hand"].gain_margin_hz == curves["hand"].frequency[-1]
    # the inverted loop starts beyond -180 deg, where its gain margin of -60 dB is read
    assert curves["positive"].gain_margin_hz == curves["positive"].frequency[0]


@pytest.mark.parametrize("order", [("hand", "thirty"), ("thirty", "hand")])
def test_least_phase_margin_in_either_order(pole_loops_data, tmp_path, order):
    curves = otra_bode.read_runs(runs(tmp_path, pole_loops_data, ["tt"]), ["tt"], order)["tt"]
    assert otra_bode.least_margin(curves)[0] == "thirty"


def test_missing_corner_fails(pole_loops_data, tmp_path):
    with pytest.raises(MeasureError, match="fast/otra_loop.data: no such file"):
        otra_bode.read_runs(runs(tmp_path, pole_loops_data), ["tt", "fast"], LOOPS)


def test_no_corners_fails(tmp_path):
    with pytest.raises(MeasureError, match="no corners"):
        otra_bode.read_runs(tmp_path, [], LOOPS)


@pytest.mark.parametrize("case", ["ac_ragged.data", "ac_text_field.data", "ac_empty.data", "ac_not_finite.data"])
def test_garbled_data_fails(tmp_path, case):
    with pytest.raises(MeasureError):
        otra_bode.read_runs(runs(tmp_path, CASES / "garbled" / case, ["tt"]), ["tt"], LOOPS)


def test_data_without_the_otra_positions_fails(pole_loops_data, tmp_path):
    with pytest.raises(MeasureError, match="no signal vout_otra1_code0"):
        otra_bode.read_runs(runs(tmp_path, pole_loops_data, ["tt"]), ["tt"])


def test_sweep_cut_before_the_loop_falls_fails(pole_loops_data, tmp_path):
    lines = pole_loops_data.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 1e6]
    cut = tmp_path / "cut.data"
    cut.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(MeasureError, match=r"tt/otra_loop.data: hand: \|T\| is .* the end of the sweep"):
        otra_bode.read_runs(runs(tmp_path / "runs", cut, ["tt"]), ["tt"], ("hand",))


def test_command_fails_on_missing_data(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--corners", "tt", "--output",
                           str(tmp_path / "bode.png")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "no such file" in done.stderr
    assert not (tmp_path / "bode.png").exists()


# PICTURE

def test_plot_writes_a_png_that_names_its_generator(pole_loops_data, tmp_path):
    curves = otra_bode.read_runs(runs(tmp_path, pole_loops_data), ["tt", "slow"], LOOPS)
    otra_bode.plot(curves, tmp_path / "bode.png")
    written = (tmp_path / "bode.png").read_bytes()
    assert written.startswith(b"\x89PNG\r\n\x1a\n")
    assert b"written by doc/otra_bode.py" in written


def test_committed_png_names_its_generator():
    assert re.search(rb"Description\x00written by doc/otra_bode\.py", PICTURE.read_bytes())
