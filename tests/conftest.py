import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

pytest_plugins = ["no_skip"]


@pytest.fixture(scope="session")
def reference_gds(tmp_path_factory):
    """Every reference cell built afresh from the current sources, once for the whole session."""
    build = tmp_path_factory.mktemp("reference_build")
    subprocess.run([sys.executable, "-m", "dholp.build", "designs/primitives/cells.py", "--build", str(build),
                    "--jobs", "1"], cwd=ROOT, check=True, capture_output=True, timeout=900)
    return build / "gds"


@pytest.fixture(scope="session")
def pole_loops_data(tmp_path_factory):
    """wrdata of the hand-worked loops of cases/otra/pole_loops.sp, run once for the session."""
    from dholp.kit import tool
    from kit_sim import errors

    folder = tmp_path_factory.mktemp("pole_loops")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([tool("ngspice"), "-b", str(ROOT / "tests" / "cases" / "otra" / "pole_loops.sp")],
                          cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and not errors(done.stdout + done.stderr), done.stdout + done.stderr
    return folder / "pole_loops.data"
