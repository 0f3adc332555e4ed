import pytest

from dholp.primitives import DiffPair, GuardRing, Mirror
from dholp.magic import Rect
from dholp.spice import um


def test_small_mirror_netlist():
    mirror = Mirror("mirror_case", "nmos", w=1.5, l=0.5, ratios=[1, 2], arrangement="interdigitated")
    assert mirror.spice().splitlines() == [
        "* mirror_case: written by dholp.primitives.mirror; do not edit",
        "* nmos mirror 1:2, interdigitated, unit w=1.5u l=0.5u",
        "* centroid offsets in pitches: D0 0.00 D1 0.00",
        ".subckt mirror_case D0 D1 VSS",
        "XDL0 VSS VSS VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1",
        "XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1",
        "XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1",
        "XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1",
        "XDR0 VSS VSS VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1",
        ".ends mirror_case",
    ]


@pytest.mark.parametrize("arguments, line", [
    (dict(ratios=[1, 1, 2], arrangement="interdigitated"), "D0 -0.50 D1 0.50 D2 0.00"),
    (dict(ratios=[2, 1, 1], arrangement="interdigitated"), "D0 0.00 D1 -0.50 D2 0.50"),
    (dict(ratios=[1, 3], arrangement="interdigitated"), "D0 -0.50 D1 0.17"),
    (dict(ratios=[1, 1, 1, 1], units=2), "D0 0.00 D1 0.00 D2 0.00 D3 0.00"),
    (dict(ratios=[1, 1, 1], units=5), "D0 0.00 D1 -0.20 D2 0.20"),
])
def test_mirror_header_gives_centroid_offsets(arguments, line):
    lines = Mirror("m", "pmos", 2, 1, **arguments).spice().splitlines()
    assert lines[2] == "* centroid offsets in pitches: " + line
    assert lines[3].startswith(".subckt m D0 D1")


def test_pmos_pair_netlist():
    pair = DiffPair("pair_case", "pmos", w=2, l=1, fingers=2)
    lines = pair.spice().splitlines()
    assert lines[2] == ".subckt pair_case G1 G2 D1 D2 S VDD"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [device[0] for device in devices] == ["XDL0", "XM1_0", "XM2_0", "XM2_1", "XM1_1", "XDR0"]
    assert devices[1][1:6] == ["D1", "G1", "S", "VDD", "sg13_hv_pmos"]
    assert devices[2][1:5] == ["D2", "G2", "S", "VDD"]
    assert devices[0][1:5] == ["VDD"] * 4


def test_no_multiplier_on_any_line():
    cells = [Mirror("a", "pmos", 2, 1, [1, 1, 2], units=2), DiffPair("b", "nmos", 4, 1, 4)]
    for cell in cells:
        for line in cell.spice().splitlines():
            assert " m=" not in line


def test_ring_netlist():
    ring = GuardRing("ring_case", "n", Rect(0, 0, 4, 3))
    assert ring.spice().splitlines()[2] == ".subckt ring_case VDD"


def test_um_filter():
    assert um(2.0) == "2u"
    assert um(0.5) == "0.5u"
    assert um(1.23456) == "1.2346u"
