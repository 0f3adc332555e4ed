import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "designs"
DESIGNS = ROOT / "designs" / "primitives" / "cells.py"


def build(*arguments, path=None, pdk_root=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    result = subprocess.run([sys.executable, "-m", "dholp.build", *map(str, arguments)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    return result


def refused(result, *words):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]
    return lines[0]


def test_missing_magic_writes_nothing(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    output = tmp_path / "build"
    result = build(DESIGNS, "--build", output, path=str(empty))
    refused(result, "magic")
    assert not output.exists()


@pytest.mark.parametrize("pdk_root, words", [("", ["PDK_ROOT"]), ("/nonexistent", ["ihp-sg13g2", "not found"])])
def test_missing_kit_writes_nothing(tmp_path, pdk_root, words):
    output = tmp_path / "build"
    refused(build(DESIGNS, "--build", output, pdk_root=pdk_root), *words)
    assert not output.exists()


def test_missing_design_list(tmp_path):
    output = tmp_path / "build"
    refused(build(tmp_path / "missing.py", "--build", output), "not found", "missing.py")
    assert not output.exists()


@pytest.mark.parametrize("text, words", [
    ("CELLS = []\n", ["no CELLS"]),
    ("X = 1\n", ["no CELLS"]),
    ("from dholp.primitives import DiffPair\nCELLS = [DiffPair('p', 'nmos', 2, 1), DiffPair('p', 'pmos', 2, 1)]\n",
     ["used twice", "p"]),
])
def test_design_list_without_cells_or_with_repeats(tmp_path, text, words):
    design = tmp_path / "design.py"
    design.write_text(text)
    output = tmp_path / "build"
    refused(build(design, "--build", output), *words)
    assert not output.exists()


def test_refused_size_names_the_line(tmp_path):
    output = tmp_path / "build"
    line = refused(build(CASES / "refused_size.py", "--build", output), "line 5", "w = 0.25 um")
    assert line.startswith("dholp.build: ")
    assert not output.exists()
    assert not (CASES / "__pycache__").exists()


def test_cell_in_two_design_lists(tmp_path):
    refused(build(DESIGNS, DESIGNS, "--build", tmp_path / "build"), "more than one design list", "osc_rarray")


def test_unknown_cell_in_only(tmp_path):
    refused(build(DESIGNS, "--only", "npair_w2l1", "nocell", "--build", tmp_path / "build"), "nocell")


def test_one_line_for_each_failed_cell(tmp_path):
    output = tmp_path / "build"
    result = build(CASES / "one_broken.py", "--build", output, "--jobs", "1")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stdout.splitlines() == ["built good_pair"]
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 2, result.stderr
    assert lines[0].startswith("FAILED no_gds_pair: magic wrote no GDS")
    assert lines[1].startswith("FAILED magic_error_pair: magic failed")
    assert (output / "gds" / "good_pair.gds").stat().st_size > 0
    assert not (output / "gds" / "no_gds_pair.gds").exists()
    # Magic's own output goes to the cell's log
    log = (output / "magic" / "magic_error_pair" / "magic.log").read_text()
    assert "second line" in log and "second line" not in result.stderr
