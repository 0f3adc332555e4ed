from pathlib import Path

from dholp.magic import Rect
from dholp.primitives import GuardRing

CASES = Path(__file__).parent / "cases"


def test_guard_ring_tcl_equals_case():
    expected = [line for line in (CASES / "guard_ring_p.tcl").read_text().splitlines()
                if not line.startswith("#")]
    ring = GuardRing("ring_case", "p", Rect(0, 0, 4, 3))
    assert ring.magic_tcl("ring_case.gds").splitlines() == expected
