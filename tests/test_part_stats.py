import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kit_sim import BENCHES, header, simulate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = BENCHES / "part_stats.py"
CASES_SCRIPT = ROOT / "tests" / "cases" / "part_stats_cases.py"
LISTING = ROOT / "tests" / "cases" / "part_stats_cases.txt"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


part_stats = load("part_stats", SCRIPT)
CASES = load("part_stats_cases", CASES_SCRIPT).CASES


def run(case_folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(case_folder / "signoff" / "cases.toml"),
                           "--root", str(case_folder), "--runs", str(case_folder / "runs")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.splitlines(), done.stderr.splitlines()


@pytest.fixture(scope="module")
def case_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("part_stats_cases")
    subprocess.run([sys.executable, str(CASES_SCRIPT), str(folder), "--listing", str(folder / "listing.txt")],
                   cwd=ROOT, check=True, timeout=60)
    return folder


# CASES
def test_committed_listing_is_current(case_folder):
    assert LISTING.read_text() == (case_folder / "listing.txt").read_text()


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_case_output(case_folder, case):
    folder = case_folder / case.name
    status, out, err = run(folder)
    expected = [line.format(root=folder, runs=folder / "runs") for line in case.lines]
    if case.verdict == "PASS":
        assert (status, out, err) == (0, expected, [])
    else:
        assert (status, out) == (1, [])
        assert err == ["part_stats: " + line for line in expected]


def test_good_case_against_hand_figures(case_folder):
    status, out, _ = run(case_folder / "good")
    assert status == 0
    found = {}
    for line in out:
        match = re.fullmatch(r"(\S+) mean = (\S+) (%|mV) σ = (\S+) \3 \(30 samples\)", line)
        assert match, line
        found[match[1]] = float(match[2]), float(match[4])
    # 1 to 30, then 2 -/+ 0.1, then a single 3 among zeros
    assert found == {
        "ratio_mc.count_pct": (15.5, pytest.approx(math.sqrt(77.5), abs=1e-4)),
        "ratio_mc.swing_pct": (2.0, pytest.approx(0.1 * math.sqrt(30 / 29), abs=1e-4)),
        "offset_mc.step_mv": (0.1, pytest.approx(math.sqrt(0.3), abs=1e-4)),
        "offset_mc.negative_mv": (-15.5, pytest.approx(math.sqrt(77.5), abs=1e-4)),
    }


def test_missing_configuration_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing.toml"), "--root", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == "part_stats: cannot read %s" % (tmp_path / "nothing.toml")


# BENCHES
# Every mismatch bench must declare the parts of its figure in a form that the script reads.
BENCH_PARTS = {
    "mirror_mc.sp": (["nmirror_1to4_w2l1", "nmirror_1to4_w4l2", "pmirror_1to1to2_w2l1", "pmirror_1to1to2_w5l2"],
                     "ratio_error_pct",
                     ["nmirror_1to4_w2l1_d1", "nmirror_1to4_w4l2_d1", "pmirror_1to1to2_w2l1_d1",
                      "pmirror_1to1to2_w2l1_d2", "pmirror_1to1to2_w5l2_d1", "pmirror_1to1to2_w5l2_d2"]),
    "pair_mc.sp": (["npair_w2l1", "npair_w4l1", "ppair_w2l1", "ppair_w5l1"], "offset_mv",
                   ["npair_w2l1_mv", "npair_w4l1_mv", "ppair_w2l1_mv", "ppair_w5l1_mv"]),
    "resarray_mc.sp": (["osc_rarray", "rhigh_ratio"], "ratio_error_pct", ["r4_r5_pct", "r1_r6_pct", "r3_r6_pct"]),
    "caparray_mc.sp": (["cap_array_3x2p", "cap_ratio_1to4"], "ratio_error_pct",
                       ["c1_c2_pct", "c2_c3_pct", "c2_c1_pct"]),
}


@pytest.mark.parametrize("deck", list(BENCH_PARTS))
def test_bench_log_gives_its_parts(tmp_path, deck):
    cells, figure, parts = BENCH_PARTS[deck]
    lines = header(seed=1) + ['.include "%s"' % (ROOT / "views" / (cell + ".spice")) for cell in cells]
    lines.append('.include "%s"' % (BENCHES / deck))
    simulate(tmp_path, lines, "run")
    declared, values = part_stats.read_sample(tmp_path / "run.log", figure)
    assert declared == parts
    assert all(math.isfinite(value) for value in values.values())
