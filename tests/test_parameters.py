import pytest

from dholp.magic import Layout, Rect
from dholp.primitives import DiffPair, GuardRing, Mirror
from dholp.primitives.device import Finger


@pytest.mark.parametrize("kind, w, l, message", [
    ("nmos", -2, 1, "w = -2"),
    ("nmos", 0.295, 1, "w = 0.295 um is below 0.3 um, under which the kit's generator widens Activ"),
    ("pmos", 0.29, 1, "w = 0.29 um is below 0.3"),
    ("nmos", 2, 0.445, r"l = 0.445 um is below 0.45 um, .* 3.3 V nmos \(Gat.a3\)"),
    ("nmos", 2, 0.4, "l = 0.4 um is below 0.45"),
    ("pmos", 2, 0.395, r"l = 0.395 um is below 0.4 um, .* 3.3 V pmos \(Gat.a4\)"),
    ("pmos", 2, 0.39, "l = 0.39 um is below 0.4"),
    ("nmos", 2, 0.44, "l = 0.44 um is below 0.45"),
    ("nmos", 2.001, 1, "off the 10 nm step"),
    ("nmos", 2.005, 1, "w = 2.005 um is off the 10 nm step"),
    ("pmos", 2, 0.405, "l = 0.405 um is off the 10 nm step"),
    ("nmos", 2, 0.4525, "off the 10 nm step"),
    ("nmos", "2", 1, "number"),
    ("pmos", 2, None, "number"),
])
def test_finger_sizes(kind, w, l, message):
    with pytest.raises(ValueError, match=message):
        Finger(kind, w, l)


@pytest.mark.parametrize("kind, l", [("nmos", 0.45), ("pmos", 0.4)])
def test_least_finger_is_accepted(kind, l):
    assert Finger(kind, 0.3, l).activ_width == pytest.approx(l + 0.68)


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


def test_mirror_off_centre_names_the_units_that_work():
    with pytest.raises(ValueError, match="D0 -0.50, D1 0.50, D2 0.00 pitch; units=2 would put every centroid"):
        Mirror("m", "pmos", 2, 1, [1, 1, 2])
    with pytest.raises(ValueError, match="D2 -1.50, D3 1.50 pitch; units=2 would put every centroid"):
        Mirror("m", "pmos", 2, 1, [1, 1, 1, 1])
    with pytest.raises(ValueError, match="units=4 would put every centroid"):
        Mirror("m", "pmos", 2, 1, [1, 1, 1, 1], units=3)


def test_a_one_to_three_mirror_of_one_unit_names_both_ways_out():
    with pytest.raises(ValueError, match="D0 -0.50, D1 0.17 pitch; units=2 would put every centroid on the centre, "
                                         'or arrangement="interdigitated" takes units=1 without the centroid limit'):
        Mirror("m", "nmos", 2, 1, [1, 3], units=1)
    assert Mirror("m", "nmos", 2, 1, [1, 3], units=2).centroids == [("D0", "0.00"), ("D1", "0.00")]


def test_an_interdigitated_one_to_three_mirror_of_one_unit_is_accepted():
    mirror = Mirror("m", "nmos", 2, 1, [1, 3], units=1, arrangement="interdigitated")
    assert mirror.order == [1, 0, 1, 1]
    assert mirror.spice().splitlines()[1] == "* nmos mirror 1:3, interdigitated, unit w=2u l=1u"
    assert "XM0_0 D0 D0 VSS VSS" in mirror.spice()
    assert mirror.magic_tcl("m.gds")


def test_mirror_takes_odd_units_within_half_a_pitch():
    assert Mirror("m", "nmos", 2, 1, [1, 1, 1], units=5).centroids == [("D0", "0.00"), ("D1", "-0.20"), ("D2", "0.20")]


def test_four_equal_outputs_in_common_centroid():
    mirror = Mirror("m", "pmos", 2, 1, [1, 1, 1, 1], units=2)
    assert mirror.order == [0, 1, 2, 3, 3, 2, 1, 0]
    assert [offset for _, offset in mirror.centroids] == ["0.00"] * 4
    assert Mirror("m", "pmos", 2, 1, [1, 1, 1, 1], arrangement="interdigitated").order == [0, 1, 2, 3]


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
