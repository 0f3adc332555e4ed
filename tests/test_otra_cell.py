import os
import re
import subprocess
from pathlib import Path

import pytest

from dholp.cells import common, otra
from dholp.devices.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]


def test_budget_counts_every_branch():
    sizes = {size.name: size.value for size in otra.design().sizes}
    assert sizes["I_total"] == pytest.approx(100.0)
    assert sizes["I_total"] <= 100.0


def test_the_clamp_floor_is_the_output_at_its_floor_current():
    sizes = {size.name: size.value for size in otra.design().sizes}
    density = otra.UNIT / sizes["w_nsource"]
    assert density == pytest.approx(otra.I_FLOOR / sizes["w_output"], rel=0.01)
    assert sizes["w_clamp"] == pytest.approx(otra.CLAMP_SHARE * sizes["w_clamp_diode"], abs=0.01)


def test_the_clamp_and_the_sink_cascodes_hang_on_ibn_and_the_sinks_on_floor():
    text = (ROOT / "views" / "otra.spice").read_text()
    body = re.search(r"(?ms)^\.subckt otra .*?^\.ends", text)[0]
    lines = {line.split()[0]: line.split()[1:5] for line in body.splitlines() if line.startswith("X")}
    assert lines["XMcr"] == ["IBN", "IBN", "floor", "VSS"]
    assert lines["XMcl"] == ["VDD", "IBN", "lag", "VSS"]
    assert lines["XMfc"][:3] == ["follow", "IBN", "follow_sink"] and lines["XMpc"][:3] == ["vcp", "IBN", "vcp_sink"]
    assert lines["Xnbias"][:3] == ["floor", "vcp_sink", "follow_sink"]


@pytest.mark.parametrize("units, fails", [(5, False), (4, True)])
def test_input_current_just_past_the_signal(monkeypatch, units, fails):
    # 4 units are 10 uA, under 1.1 times the 11.3 uA peak; 5 units pass
    monkeypatch.setattr(otra, "INPUT_UNITS", units)
    if fails:
        with pytest.raises(SizingError, match="peak signal"):
            otra.design()
    else:
        otra.design()


@pytest.mark.parametrize("units, fails", [(12, False), (11, True)])
def test_output_current_just_past_the_load(monkeypatch, units, fails):
    monkeypatch.setattr(otra, "OUTPUT_UNITS", units)
    if fails:
        with pytest.raises(SizingError, match="peak load"):
            otra.design()
    else:
        otra.design()


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError):
        otra.design(table=tmp_path / "none.csv")


def test_unknown_corner_fails():
    with pytest.raises(SizingError):
        otra.design(corner="nokit")


def test_passive_fits_against_ngspice(tmp_path):
    # the head-and-slope fits of the resistors and the area-and-perimeter fit of the MIM, at tt
    from dholp.kit import Kit, tool
    kit = Kit()
    cases = [("rppd", 2, 2.05, 300.0), ("rhigh", 0.5, 30.78, 100e3), ("rhigh", 0.5, 7.62, 25e3)]
    lines = ["* passives", ".lib %s res_typ" % kit.corner_library("res"), ".lib %s cap_typ" % kit.corner_library("cap")]
    for index, (kind, width, length, _) in enumerate(cases):
        lines += ["V%d n%d 0 1" % (index, index), "XR%d n%d 0 0 %s w=%gu l=%gu b=0" % (index, index, kind, width, length)]
    lines += ["Vc c 0 dc 0 ac 1", "XC c 0 cap_cmim w=31.57u l=31.57u"]
    lines += [".control", "op"] + ["print 1/i(v%d)" % index for index in range(len(cases))]
    lines += ["ac lin 1 1meg 1meg", "print imag(i(vc))/(2*3.141592653589793*1e6)", ".endc", ".end"]
    (tmp_path / "passives.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(kit.spiceinit.read_text())
    done = subprocess.run([tool("ngspice"), "-b", "passives.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK=kit.name), timeout=120)
    values = [abs(float(value)) for value in re.findall(r"^\S+ = (\S+)", done.stdout, re.M)]
    assert len(values) == len(cases) + 1, done.stdout[-2000:]
    for (kind, width, length, wanted), found in zip(cases, values):
        assert found == pytest.approx(wanted, rel=0.01), (kind, length)
    assert values[-1] == pytest.approx(1.5e-12, rel=0.01)
