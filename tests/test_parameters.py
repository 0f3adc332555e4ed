import pytest

from dholp.magic import Layout, Rect
from dholp.primitives import DiffPair, GuardRing, Mirror
from dholp.primitives.device import Finger


@pytest.mark.parametrize("w, l, message", [
    (-2, 1, "w = -2"),
    (0.995, 1, "w = 0.995"),
    (2, 0.495, "l = 0.495"),
    (2.001, 1, "off the 5 nm grid"),
    ("2", 1, "number"),
])
def test_finger_sizes(w, l, message):
    with pytest.raises(ValueError, match=message):
        Finger("nmos", w, l)


def test_least_finger_is_accepted():
    assert Finger("pmos", 1.0, 0.5).activ_width == pytest.approx(1.18)


def test_unknown_device_kind():
    with pytest.raises(ValueError, match="nmos or pmos"):
        Finger("npn", 2, 1)


@pytest.mark.parametrize("ratios", [[], [4], None, [1, 0], [1, -2], [1, 1.5]])
def test_mirror_ratios(ratios):
    with pytest.raises(ValueError, match="ratio"):
        Mirror("m", "nmos", 2, 1, ratios)


def test_mirror_negative_width():
    with pytest.raises(ValueError, match="w = -1"):
        Mirror("m", "nmos", -1, 1, [1, 4])


def test_mirror_two_odd_counts_in_common_centroid():
    with pytest.raises(ValueError, match="odd"):
        Mirror("m", "pmos", 2, 1, [1, 1, 2])


def test_mirror_other_arguments():
    with pytest.raises(ValueError, match="arrangement"):
        Mirror("m", "nmos", 2, 1, [1, 4], arrangement="random")
    with pytest.raises(ValueError, match="units"):
        Mirror("m", "nmos", 2, 1, [1, 4], units=0)
    with pytest.raises(ValueError, match="dummy"):
        Mirror("m", "nmos", 2, 1, [1, 4], dummies=0)
    with pytest.raises(ValueError, match="identifier"):
        Mirror("m 1", "nmos", 2, 1, [1, 4])


@pytest.mark.parametrize("fingers", [3, 1, 0, -2, 2.0, True])
def test_pair_fingers(fingers):
    with pytest.raises(ValueError, match="even finger count"):
        DiffPair("p", "nmos", 2, 1, fingers)


def test_pair_accepts_even_fingers():
    assert len(DiffPair("p", "nmos", 2, 1, 6).active_units()) == 12


def test_ring_arguments():
    inner = Rect(0, 0, 4, 3)
    with pytest.raises(ValueError, match="'p' or 'n'"):
        GuardRing("r", "x", inner)
    with pytest.raises(ValueError, match="contact rows"):
        GuardRing("r", "p", inner, rows=0)
    with pytest.raises(ValueError, match="can't hold 3 contact rows"):
        GuardRing("r", "p", inner, width=1.0, rows=3)
    with pytest.raises(ValueError, match="empty"):
        GuardRing("r", "p", Rect(0, 0, 0, 3))
    with pytest.raises(ValueError, match="inverted"):
        Rect(0, 0, -1, 3)


def test_via_direction():
    with pytest.raises(ValueError, match="metal2 up to metal1"):
        Layout("c").via("metal2", "metal1", 0, 0)
