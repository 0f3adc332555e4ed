import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dholp.kit import KitError
from dholp.devices import sizing
from dholp.devices.sizing import Geometry, SizingError, Sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
SLICES = [(kind, length, corner) for kind in sizing.KINDS for length in sizing.LENGTHS for corner in sizing.CORNERS]
MEASURED = [("nmos", 0.45, "tt"), ("pmos", 1.0, "slow")]

GARBLED = {
    "empty.csv": "line 1: not the generator's first line",
    "first_line.csv": "line 1: not the generator's first line",
    "columns.csv": "line 2: the columns are not",
    "short_row.csv": "line 4: 7 fields, not 8",
    "not_number.csv": "line 4: not a number",
    "negative_gain.csv": "line 4: a figure that is not a positive number",
    "nan_ft.csv": "line 4: a figure that is not a positive number",
    "unknown_kind.csv": "line 4: unknown device kind 'nfet'",
    "unknown_length.csv": "line 4: no gate length 0.5 um",
    "unknown_corner.csv": "line 4: unknown corner 'typ'",
    "gap.csv": "line 4: gm/Id = 6 1/V where the list's next value is 5.5",
    "repeated_row.csv": "line 4: gm/Id = 5 1/V where the list's next value is 5.5",
    "density_rises.csv": "line 4: current density does not fall",
    "no_rows.csv": "nmos, l = 0.45 um, tt corner has 0 rows",
}


@pytest.fixture(scope="module")
def table():
    return sizing.read_table()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Sweeps and AC runs of the measured slices, each made once."""
    folder = tmp_path_factory.mktemp("sizing")
    made = {}

    def run(kind, length, corner, vds_step=0.0, geometry=sizing.UNIT):
        key = (kind, length, corner, vds_step, geometry)
        if key not in made:
            name = "%s_l%g_%s_%g_%dx%g" % (kind, length, corner, vds_step, geometry.fingers, geometry.finger)
            vds = sizing.CORNERS[corner].vds + vds_step
            made[key] = sizing.sweep(kind, length, corner, folder / name, vds, geometry)
        return made[key]

    return run


def at(found, vgs, values):
    return float(np.interp(vgs, found.vgs, values))


# LOOKUP

def test_rows_read_back(table):
    for row in table[("nmos", 0.45, "tt")]:
        assert sizing.device("nmos", 0.45, "tt", row.gm_id) == row


@pytest.mark.parametrize("key", [("nmos", 0.45, "tt"), ("pmos", 2.0, "slow")])
def test_table_ends(table, key):
    rows = table[key]
    low, high = rows[0].gm_id, rows[-1].gm_id
    assert sizing.device(*key, low).density == rows[0].density
    assert sizing.device(*key, low + 0.001).density < rows[0].density
    assert sizing.device(*key, high - 0.001).density > rows[-1].density
    assert sizing.device(*key, high).density == rows[-1].density
    for outside in (low - 0.001, high + 0.001):
        with pytest.raises(SizingError, match="outside the table's %g to %g 1/V" % (low, high)):
            sizing.device(*key, outside)


def test_unknown_choices():
    with pytest.raises(SizingError, match="unknown device kind 'nfet'"):
        sizing.device("nfet", 1.0, "tt", 15)
    with pytest.raises(SizingError, match="no gate length 0.4 um"):
        sizing.device("pmos", 0.4, "tt", 15)
    with pytest.raises(SizingError, match="unknown corner 'typical'"):
        sizing.device("nmos", 1.0, "typical", 15)
    with pytest.raises(SizingError, match="gm/Id 'fifteen' is not a number"):
        sizing.device("nmos", 1.0, "tt", "fifteen")


def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="device_table.csv is missing"):
        sizing.device("nmos", 1.0, "tt", 15, table=tmp_path / "device_table.csv")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table(name):
    with pytest.raises(SizingError, match=GARBLED[name]):
        sizing.read_table(CASES / name)


def test_unreadable_table(tmp_path):
    path = tmp_path / "device_table.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SizingError, match="can't be read"):
        sizing.read_table(path)


def test_missing_slice(tmp_path):
    lines = sizing.TABLE.read_text().splitlines()
    whole = tmp_path / "whole.csv"
    whole.write_text("\n".join(lines) + "\n")
    assert len(sizing.read_table(whole)) == 18

    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(line for line in lines if not line.startswith("pmos,2,fast,")) + "\n")
    with pytest.raises(SizingError, match="pmos, l = 2 um, fast corner has 0 rows"):
        sizing.read_table(cut)


def test_edited_table_is_read_afresh(tmp_path):
    path = tmp_path / "device_table.csv"
    lines = sizing.TABLE.read_text().splitlines()
    first = lines[2].split(",")
    key, density = (first[0], float(first[1]), first[2]), float(first[4])

    def write(new_density):
        first[4] = "%.6g" % new_density
        path.write_text("\n".join(lines[:2] + [",".join(first)] + lines[3:]) + "\n")

    write(density)
    assert sizing.device(*key, 5, table=path).density == pytest.approx(density, rel=1e-6, abs=0)
    write(density * 1.01)
    assert sizing.device(*key, 5, table=path).density == pytest.approx(density * 1.01, rel=1e-6, abs=0)
    write(density * 0.5)
    with pytest.raises(SizingError, match="line 4: current density does not fall"):
        sizing.device(*key, 5, table=path)


def test_width_for_current(table):
    row = table[("nmos", 1.0, "tt")][20]
    assert sizing.width("nmos", 1.0, "tt", row.gm_id, 10e-6) == pytest.approx(10 / row.density, rel=1e-12, abs=0)
    assert sizing.width("nmos", 1.0, "tt", row.gm_id, 20e-6) == pytest.approx(20 / row.density, rel=1e-12, abs=0)
    for current in (0.0, -1e-6, math.nan, math.inf, "10u"):
        with pytest.raises(SizingError, match="is not a positive number of amperes"):
            sizing.width("nmos", 1.0, "tt", row.gm_id, current)


def test_lookup_by_density(table):
    rows = table[("pmos", 0.45, "fast")]
    found = sizing.device("pmos", 0.45, "fast", 12.25)
    again = sizing.at_density("pmos", 0.45, "fast", found.density)
    assert again.gm_id == pytest.approx(12.25, rel=1e-9, abs=0)
    assert sizing.at_density("pmos", 0.45, "fast", rows[0].density).gm_id == pytest.approx(rows[0].gm_id, rel=1e-9, abs=0)
    assert sizing.at_density("pmos", 0.45, "fast", rows[-1].density).gm_id == pytest.approx(rows[-1].gm_id, rel=1e-9, abs=0)
    for outside in (rows[0].density * 1.001, rows[-1].density * 0.999):
        with pytest.raises(SizingError, match="outside the table's"):
            sizing.at_density("pmos", 0.45, "fast", outside)
    with pytest.raises(SizingError, match="not a positive number of uA/um"):
        sizing.at_density("pmos", 0.45, "fast", -1.0)


# FIGURES OF A SWEEP

N, UT, VT, IS, CGG, EARLY = 1.4, 0.025852, 0.5, 1e-7, 2e-15, 10.0


def ekv(vgs):
    """Drain current and gm of an EKV-style device of known gm/Id."""
    x = (vgs - VT) / (2 * N * UT)
    inversion = np.log1p(np.exp(x))
    share = 1 / (1 + np.exp(-x))
    return IS * inversion**2, IS * inversion * share / (N * UT)


def ekv_vgs(gm_id):
    low, high = -40.0, 60.0
    for _ in range(200):
        x = (low + high) / 2
        ratio = (1 / (1 + math.exp(-x))) / (N * UT * math.log1p(math.exp(x)))
        low, high = (x, high) if ratio > gm_id else (low, x)
    return VT + 2 * N * UT * (low + high) / 2


def synthetic(vgs=None):
    vgs = np.arange(0, 3.3005, 0.002) if vgs is None else vgs
    current, gm = ekv(vgs)
    return Sweep(vgs, current, gm, current / EARLY, np.full_like(vgs, CGG))


def test_figures_of_known_device():
    rows = sizing.figures(synthetic())
    assert [row.gm_id for row in rows] == list(sizing.GM_ID)
    for row in rows:
        vgs = ekv_vgs(row.gm_id)
        current, gm = ekv(np.array([vgs]))
        assert row.vgs == pytest.approx(vgs, abs=0.5e-3)
        assert row.density == pytest.approx(current[0] * 1e6, rel=5e-3, abs=0)
        assert row.ft == pytest.approx(gm[0] / (2 * math.pi * CGG) / 1e9, rel=5e-3, abs=0)
        assert row.gain == pytest.approx(row.gm_id * EARLY, rel=1e-3, abs=0)


def test_figures_stop_at_a_dip():
    found = synthetic()
    ratio = found.gm / found.id
    dip = int(np.argmin(np.abs(ratio - 12.0)))
    gm = found.gm.copy()
    gm[dip] = 0.98 * gm[dip]
    bent = found._replace(gm=gm)
    rows = sizing.figures(bent)
    assert rows[-1].gm_id <= ratio[dip + 1] - sizing.PEAK_MARGIN
    with pytest.raises(SizingError, match="gm/Id = 14 1/V is outside the sweep's"):
        sizing.figures(bent, [14])


def test_short_sweeps():
    # the EKV device crosses the density floor near |VGS| = 83 mV
    with pytest.raises(SizingError, match="the sweep ends at 9.[0-9]+e-07 uA/um"):
        sizing.figures(synthetic(np.arange(0, 0.0825, 0.002)))
    assert len(sizing.branch(synthetic(np.arange(0, 0.0865, 0.002)))) == 2
    with pytest.raises(SizingError, match="gm/Id = 5 1/V is outside the sweep's"):
        sizing.figures(synthetic(np.arange(0, 0.5, 0.002)))


# SECOND COMPUTATIONS IN NGSPICE

@pytest.mark.parametrize("key", MEASURED)
def test_gm_against_derivative(table, runs, key):
    found = runs(*key)
    slope = np.gradient(found.id, found.vgs)
    for row in table[key]:
        current = math.exp(at(found, row.vgs, np.log(found.id)))
        assert at(found, row.vgs, found.gm) == pytest.approx(at(found, row.vgs, slope), rel=0.01, abs=0)
        assert row.gm_id == pytest.approx(at(found, row.vgs, slope) / current, rel=0.01, abs=0)
        assert row.density == pytest.approx(current * 1e6 / sizing.WIDTH, rel=0.01, abs=0)


@pytest.mark.parametrize("key", MEASURED)
def test_ft_against_unity_current_gain(table, tmp_path, key):
    # The crossing sits a few per cent above gm/(2 pi Cgg) because Cgd feeds the gate signal
    # through to the drain, so it is held to 12 %. Cgg itself is held to 1 %.
    for row in table[key][::8]:
        frequency, gate, drain, capacitance = sizing.ac_run(*key, row.vgs, tmp_path / ("ac%g" % row.gm_id))
        gain = drain / gate
        assert gain[0] > 1 > gain[-1]
        below = int(np.flatnonzero(gain < 1)[0])
        crossing = math.exp(np.interp(0, -np.log(gain[below - 1:below + 1]), np.log(frequency[below - 1:below + 1])))
        assert crossing / 1e9 == pytest.approx(row.ft, rel=0.12, abs=0)

        cgg = row.gm_id * row.density * 1e-6 * sizing.WIDTH / (2 * math.pi * row.ft * 1e9)
        assert capacitance[0] == pytest.approx(cgg, rel=0.01, abs=0)


@pytest.mark.parametrize("key", MEASURED)
def test_gain_against_vds_step(table, runs, key):
    step = 0.025
    above, below, found = runs(*key, step), runs(*key, -step), runs(*key)
    slope = np.gradient(found.id, found.vgs)
    for row in table[key]:
        gds = (at(above, row.vgs, above.id) - at(below, row.vgs, below.id)) / (2 * step)
        assert row.gain == pytest.approx(at(found, row.vgs, slope) / gds, rel=0.02, abs=0)


def test_gate_capacitance_of_ten_fingers(runs, tmp_path):
    geometry = Geometry(1.0, 10)
    found = runs("nmos", 0.45, "tt", geometry=geometry)
    row = sizing.figures(found, [12])[0]
    capacitance = sizing.ac_run("nmos", 0.45, "tt", row.vgs, tmp_path, geometry)[3]
    assert at(found, row.vgs, found.cgg) == pytest.approx(capacitance[0], rel=0.01, abs=0)
    assert "w=10u l=0.45u ng=10" in "\n".join(sizing.deck("nmos", 0.45, "tt", geometry=geometry))


def test_finger_command(tmp_path):
    lines = sizing.finger_effect(tmp_path).splitlines()
    assert len(lines) == 2 + len(sizing.KINDS) * len(sizing.LENGTHS) * len(sizing.FINGER_CASES)
    for line in lines[2:]:
        words = line.split()
        # ten 1 um fingers carry ten times the unit's current
        if words[2:5] in (["1", "x", "1"], ["10", "x", "1"]):
            assert float(words[7]) == pytest.approx(1.0, abs=0.002), line
        else:
            assert 0.5 < float(words[7]) < 1.0, line


# REGENERATION

@pytest.mark.parametrize("key", SLICES)
def test_regenerated_slice_matches_table(table, runs, key):
    fresh = sizing.figures(runs(*key))
    committed = table[key]
    assert [row.gm_id for row in fresh] == [row.gm_id for row in committed]
    for new, old in zip(fresh, committed):
        for name in ("density", "ft", "gain", "vgs"):
            assert getattr(new, name) == pytest.approx(getattr(old, name), rel=1e-3, abs=0), (new.gm_id, name)


@pytest.mark.parametrize("key", SLICES)
def test_interpolation_between_rows(table, runs, key):
    between = [row.gm_id + 0.25 for row in table[key][:-1]]
    for direct in sizing.figures(runs(*key), between):
        found = sizing.device(*key, direct.gm_id)
        assert found.density == pytest.approx(direct.density, rel=0.01, abs=0)
        assert found.ft == pytest.approx(direct.ft, rel=0.01, abs=0)
        assert found.gain == pytest.approx(direct.gain, rel=0.01, abs=0)
        assert found.vgs == pytest.approx(direct.vgs, abs=2e-3)


# FAILED RUNS

def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="ngspice"):
        sizing.sweep("nmos", 1.0, "tt", tmp_path / "run")


def test_ngspice_error(tmp_path):
    lines = ["* broken", "XM d g s s no_such_device w=1u l=1u", ".control", "op", ".endc", ".end", ""]
    with pytest.raises(SizingError, match="ngspice failed"):
        sizing.simulate(tmp_path, lines, "sweep.data")


def test_garbled_sweep_data(tmp_path):
    data = tmp_path / "sweep.data"
    data.write_text(" v-sweep id gm\n 0 1e-9 2e-8\n 0.002 1.1e-9 2.2e-8\n")
    with pytest.raises(SizingError, match="no signal gds"):
        sizing.columns(data, ("id", "gm", "gds", "cgg"))


# COMMAND

def test_summary_command(table):
    done = subprocess.run([sys.executable, "-m", "dholp.devices.sizing"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2 + 18
    words = next(line for line in lines if line.split()[:3] == ["pmos", "1", "slow"]).split()
    assert float(words[3]) == pytest.approx(sizing.device("pmos", 1.0, "slow", 15).density, rel=1e-3, abs=0)


def test_command_on_missing_table(tmp_path):
    done = subprocess.run([sys.executable, "-m", "dholp.devices.sizing", "--table", str(tmp_path / "none.csv")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "none.csv is missing" in done.stderr


def test_table_command(tmp_path, table):
    written = tmp_path / "device_table.csv"
    done = subprocess.run([sys.executable, "-m", "dholp.devices.sizing", "table", "--table", str(written),
                           "--runs", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert written.read_text() == sizing.TABLE.read_text()
