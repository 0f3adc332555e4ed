import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def reference_gds(tmp_path_factory):
    """Every reference cell built afresh from the current sources, once for the whole session."""
    build = tmp_path_factory.mktemp("reference_build")
    subprocess.run([sys.executable, "-m", "dholp.build", "designs/primitives/cells.py", "--build", str(build),
                    "--jobs", "1"], cwd=ROOT, check=True, capture_output=True, timeout=900)
    return build / "gds"
