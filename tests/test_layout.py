from pathlib import Path

import klayout.db as db
import pytest

from dholp import magic
from dholp.build import build_cell, load_cells
from dholp.kit import Kit
from dholp.magic import Layout
from dholp.primitives import DiffPair, Mirror
from dholp.primitives.device import Finger

ACTIV, GATPOLY, METAL1, NWELL = (1, 0), (5, 0), (8, 0), (31, 0)
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(box):
    return tuple(round(value * 1e-3, 3) for value in (box.left, box.bottom, box.right, box.top))


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert len(tops) == 1
    return layout, tops[0]


def drawn(cell, folder):
    """The layout and top cell of one primitive instance, drawn by Magic in folder."""
    gds = folder / (cell.name + ".gds")
    tcl = folder / (cell.name + ".tcl")
    tcl.write_text(cell.magic_tcl(str(gds)))
    magic.run(tcl, folder, Kit())
    return read(gds)


def draw_finger(tmp_path, finger, ax, ay):
    cell = "finger_%s" % finger.kind
    layout = Layout(cell)
    layout.device(finger.model, cell + "_m", finger.parameters(), *finger.origin(ax, ay))
    gds = tmp_path / (cell + ".gds")
    tcl = tmp_path / (cell + ".tcl")
    tcl.write_text(layout.tcl(str(gds)))
    magic.run(tcl, tmp_path, Kit())
    return read(gds)


@pytest.mark.parametrize("kind, w, l", [("nmos", 2, 1), ("pmos", 5, 2), ("nmos", 1, 0.5), ("nmos", 0.3, 0.45),
                                        ("pmos", 0.3, 0.4)])
def test_finger_geometry_matches_magic(tmp_path, kind, w, l):
    finger = Finger(kind, w, l)
    ax, ay = 3.0, 4.0
    found, top = draw_finger(tmp_path, finger, ax, ay)
    assert microns(flat_region(found, top, ACTIV).bbox()) == tuple(finger.activ(ax, ay))
    metal = flat_region(found, top, METAL1)
    for rect in list(finger.columns(ax, ay)) + [finger.gate_pad(ax, ay)]:
        box = db.Region(db.Box(*(round(value * 1000) for value in rect)))
        assert (box - metal).is_empty(), rect
    poly = microns(flat_region(found, top, GATPOLY).bbox())
    assert poly[1] == pytest.approx(ay - 0.37)
    if kind == "pmos":
        well = microns(flat_region(found, top, NWELL).bbox())
        assert well[:2] == pytest.approx(finger.origin(ax, ay))


def test_generator_widens_narrower_activ(tmp_path):
    # If this starts failing, the kit's generator keeps narrow Activ straight and MIN_W can go lower.
    finger = Finger("nmos", 0.3, 0.45)
    finger.w = 0.295
    found, top = draw_finger(tmp_path, finger, 3.0, 4.0)
    assert microns(flat_region(found, top, ACTIV).bbox()) != tuple(finger.activ(3.0, 4.0))


def test_generator_rounds_sizes_up_to_10_nm(tmp_path):
    # If this starts failing, the kit's generator draws 5 nm sizes and SIZE_STEP can go down to 5 nm.
    finger = Finger("pmos", 0.3, 2.6)
    finger.w, finger.l = 0.305, 2.615
    found, top = draw_finger(tmp_path, finger, 3.0, 4.0)
    gate = flat_region(found, top, ACTIV) & flat_region(found, top, GATPOLY)
    left, bottom, right, top_edge = microns(gate.bbox())
    assert (round(top_edge - bottom, 3), round(right - left, 3)) == (0.31, 2.62)


@pytest.mark.parametrize("cell", [
    Mirror("mirror_built", "nmos", 2, 1, [1, 2], arrangement="interdigitated"),
    DiffPair("pair_built", "pmos", 2, 1, fingers=2),
])
def test_every_port_is_labelled_in_the_top_cell(tmp_path, cell):
    for folder in ("netlists", "tcl", "gds"):
        (tmp_path / folder).mkdir()
    build_cell(cell, tmp_path, Kit())
    found, top = read(tmp_path / "gds" / (cell.name + ".gds"))
    assert top.name == cell.name
    texts = set()
    for layer in LABELS:
        index = found.find_layer(*layer)
        if index is not None:
            texts |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(cell.ports) <= texts


def test_reference_cells_are_listed_in_signoff():
    root = Path(__file__).resolve().parents[1]
    names = [cell.name for cell in load_cells(root / "designs" / "primitives" / "cells.py")]
    config = (root / "signoff" / "primitives.toml").read_text()
    assert len(names) >= 6
    for name in names:
        assert '"%s"' % name in config


# RESISTOR LAYERS
POLYRES, PSD, NSD, EXTBLOCK = (128, 0), (14, 0), (7, 0), (111, 0)
ROOT = Path(__file__).resolve().parents[1]


def resistor_cells():
    from dholp.primitives import ResistorArray
    return [cell for cell in load_cells(ROOT / "designs" / "primitives" / "cells.py")
            if isinstance(cell, ResistorArray)]


def bodies(layout, top):
    return flat_region(layout, top, POLYRES)


@pytest.mark.parametrize("cell", resistor_cells(), ids=lambda cell: cell.name)
def test_resistor_bodies_carry_extblock_and_nsd(tmp_path, cell):
    for folder in ("netlists", "tcl", "gds"):
        (tmp_path / folder).mkdir()
    build_cell(cell, tmp_path, Kit())
    found, top = read(tmp_path / "gds" / (cell.name + ".gds"))
    body = bodies(found, top)
    assert body.count() == len(cell.segments())
    assert (body - flat_region(found, top, EXTBLOCK)).is_empty()
    if cell.kind == "rhigh":
        assert (body - flat_region(found, top, NSD)).is_empty()
    else:
        assert (body & flat_region(found, top, NSD)).is_empty()


def test_magic_alone_leaves_the_markers_out(tmp_path):
    # If this starts failing, Magic writes the markers itself and dholp.gdsfix can go.
    from dholp.primitives import ResistorArray
    cell = ResistorArray("raw_case", "rhigh", 1, 5, [("RA", 1)])
    found, top = drawn(cell, tmp_path)
    assert not bodies(found, top).is_empty()
    assert flat_region(found, top, EXTBLOCK).is_empty()
    assert flat_region(found, top, NSD).is_empty()


def test_resistor_heads_match_magic(tmp_path):
    from dholp.primitives import ResistorArray
    cell = ResistorArray("head_case", "rppd", 2, 7.5, [("RA", 1)])
    found, top = drawn(cell, tmp_path)
    metal = flat_region(found, top, METAL1)
    for slot in range(3):
        x, y = cell.centre(slot)
        for head in cell.heads(x, y):
            box = db.Region(db.Box(*(round(value * 1000) for value in head)))
            assert (box - metal).is_empty(), head
    body = microns(bodies(found, top).bbox())
    assert body[1] == pytest.approx(-cell.l / 2) and body[3] == pytest.approx(cell.l / 2)


def test_gdsfix_refuses_bad_input(tmp_path):
    from dholp import gdsfix
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        gdsfix.fix(garbled)
    with pytest.raises(Exception):
        gdsfix.fix(tmp_path / "missing.gds")

    layout = db.Layout()
    layout.create_cell("top").insert(db.CellInstArray(layout.create_cell("rppd_ABC123").cell_index(), db.Trans()))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(ValueError, match="no pSD"):
        gdsfix.fix(bare)
