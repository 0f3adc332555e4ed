from pathlib import Path

import pytest

from dholp import magic
from dholp.build import build_cell
from dholp.kit import Kit, KitError
from dholp.magic import Rect
from dholp.primitives import DiffPair
from dholp.primitives.row import Row

CASES = Path(__file__).parent / "cases" / "wiring"
LIMIT = 2.0                  # % between the two sides of a pair
SIDES = [("D1", "D2"), ("G1", "G2")]
REFERENCE = ["npair_w2l1", "npair_w4l1", "ppair_w2l1", "ppair_w5l1"]


def mismatch(totals, first, second):
    """Difference of two nets' capacitances in % of the smaller one."""
    for net in (first, second):
        if not totals.get(net, 0.0) > 0.0:
            raise ValueError("the extraction gives no capacitance on %s" % net)
    low, high = sorted((totals[first], totals[second]))
    return (high - low) / low * 100


def unequal(totals):
    return [(first, second, round(mismatch(totals, first, second), 2)) for first, second in SIDES
            if mismatch(totals, first, second) >= LIMIT]


def wiring(gds, cell, workdir):
    return magic.net_capacitance(magic.extract(gds, cell, workdir, Kit()))


def built(cell, folder):
    for name in ("netlists", "tcl", "gds"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    build_cell(cell, folder, Kit())
    return folder / "gds" / (cell.name + ".gds")


# TEST-ONLY PAIRS
class LongBusPair(DiffPair):
    """The D2 track drawn on to the right side of the ring, so D2 has more wire than D1."""

    def layout(self):
        layout = super().layout()
        y = self.drain_bus_y(self.bus_nets().index("D2"))
        right = self.ring().sides()[3].cx
        layout.paint("metal2", Rect(self.pitch, y - 0.2, right, y + 0.2))
        return layout


class FormerPair(DiffPair):
    """The pair as drawn before its sides were balanced: S, D1, D2 above, G1, G2 below, no fences."""

    uniform = False
    terminals = Row.terminals

    def gate_nets(self):
        return ["G1", "G2"]

    def bus_nets(self):
        return ["S", "D1", "D2"]

    def connect(self, layout, centre):
        return {}


# BUILT PAIRS
@pytest.mark.parametrize("cell", REFERENCE)
def test_reference_pair_sides_see_equal_wiring(reference_gds, tmp_path, cell):
    totals = wiring(reference_gds / (cell + ".gds"), cell, tmp_path)
    assert unequal(totals) == []


def test_odd_pair_sides_see_equal_wiring(tmp_path):
    cell = DiffPair("ppair_odd", "pmos", w=3.35, l=0.75, fingers=6, dummies=2)
    totals = wiring(built(cell, tmp_path), cell.name, tmp_path / "extract")
    assert unequal(totals) == []


def test_lengthened_bus_is_caught(tmp_path):
    cell = LongBusPair("npair_long", "nmos", w=2, l=1, fingers=2)
    totals = wiring(built(cell, tmp_path), cell.name, tmp_path / "extract")
    assert [found[:2] for found in unequal(totals)] == [("D1", "D2")]
    assert totals["D2"] > totals["D1"]


def test_former_pair_is_caught(tmp_path):
    cell = FormerPair("npair_former", "nmos", w=2, l=1, fingers=2)
    totals = wiring(built(cell, tmp_path), cell.name, tmp_path / "extract")
    assert [found[:2] for found in unequal(totals)] == [("D1", "D2"), ("G1", "G2")]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitError, match="no GDS"):
        magic.extract(tmp_path / "missing.gds", "missing", tmp_path)


# COMPARISON
@pytest.mark.parametrize("first, second, fails", [
    (1.0, 1.0199, False), (1.0199, 1.0, False), (1.0, 1.0201, True), (1.0201, 1.0, True)])
def test_limit_in_both_orders(first, second, fails):
    totals = {"D1": first, "D2": second, "G1": 3.0, "G2": 3.0}
    assert bool(unequal(totals)) is fails


@pytest.mark.parametrize("totals", [{"D1": 1.0, "G1": 1.0, "G2": 1.0}, {"D1": 1.0, "D2": 0.0, "G1": 1.0, "G2": 1.0}])
def test_net_without_capacitance_fails(totals):
    with pytest.raises(ValueError, match="no capacitance on D2"):
        unequal(totals)


# NETLIST CASES
def test_balanced_case():
    totals = magic.net_capacitance((CASES / "balanced.spice").read_text())
    assert totals["D1"] == pytest.approx(2.0)
    assert totals["D2"] == pytest.approx(2.01)
    assert totals["G2"] == pytest.approx(3.53)
    assert totals["S"] == pytest.approx(4.41)
    assert unequal(totals) == []


def test_net_missing_from_the_netlist_fails():
    with pytest.raises(ValueError, match="no capacitance on G2"):
        unequal(magic.net_capacitance((CASES / "no_g2.spice").read_text()))


@pytest.mark.parametrize("case", ["garbled.spice", "bad_unit.spice"])
def test_unread_capacitor_fails(case):
    with pytest.raises(ValueError, match="no capacitor that can be read"):
        magic.net_capacitance((CASES / case).read_text())
