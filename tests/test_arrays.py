from pathlib import Path

import pytest

from dholp.magic import VIA_PAD, snap
from dholp.primitives import CapArray, ResistorArray
from dholp.primitives import cap_array

OSC = [("R1", 5), ("R3", 5), ("R4", 7), ("R5", 10), ("R6", 5)]


def test_small_resistor_array_netlist():
    array = ResistorArray("res_case", "rppd", w=2, l=10, resistors=[("RA", 1), ("RB", 2)])
    assert array.spice().splitlines() == [
        "* res_case: written by dholp.primitives.resistor_array; do not edit",
        "* rppd ratio array, segment w=2u l=10u, RA of 1, RB of 2",
        "* centroid offsets in pitches: RA 0.00 RB 0.00",
        ".subckt res_case RAA RAB RBA RBB VSS",
        "XDL0 VSS VSS VSS rppd w=2u l=10u b=0",
        "XRB_0 RBA RB_n1 VSS rppd w=2u l=10u b=0",
        "XRA_0 RAA RAB VSS rppd w=2u l=10u b=0",
        "XRB_1 RB_n1 RBB VSS rppd w=2u l=10u b=0",
        "XDR0 VSS VSS VSS rppd w=2u l=10u b=0",
        ".ends res_case",
    ]


def test_oscillator_array_keeps_its_order_and_prints_its_offsets():
    array = ResistorArray("osc", "rppd", 2, 123.55, OSC)
    names = [segment.name for segment in array.segments()]
    assert names[:6] == ["DL0", "R5_0", "R4_0", "R1_0", "R3_0", "R6_0"]
    assert array.spice().splitlines()[2] == "* centroid offsets in pitches: R1 -0.10 R3 0.10 R4 0.21 R5 0.00 R6 -0.30"


@pytest.mark.parametrize("resistors, found, counts", [
    ([("RA", 1), ("RB", 1)], "RA -0.50, RB 0.50", "RA 2, RB 2"),
    ([("RA", 3), ("RB", 1)], "RA 0.17, RB -0.50", "RA 6, RB 2"),
    ([("RA", 1), ("RB", 3)], "RA -0.50, RB 0.17", "RA 2, RB 6"),
])
def test_off_centre_resistors_are_refused(resistors, found, counts):
    with pytest.raises(ValueError, match="less than 0.5 pitch") as refusal:
        ResistorArray("r", "rppd", 2, 10, resistors)
    assert found in str(refusal.value)
    assert "counts %s (each doubled)" % counts in str(refusal.value)


@pytest.mark.parametrize("l, remedy", [
    (10, "counts RA 2, RB 6 (each doubled) at l = 5 um, half of 10 um, would keep each resistor's body length"),
    (1, "counts RA 2, RB 6 (each doubled) at l = 0.5 um, half of 1 um,"),
    (123.56, "at l = 61.78 um, half of 123.56 um,"),
])
def test_a_refusal_names_the_halved_length_on_the_step(l, remedy):
    with pytest.raises(ValueError, match="RA -0.50, RB 0.17 pitch") as refusal:
        ResistorArray("r", "rppd", 2, l, [("RA", 1), ("RB", 3)])
    assert remedy in str(refusal.value)
    array = ResistorArray("r", "rppd", 2, l / 2, [("RA", 2), ("RB", 6)])
    assert [offset for _, offset in array.centroids] == ["0.00", "0.00"]


@pytest.mark.parametrize("l, problem", [
    (123.55, "but l = 61.775 um, the half of 123.55 um that keeps each resistor's body length, is off the 10 nm step"),
    (10.01, "but l = 5.005 um, the half of 10.01 um that keeps each resistor's body length, is off the 10 nm step"),
    (0.98, "but l = 0.49 um, the half of 0.98 um that keeps each resistor's body length, is below the least "
           "segment length of 0.5 um"),
])
def test_a_refusal_says_when_the_halved_length_cannot_be_drawn(l, problem):
    with pytest.raises(ValueError, match="RA -0.50, RB 0.17 pitch") as refusal:
        ResistorArray("r", "rhigh", 2, l, [("RA", 1), ("RB", 3)])
    assert "counts RA 2, RB 6 (each doubled) would put every centroid on the centre, " + problem in str(refusal.value)
    with pytest.raises(ValueError, match="segment l"):
        ResistorArray("r", "rhigh", 2, l / 2, [("RA", 2), ("RB", 6)])


def test_resistors_within_half_a_pitch_are_taken():
    array = ResistorArray("r", "rppd", 2, 10, [("RA", 3), ("RB", 5)])
    assert array.spice().splitlines()[2] == "* centroid offsets in pitches: RA -0.17 RB 0.10"


def test_small_capacitor_array_netlist():
    array = CapArray("cap_case", side=10, capacitors=[("CA", 2)], rows=1)
    lines = array.spice().splitlines()
    assert lines[:5] == [
        "* cap_case: written by dholp.primitives.cap_array; do not edit",
        "* cap_cmim array of 10u square units, CA of 2",
        ".subckt cap_case CAT CAB VSS",
        "XCA_0 CAT CAB cap_cmim w=10u l=10u",
        "XCA_1 CAT CAB cap_cmim w=10u l=10u",
    ]
    # a ring of 10 dummies around a 1 x 2 grid
    assert sum(line.startswith("XD") for line in lines) == 10
    assert all(line.split()[1:3] == ["VSS", "VSS"] for line in lines if line.startswith("XD"))
    assert lines[-1] == ".ends cap_case"


def test_series_strings_are_chains():
    array = ResistorArray("osc", "rppd", 2, 123.55, OSC)
    segments = [segment for segment in array.segments() if not segment.dummy]
    for label, count in OSC:
        mine = [segment for segment in segments if segment.resistor == label]
        assert len(mine) == count
        nodes = [node for segment in mine for node in (segment.low, segment.high)]
        assert nodes.count(label + "A") == 1 and nodes.count(label + "B") == 1
        assert all(nodes.count(node) == 2 for node in nodes if node not in (label + "A", label + "B"))
        for segment in mine:
            assert {segment.top, segment.bottom} == {segment.low, segment.high}


def test_links_of_a_string_turn_at_the_same_end():
    array = ResistorArray("osc", "rppd", 2, 123.55, OSC)
    heads = {}
    for segment in array.segments():
        if not segment.dummy:
            heads.setdefault(segment.top, set()).add("top")
            heads.setdefault(segment.bottom, set()).add("bottom")
    assert all(len(sides) == 1 for sides in heads.values())


def test_tracks_share_only_apart():
    assigned, count = ResistorArray.tracks({"a": (0, 2), "b": (2.4, 4), "c": (1, 3), "d": (2.5, 5)})
    assert assigned["a"] == assigned["b"] == 0
    assert assigned["c"] == 1
    assert assigned["d"] == 2
    assert count == 3
    # just under the space between two spans forces a second track
    assigned, count = ResistorArray.tracks({"a": (0, 2), "b": (2.395, 4)})
    assert count == 2


@pytest.mark.parametrize("counts", [[("CA", 4), ("CB", 4), ("CC", 4)], [("CA", 2), ("CB", 8)],
                                    [("CA", 8), ("CB", 2)], [("CA", 6), ("CB", 2), ("CC", 4)]])
def test_capacitor_grid_is_point_symmetric(counts):
    array = CapArray("c", 10, counts, rows=2)
    rows, columns = array.rows, array.columns
    for index, (_, count) in enumerate(counts):
        cells = [(row, column) for row in range(rows) for column in range(columns)
                 if array.grid[row][column] == index]
        assert len(cells) == count
        assert sum(row for row, _ in cells) / count == pytest.approx((rows - 1) / 2)
        assert sum(column for _, column in cells) / count == pytest.approx((columns - 1) / 2)


@pytest.mark.parametrize("arguments, message", [
    (("r", "rppd", -2, 10, OSC), "w must be at least"),
    (("r", "rppd", 2, 0.4, OSC), "l must be at least"),
    (("r", "rppd", 2, 10.001, OSC), "10 nm step"),
    (("r", "rppd", 2, 123.545, OSC), "10 nm step"),
    (("r", "rhigh", 0.505, 10, OSC), "10 nm step"),
    (("r", "rsil", 2, 10, OSC), "rppd or rhigh"),
    (("r", "rppd", 2, 10, []), "list of"),
    (("r", "rppd", 2, 10, [("R1", 0)]), "segment count of R1"),
    (("r", "rppd", 2, 10, [("R1", 2), ("R1", 3)]), "repeat"),
    (("r", "rppd", 2, 10, [("VSS", 2)]), "other than VSS"),
    (("r", "rppd", 2, 10, [("R1", 2.5)]), "whole number"),
    (("r", "rppd", 2, 10, ["R1"]), "pair"),
])
def test_resistor_array_rejects(arguments, message):
    with pytest.raises(ValueError, match=message):
        ResistorArray(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (("c", 5.995, [("CA", 2)], 1), "unit side"),
    (("c", 30.005, [("CA", 2)], 1), "unit side"),
    (("c", 12.005, [("CA", 2)], 1), "10 nm step"),
    (("c", -10, [("CA", 2)], 1), "unit side"),
    (("c", 10, [], 1), "list of"),
    (("c", 10, [("CA", 3)], 2), "don't fill"),
    (("c", 10, [("CA", 3), ("CB", 3)], 2), "odd unit count"),
    (("c", 10, [("CA", 1), ("CB", 1), ("CC", 1)], 1), "odd unit count"),
    (("c", 10, [("CA", 2)], 0), "rows"),
    (("c", 10, [("CA", 0)], 1), "unit count of CA"),
])
def test_capacitor_array_rejects(arguments, message):
    with pytest.raises(ValueError, match=message):
        CapArray(*arguments)


def test_one_odd_count_takes_the_centre():
    array = CapArray("c", 10, [("CA", 1), ("CB", 8)], rows=3)
    assert array.grid[1][1] == 0


# CAPACITOR ARRAY WIDTHS
WIDTHS = Path(__file__).parent / "cases" / "widths"
LEAST = {"metal6": 1.64, "metal5": 0.2}      # TM1.a and M5.a of the kit
DRAWN = {"metal6": {cap_array.TOP_TAB}, "via5": {cap_array.TOPVIA_REGION},
         "metal5": {VIA_PAD, cap_array.ISLAND, cap_array.TAB_WIDTH, 2 * cap_array.TAB_WIDTH}}
# every side up to 30 um at a stride of 490 nm, and sides whose quarter or half is off the grid
SIDES = sorted({round(6 + step * 0.49, 2) for step in range(49)} | {6.0, 6.01, 6.05, 7.29, 11.45, 11.47, 13.33,
                                                                     18.2, 29.99, 30.0})


def painted(tcl):
    """Layer and corners of every paint in a Tcl file, in the order drawn."""
    box, found = None, []
    for number, line in enumerate(tcl.splitlines(), start=1):
        words = line.split()
        if words[:2] == ["box", "values"]:
            try:
                if len(words) != 6 or not all(word.endswith("um") for word in words[2:]):
                    raise ValueError
                box = tuple(float(word[:-2]) for word in words[2:])
            except ValueError:
                raise ValueError("line %d is no box that can be read: %r" % (number, line)) from None
        elif words[:1] == ["paint"]:
            if box is None or len(words) != 2:
                raise ValueError("line %d paints with no box before it: %r" % (number, line))
            found.append((words[1], box))
    return found


def width_faults(tcl):
    """Rectangles under their layer's least width, or off every width the array draws on that layer."""
    faults = []
    for layer, (x1, y1, x2, y2) in painted(tcl):
        if layer not in DRAWN:
            continue
        width = round(min(x2 - x1, y2 - y1), 4)
        if width < LEAST.get(layer, 0.0):
            faults.append("%s %g under %g" % (layer, width, LEAST[layer]))
        elif not any(abs(width - drawn) < 1e-6 for drawn in DRAWN[layer]):
            faults.append("%s %g not drawn" % (layer, width))
    return faults


@pytest.mark.parametrize("capacitors, rows", [([("C1", 6), ("C2", 8)], 2), ([("C1", 1), ("C2", 8)], 3)])
def test_top_metal_and_metal5_widths_over_sides(capacitors, rows):
    faults = {}
    for side in SIDES:
        found = width_faults(CapArray("c", side, capacitors, rows).magic_tcl("c.gds"))
        if found:
            faults[side] = found
    assert faults == {}


def test_width_check_finds_the_narrow_tab():
    assert width_faults((WIDTHS / "narrow_tab.tcl").read_text()) == ["metal6 1.635 under 1.64",
                                                                     "metal5 0.995 not drawn"]


@pytest.mark.parametrize("case, message", [("no_box.tcl", "no box before it"),
                                           ("garbled_box.tcl", "no box that can be read")])
def test_width_check_refuses_garbled_tcl(case, message):
    with pytest.raises(ValueError, match=message):
        width_faults((WIDTHS / case).read_text())


def test_drawn_body_is_the_netlist_length(tmp_path):
    from test_layout import bodies, drawn, microns

    cell = ResistorArray("grid_case", "rppd", 2, 123.55, [("RA", 1)])
    found, top = drawn(cell, tmp_path)
    _, bottom, _, top_edge = microns(bodies(found, top).bbox())
    assert round(top_edge - bottom, 3) == cell.l
