import math
import re
from pathlib import Path

import pytest

from kit_sim import (BENCHES, NUMBER, block, header, instances, model_file, parameter, run_bench, run_samples,
                     sigma, simulate, values)

SEEDS = range(1, 41)
MIRRORS = ["nmirror_1to4_w2l1", "nmirror_1to4_w4l2", "pmirror_1to1to2_w2l1", "pmirror_1to1to2_w5l2"]
PAIRS = ["npair_w2l1", "npair_w4l1", "ppair_w2l1", "ppair_w5l1"]
RATIOS = {"r4_r5_pct": ("R4", "R5"), "r1_r6_pct": ("R1", "R6"), "r3_r6_pct": ("R3", "R6")}


def bench_current():
    """Current of one unit finger in the mirror and pair benches."""
    text = (BENCHES / "mirror_circuit.inc").read_text() + (BENCHES / "pair_mc.sp").read_text()
    found = set(re.findall(r"(?m)^\.param iunit=(\S+)", text))
    assert len(found) == 1, "the benches disagree on iunit: %s" % found
    return float(found.pop().rstrip("u")) * 1e-6


def mos_mismatch(kind):
    """Pelgrom coefficients of the kit's hv devices: delvto (V um), factuo (um), dw and dl (m)."""
    text = model_file("sg13g2_moshv_mismatch.lib")
    return {name: parameter(text, "sg13g2_hv_%s_%s_mm" % (kind, name)) for name in ("delvto", "factuo", "dw", "dl")}


def unit(cell):
    """Device kind, w and l (m) and the unit count of each drain of a mirror or pair."""
    devices = [device for device in instances(cell) if not device[0].upper().startswith("XD")]
    kinds = {model for _, _, model, _ in devices}
    sizes = {(settings["w"], settings["l"]) for _, _, _, settings in devices}
    assert len(kinds) == 1 and len(sizes) == 1
    counts = {}
    for _, nodes, _, _ in devices:
        counts[nodes[0]] = counts.get(nodes[0], 0) + 1
    return kinds.pop().split("_")[-1], *sizes.pop(), counts


def gm_over_id(tmp_path, kind, w, l, current):
    """gm/Id of one diode-connected unit at the bench current, from two nominal operating points 2 % apart."""
    device = "X1 d d 0 0 sg13_hv_nmos" if kind == "nmos" else "X1 d d vdd vdd sg13_hv_pmos"
    source = "I1 vdd d" if kind == "nmos" else "I1 d 0"
    lines = header() + [
        "Vdd vdd 0 3.3",
        "%s dc %g" % (source, current),
        "%s w=%g l=%g ng=1" % (device, w, l),
        ".control",
        "dc i1 %g %g %g" % (current, 1.02 * current, 0.02 * current),
        "let gm_over_id = ln(1.02) / abs(v(d)[1] - v(d)[0])",
        "print gm_over_id",
        ".endc",
    ]
    return values(simulate(tmp_path / ("gm_%s" % kind), lines))["gm_over_id"][0]


def unit_current_sigma(kind, w, l, gm_id):
    """Relative sigma of one unit's drain current at equal gate and drain voltages."""
    kit = mos_mismatch(kind)
    area = w * l * 1e12
    return math.sqrt((gm_id * kit["delvto"]) ** 2 / area + kit["factuo"] ** 2 / area
                     + (kit["dw"] / w) ** 2 + (kit["dl"] / l) ** 2)


# MIRRORS

def test_mirror_error_is_zero_for_identical_units(tmp_path):
    # Identical units at equal drain voltages carry exactly the ratio, so only the layout can add error.
    found = run_bench(tmp_path, "mirror.sp", MIRRORS)
    assert len(found["ratio_error_pct"]) == 6
    assert max(found["ratio_error_pct"]) < 1e-6


def mirror_sigmas(folder):
    """{output: sigma in %} of every mirror output against its input, by hand."""
    current = bench_current()
    found = {}
    for cell in MIRRORS:
        kind, w, l, counts = unit(cell)
        gm_id = gm_over_id(Path(folder) / cell, kind, w, l, current)
        unit_sigma = unit_current_sigma(kind, w, l, gm_id)
        for output in sorted(counts)[1:]:
            ratio = math.sqrt(1 / counts[output] + 1 / counts["D0"])
            found["%s_%s" % (cell, output.lower())] = 100 * unit_sigma * ratio
    return found


def test_mirror_sigma_against_pelgrom(tmp_path):
    samples = run_samples(tmp_path, "mirror_mc.sp", MIRRORS, SEEDS)
    for name, expected in mirror_sigmas(tmp_path).items():
        measured = sigma([sample[name][0] for sample in samples])
        assert 0.7 < measured / expected < 1.4, "%s: %.3g %% simulated, %.3g %% by hand" % (name, measured, expected)


def test_mirror_figure_is_worst_output(tmp_path):
    for sample in run_samples(tmp_path, "mirror_mc.sp", MIRRORS, range(1, 4)):
        outputs = [sample[name][0] for name in sample if name.startswith(("nmirror", "pmirror"))]
        assert len(outputs) == 6
        assert sample["ratio_error_pct"] == [max(outputs, key=abs)]


# PAIRS

def pair_sigmas(folder):
    """{pair: sigma in mV} of every pair's input offset, by hand."""
    current = bench_current()
    found = {}
    for cell in PAIRS:
        kind, w, l, counts = unit(cell)
        fingers = counts["D1"]
        assert counts["D2"] == fingers
        kit = mos_mismatch(kind)
        gm_id = gm_over_id(Path(folder) / cell, kind, w, l, current)
        area = w * l * 1e12
        beta = math.sqrt(kit["factuo"] ** 2 / area + (kit["dw"] / w) ** 2 + (kit["dl"] / l) ** 2)
        threshold = kit["delvto"] / math.sqrt(area)
        found[cell + "_mv"] = 1e3 * math.sqrt(2 / fingers) * math.hypot(threshold, beta / gm_id)
    return found


def test_pair_offset_sigma_against_pelgrom(tmp_path):
    samples = run_samples(tmp_path, "pair_mc.sp", PAIRS, SEEDS)
    for name, expected in pair_sigmas(tmp_path).items():
        measured = sigma([sample[name][0] for sample in samples])
        assert 0.7 < measured / expected < 1.4, "%s: %.3g mV simulated, %.3g mV by hand" % (name, measured, expected)


# RESISTOR ARRAYS

# The resistor cells, the model of their units, the prefix of their printed names and their ratios
RESISTOR_CELLS = {
    "osc_rarray": ("rppd", "", RATIOS),
    "rhigh_ratio": ("rhigh", "rhigh_", {"rhigh_r2_r1_pct": ("R2", "R1")}),
}
RESISTOR_CELLS_LIST = list(RESISTOR_CELLS)


def resistor_card(model):
    """The kit's mismatch subcircuit of a resistor model and the widening of its body (m)."""
    text = model_file("resistors_mod_mismatch.lib")
    card = block(text, ".subckt %s" % model, ".ends %s" % model)
    widening = float(re.search(r"weff=w([-+]\S+)", card)[1])
    return card, widening


def resistor_units(cell, model):
    """Unit w and l (m) of an array and the unit count of each resistor."""
    counts, sizes = {}, set()
    for name, _, found, settings in instances(cell):
        assert found == model
        sizes.add((settings["w"], settings["l"]))
        if not name.upper().startswith("XD"):
            resistor = name[1:].split("_")[0]
            counts[resistor] = counts.get(resistor, 0) + 1
    assert len(sizes) == 1
    return (*sizes.pop(), counts)


@pytest.mark.parametrize("cell", RESISTOR_CELLS_LIST)
def test_resistor_unit_against_sheet_and_head(tmp_path, cell):
    model, prefix, _ = RESISTOR_CELLS[cell]
    found = run_bench(tmp_path, "resarray_mc.sp", RESISTOR_CELLS_LIST)
    card, widening = resistor_card(model)
    sheet = parameter(block(model_file("cornerRES.lib"), ".LIB res_typ", ".ENDL res_typ"), "rsh_%s" % model)
    w, l, counts = resistor_units(cell, model)
    head = parameter(card, "rzspec") / w
    # The subcircuit widens the body by weff, and the r3_cmc model card widens it again by xw (in um).
    body = sheet * l / (w + widening + parameter(card, "xw") * 1e-6)
    expected = body + 2 * head
    for resistor, count in counts.items():
        measured = found[prefix + resistor.lower()][0] / count
        assert measured == pytest.approx(expected, rel=2e-3), "%s %s: %.1f ohm a unit" % (cell, resistor, measured)


def resistor_sigmas(cell):
    """{ratio: sigma in %} of every ratio of a resistor array, by hand."""
    model, _, ratios = RESISTOR_CELLS[cell]
    card, widening = resistor_card(model)
    w, l, counts = resistor_units(cell, model)
    width, length = (w + widening) * 1e6, l * 1e6
    unit_sigma = math.sqrt((parameter(card, "smm_rsh") / 100) ** 2 / (width * length)
                           + (parameter(card, "smm_w") / math.sqrt(length) / width) ** 2
                           + (parameter(card, "smm_l") / math.sqrt(width) / length) ** 2)
    return {name: 100 * unit_sigma * math.sqrt(1 / counts[upper] + 1 / counts[lower])
            for name, (upper, lower) in ratios.items()}


@pytest.mark.parametrize("cell", RESISTOR_CELLS_LIST)
def test_resistor_ratio_sigma_against_pelgrom(tmp_path, cell):
    samples = run_samples(tmp_path, "resarray_mc.sp", RESISTOR_CELLS_LIST, SEEDS)
    for name, expected in resistor_sigmas(cell).items():
        measured = sigma([sample[name][0] for sample in samples])
        assert 0.7 < measured / expected < 1.4, "%s: %.3g %% simulated, %.3g %% by hand" % (name, measured, expected)


# CAPACITOR ARRAYS

CAPACITORS = ["cap_array_3x2p", "cap_ratio_1to4"]
CAPACITOR_RATIOS = {"c1_c2_pct": ("cap_array_3x2p", "C1", "C2"), "c2_c3_pct": ("cap_array_3x2p", "C2", "C3"),
                    "c2_c1_pct": ("cap_ratio_1to4", "C2", "C1")}


def capacitor_units(cell):
    """Unit w and l (m) of an array and the unit count of each capacitor."""
    counts, sizes = {}, set()
    for name, _, model, settings in instances(cell):
        assert model == "cap_cmim"
        sizes.add((settings["w"], settings["l"]))
        if not name.upper().startswith("XD"):
            capacitor = name[1:].split("_")[0]
            counts[capacitor] = counts.get(capacitor, 0) + 1
    assert len(sizes) == 1
    return (*sizes.pop(), counts)


def test_cmim_unit_against_area_and_perimeter(tmp_path):
    found = run_bench(tmp_path, "caparray_mc.sp", CAPACITORS)
    area = parameter(block(model_file("cornerCAP.lib"), ".LIB cap_typ", ".ENDL cap_typ"), "cap_carea")
    perimeter = parameter(model_file("capacitors_mod.lib"), "CJSW")
    for cell in CAPACITORS:
        w, l, counts = capacitor_units(cell)
        expected = area * (w * l * 1e12) + perimeter * 2 * (w + l) * 1e6
        for capacitor, count in counts.items():
            measured = found["%s_%s" % (cell, capacitor.lower())][0] / count
            assert measured == pytest.approx(expected, rel=2e-3), "%s %s: %.4g F a unit" % (cell, capacitor, measured)


def capacitor_sigmas():
    """{ratio: sigma in %} of every ratio of the capacitor arrays, by hand."""
    card = block(model_file("capacitors_mod_mismatch.lib"), ".subckt cap_cmim", ".ends cap_cmim")
    coefficient = float(re.search(r"cap_carea_mm='agauss\(1,\s*(%s)" % NUMBER, card)[1])
    found = {}
    for name, (cell, upper, lower) in CAPACITOR_RATIOS.items():
        w, l, counts = capacitor_units(cell)
        unit_sigma = coefficient / math.sqrt(w * l * 1e12)
        found[name] = 100 * unit_sigma * math.sqrt(1 / counts[upper] + 1 / counts[lower])
    return found


def test_cmim_ratio_sigma_against_pelgrom(tmp_path):
    samples = run_samples(tmp_path, "caparray_mc.sp", CAPACITORS, SEEDS)
    for name, expected in capacitor_sigmas().items():
        measured = sigma([sample[name][0] for sample in samples])
        assert 0.7 < measured / expected < 1.4, "%s: %.3g %% simulated, %.3g %% by hand" % (name, measured, expected)
