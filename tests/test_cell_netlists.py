import re
import subprocess
import sys
from pathlib import Path

import pytest

from dholp.cells import bias, limiter, osc, otra, vmid
from dholp.primitives.device import SIZE_STEP
from netlists import elements, subcircuit

ROOT = Path(__file__).resolve().parents[1]

# cell module and the subcircuits of its own that hold its devices
CELLS = {
    "otra": (otra, ["otra"]),
    "vmid_buffer": (vmid, ["vmid_buffer", "vmid_amp"]),
    "bias": (bias, ["bias"]),
    "limiter": (limiter, ["limiter"]),
    "otra_quad_osc": (osc, ["otra_quad_osc"]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def cell(request):
    module, tops = CELLS[request.param]
    return request.param, module, tops, module.netlist()


def test_committed_view_is_the_generated_netlist(cell):
    name, _, _, text = cell
    assert (ROOT / "views" / (name + ".spice")).read_text() == text


def test_ports_are_the_module_ones(cell):
    name, module, _, text = cell
    assert re.search(r"^\.subckt %s %s$" % (name, " ".join(module.PORTS)), text, re.M)


def test_own_subcircuits_carry_no_multiplier(cell):
    text = cell[3]
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[-1] in own:
            assert not any(word.lower().startswith("m=") for word in words), line


def test_every_subcell_is_defined_once_and_used(cell):
    _, module, tops, text = cell
    used = "".join(subcircuit(text, top) for top in tops)
    for subcell in module.subcells(module.design().sizes):
        assert len(re.findall(r"^\.subckt %s " % subcell.name, text, re.M)) == 1
        assert re.search(r"^X\S+ .* %s$" % subcell.name, used, re.M), subcell.name


def test_no_ideal_element_in_the_cell(cell):
    _, _, tops, text = cell
    for top in tops:
        for line in elements(subcircuit(text, top)):
            assert line[0] == "X", line


def test_device_sizes_are_on_the_grid(cell):
    for value in re.findall(r"\b[wl]=([0-9.]+)u", cell[3]):
        assert abs(round(float(value) / SIZE_STEP) * SIZE_STEP - float(value)) < 1e-9, value


def test_least_sizes(cell):
    for line in cell[3].splitlines():
        found = re.search(r"sg13_hv_(n|p)mos w=([0-9.]+)u l=([0-9.]+)u", line)
        if found:
            assert float(found[2]) >= 0.3, line
            assert float(found[3]) >= (0.45 if found[1] == "n" else 0.4), line


def test_every_size_names_its_equation(cell):
    sizes = cell[1].design().sizes
    assert len({size.name for size in sizes}) == len(sizes)
    for size in sizes:
        assert size.value > 0 and size.equation.strip(), size


@pytest.mark.parametrize("command, module", [("otra", otra), ("vmid", vmid), ("bias", bias), ("limiter", limiter),
                                             ("osc", osc)])
def test_sizing_command_prints_every_size(command, module):
    done = subprocess.run([sys.executable, "-m", "dholp.cells." + command, "sizes"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    for size in module.design().sizes:
        found = re.search(r"^%s\s.*$" % size.name, done.stdout, re.M)
        assert found and size.equation in found[0], size.name


@pytest.mark.parametrize("command, module", [("otra", otra), ("vmid", vmid), ("bias", bias), ("limiter", limiter),
                                             ("osc", osc)])
def test_command_writes_the_netlist_and_its_view(tmp_path, command, module):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "-m", "dholp.cells." + command, "--out", str(out), "--views", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == module.netlist()
    assert (tmp_path / (module.NAME + ".spice")).read_text() == module.netlist()


def test_a_refused_sizing_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bias, "FLOOR", 1.0)
    assert bias.main(["--out", str(tmp_path / "out.spice")]) == 2
    assert "bias: " in capsys.readouterr().err and not (tmp_path / "out.spice").exists()


def test_imports_run_from_the_cells_to_the_device_table():
    # the device table and the oscillator study load without any cell generator
    code = ("import sys, dholp.devices.sizing, dholp.osc.analysis, dholp.osc.bench; "
            "print(sorted(name for name in sys.modules if name.startswith('dholp.cells')))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"
