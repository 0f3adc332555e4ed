import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
BENCHES = ["otra_dc", "otra_int", "otra_loop", "otra_thd", "bias", "vmid", "limiter", "loop"]
CELLS = ["otra", "bias", "vmid_buffer", "limiter", "otra_quad_osc"]
SPECIFICATION = ROOT / "signoff" / "otra_quad_osc.toml"
LIMITS = ROOT / "signoff" / "otra_quad_osc.limits.toml"

CROSSINGS = {
    "ss_wcs_cold": dict(process="ss", vdd=3.0, temp=-40, res="wcs", cap="wcs"),
    "ff_bcs_hot": dict(process="ff", vdd=3.0, temp=125, res="bcs", cap="bcs"),
    "ss_bcs_hot": dict(process="ss", vdd=3.0, temp=125, res="bcs", cap="bcs"),
    "ff_wcs_cold": dict(process="ff", vdd=3.6, temp=-40, res="wcs", cap="wcs"),
}


def load(path):
    return tomllib.loads(path.read_text())


# CONFIGURATION

def test_crossings_are_the_four_of_the_plan_beside_the_specification_typical():
    corners = {corner.pop("name"): corner for corner in load(CONFIG)["corner"]}
    typical = next(corner for corner in load(LIMITS)["corner"] if corner["name"] == "tt")
    assert corners.pop("tt") == {key: value for key, value in typical.items() if key != "name"}
    assert corners == CROSSINGS


def test_crossing_rows_benches_and_cell_are_the_specification_ones():
    crossings, specification = load(CONFIG), load(SPECIFICATION)
    rows = {row["name"]: row for row in specification["spec"]}
    assert crossings["spec"] and all(row == rows[row["name"]] for row in crossings["spec"])
    benches = {bench["name"]: bench for bench in specification["bench"]}
    assert [bench["name"] for bench in crossings["bench"]] == BENCHES
    assert all(bench == benches[bench["name"]] for bench in crossings["bench"])
    cells = {cell["name"]: cell for cell in specification["cell"]}
    assert crossings["cell"] == [cells[name] for name in CELLS]
    every_corner = {row["name"] for row in specification["spec"]
                    if row["figure"].split(".")[0] in BENCHES and "corners" not in row}
    assert {row["name"] for row in crossings["spec"]} == every_corner


def test_crossings_stay_out_of_the_ci_configurations():
    assert CONFIG.parent != ROOT / "signoff"

