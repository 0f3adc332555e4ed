import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "otra" / "values.csv"
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
OTRA = figures.BLOCKS["otra"].prefixes
BIAS_CASE = ROOT / "tests" / "cases" / "bias" / "values.csv"


def test_table_places_each_value_at_its_row_and_corner():
    values = figures.read_values(CASE, OTRA)
    text = figures.table(values, "abc1234", figures.limits(ROOT / "signoff" / "otra_quad_osc.toml"))
    assert "commit abc1234" in text
    block = text.split("``otra_zin``")[1].split("* -")[0]
    expected = [values[("otra_zin", corner)][0] for corner in figures.CORNERS]
    assert [float(line.split("- ")[1]) for line in block.splitlines()[3:6]] == expected
    assert "%.4g" % values[("otra_idd", "slow temp=125 vdd=3.3")][0] in text


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="no values file"):
        figures.read_values(tmp_path / "values.csv", OTRA)


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text(CASE.read_text().replace("1.5,MOhm", "many,MOhm", 1))
    with pytest.raises(figures.FiguresError, match="has no number"):
        figures.read_values(bad, OTRA)
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(figures.FiguresError, match="not a signoff values file"):
        figures.read_values(bad, OTRA)


def test_a_missing_corner_fails(tmp_path):
    short = tmp_path / "values.csv"
    short.write_text("".join(line for line in CASE.read_text().splitlines(True) if not line.startswith("otra_gm,fast")))
    with pytest.raises(figures.FiguresError, match="no figure of otra_gm at fast"):
        figures.table(figures.read_values(short, OTRA), "abc1234", figures.limits(ROOT / "signoff" / "otra_quad_osc.toml"))


def test_limits_come_from_the_configuration(tmp_path):
    bounds = figures.limits(ROOT / "signoff" / "otra_quad_osc.toml")
    assert bounds["otra_zin"] == "<= 1000"
    assert bounds["otra_int_error_tt"] == "<= 2 at tt"
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "otra_pm"\nmin = 61\n')
    values = figures.read_values(CASE, OTRA)
    with pytest.raises(figures.FiguresError, match="no row otra_r0"):
        figures.table(values, "abc1234", figures.limits(config))
    config.write_text("[[spec]\n")
    with pytest.raises(figures.FiguresError, match="can't be read"):
        figures.limits(config)


def test_bias_table_places_each_value_at_its_temperature():
    values = figures.read_values(BIAS_CASE, figures.BLOCKS["bias"].prefixes)
    text = figures.table(values, "abc1234", figures.limits(ROOT / "signoff" / "otra_quad_osc.toml"), "bias")
    assert "views/bias.spice and views/vmid_buffer.spice" in text
    block = text.split("Greatest output current")[1].split("   * - slow")[1].split("   * - fast")[0]
    expected = [values[("bias_most", "slow temp=%s" % temperature)][0] for temperature in figures.TEMPERATURES]
    assert [float(line.split("- ")[1]) for line in block.splitlines()[1:4]] == pytest.approx(expected, rel=1e-3)
    assert not any(name.startswith("otra_") for name, _ in values)


def test_a_missing_temperature_fails(tmp_path):
    short = tmp_path / "values.csv"
    short.write_text("".join(line for line in BIAS_CASE.read_text().splitlines(True)
                             if not line.startswith("bias_idd,fast temp=125")))
    values = figures.read_values(short, figures.BLOCKS["bias"].prefixes)
    with pytest.raises(figures.FiguresError, match="no figure of bias_idd at fast, 125 C"):
        figures.table(values, "abc1234", figures.limits(ROOT / "signoff" / "otra_quad_osc.toml"), "bias")


def test_a_row_narrowed_to_typical_is_not_run_at_the_other_corners(tmp_path):
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for row, _ in figures.BLOCKS["oscillator"].rows:
        corners = ("tt",) if row in ("loop_crossing", "osc_ring_lead") else figures.CORNERS
        lines += ["%s,%s,%g,u,schematic" % (row, corner, 1 + index) for index, corner in enumerate(corners)]
    for corner in figures.CORNERS:
        lines += ["osc_idd_temp,%s temp=%s vdd=3.3,300,uA,schematic" % (corner, temperature)
                  for temperature in figures.TEMPERATURES]
    values.write_text("\n".join(lines) + "\n")
    config = ROOT / "signoff" / "otra_quad_osc.toml"
    text = figures.table(figures.read_values(values, figures.BLOCKS["oscillator"].prefixes), "abc1234",
                         figures.limits(config), "oscillator", figures.row_corners(config))
    block = text.split("``loop_crossing``")[1].split("* -")[0].splitlines()
    assert [line.strip() for line in block[3:6]] == ["- 1", "- not run", "- not run"]
    block = text.split("``phase_error``")[1].split("* -")[0].splitlines()
    assert [line.strip() for line in block[3:6]] == ["- 1", "- 2", "- 3"]


def test_the_table_names_the_command_that_wrote_the_values():
    values = figures.read_values(CASE, OTRA)
    bounds = figures.limits(ROOT / "signoff" / "otra_quad_osc.toml")
    assert "``signoff run signoff/otra_quad_osc.toml`` at commit abc1234" in figures.table(values, "abc1234", bounds)
    text = figures.table(values, "abc1234", bounds, run="signoff sim signoff/otra_quad_osc.toml otra_dc")
    assert "``signoff sim signoff/otra_quad_osc.toml otra_dc`` at commit abc1234" in text
