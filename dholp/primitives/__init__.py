from dholp.primitives.cap_array import CapArray
from dholp.primitives.diffpair import DiffPair
from dholp.primitives.guard_ring import GuardRing
from dholp.primitives.mirror import Mirror
from dholp.primitives.resistor_array import ResistorArray

__all__ = ["CapArray", "DiffPair", "GuardRing", "Mirror", "ResistorArray"]
