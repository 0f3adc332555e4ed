import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dholp.build import load_cells
from dholp.checks import latchup, rings

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "ring_cases.py"
DESIGNS = ROOT / "designs" / "primitives" / "cells.py"


def load_cases():
    spec = importlib.util.spec_from_file_location("ring_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = load_cases().CASES

# Cases the check gets wrong. They stay in the suite until the check is mended.
MISSES = {
    "corner_gap": "closing with square steps never bridges ends that meet only diagonally at a corner, "
                  "so the gap is reported as an open band with no side or width",
}


def run_check(*paths):
    result = subprocess.run([sys.executable, "-m", "dholp.checks.rings"] + [str(path) for path in paths],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert lines and lines[-1].startswith("rings: "), result.stdout + result.stderr
    return result.returncode, lines[:-1]


@pytest.fixture(scope="session")
def case_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    subprocess.run([sys.executable, str(SCRIPT), str(folder), "--listing", str(folder / "ring_cases.txt")],
                   cwd=ROOT, check=True, timeout=300)
    return folder


# CASES
def test_committed_listing_is_current(case_folder):
    assert (ROOT / "tests" / "cases" / "ring_cases.txt").read_text() == (case_folder / "ring_cases.txt").read_text()


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case.name])) if case.name in MISSES else case
    for case in CASES], ids=lambda case: case.name)
def test_case_verdict_and_lines(case_folder, case):
    path = case_folder / case.file
    status, lines = run_check(path)
    expected = case.lines(str(path))
    if case.verdict == "PASS":
        assert status == 0
        assert lines == expected
    elif case.content is not None:
        assert status == 1
        assert len(lines) == 1 and lines[0].startswith(expected[0])
    else:
        assert status == 1
        assert sorted(lines) == sorted(expected)


def test_every_case_file_is_written(case_folder):
    for case in CASES:
        assert (case_folder / case.file).is_file() == (case.content != "missing"), case.file


def test_lub_passes_the_wrong_ring_kind(case_folder):
    lines, clean = latchup.check(case_folder / "n_ring_nmos.gds")
    assert clean, lines


def test_one_failing_file_fails_the_run(case_folder):
    status, lines = run_check(case_folder / "clean_p.gds", case_folder / "row_missing.gds")
    assert status == 1
    assert "PASS clean_p: p ring" in lines
    assert "row_missing: p ring, left side: 1 contact row, needs 2" in lines


def test_unexpanded_pattern_fails():
    status, lines = run_check("build/nothing_here/*.gds")
    assert status == 1
    assert lines == ["build/nothing_here/*.gds: no such GDS"]


def test_a_crash_fails_with_a_line(case_folder, monkeypatch, capsys):
    def crash(gds, report):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(rings, "find_rings", crash)
    path = case_folder / "clean_p.gds"
    assert rings.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["%s: check failed (ZeroDivisionError: division by zero)" % path, "rings: 0 of 1 files pass"]


def test_no_arguments_is_refused():
    result = subprocess.run([sys.executable, "-m", "dholp.checks.rings"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# REFERENCE CELLS
def test_every_reference_cell_passes(reference_gds):
    cells = load_cells(DESIGNS)
    paths = sorted(reference_gds.glob("*.gds"))
    assert sorted(path.stem for path in paths) == sorted(cell.name for cell in cells)
    status, lines = run_check(*paths)
    assert status == 0, "\n".join(lines)
    kinds = {cell.name: "n" if getattr(cell, "kind", None) == "pmos" else "p" for cell in cells}
    expected = ["PASS %s: %s ring" % (name, kind) for name, kind in kinds.items()]
    assert sorted(lines) == sorted(expected)
