import math

import pytest

from kit_sim import BENCHES, errors, simulate, values

NAN = "1e308 * 10 - 1e308 * 10"


def pick(tmp_path, parts):
    """Run signed_worst.inc on vectors of the given values and return the log."""
    names = ["part%d" % index for index in range(len(parts))]
    lines = ["V1 a 0 1", "R1 a 0 1k", ".control", "op"]
    lines += ["let %s = %s" % (name, value) for name, value in zip(names, parts)]
    lines += ["set parts = ( %s )" % " ".join(names), "set figure = offset_mv", ".endc",
              '.include "%s"' % (BENCHES / "signed_worst.inc")]
    return simulate(tmp_path, lines, "worst")


@pytest.mark.parametrize("parts, worst", [
    (["0.2", "-0.3"], -0.3),
    (["-0.3", "0.2"], -0.3),
    (["0.3", "-0.2"], 0.3),
    (["-0.2", "0.3"], 0.3),
    (["0.3", "-0.30001"], -0.30001),
    (["-0.30001", "0.3"], -0.30001),
    (["0", "0"], 0.0),
])
def test_picks_largest_magnitude_with_its_sign(tmp_path, parts, worst):
    log = pick(tmp_path, parts)
    assert not errors(log)
    found = values(log)
    assert found["offset_mv"] == [pytest.approx(worst, abs=1e-12)]
    assert [found["part%d" % index][0] for index in range(len(parts))] == [float(part) for part in parts]
    assert ("parts of offset_mv: %s" % " ".join("part%d" % index for index in range(len(parts)))) in log.splitlines()


@pytest.mark.parametrize("parts", [["0.2", NAN], [NAN, "0.2"], ["1e308 * 10", "0.2"]])
def test_nan_or_inf_part_gives_nan(tmp_path, parts):
    assert math.isnan(values(pick(tmp_path, parts))["offset_mv"][0])


def test_complex_part_prints_no_real_figure(tmp_path):
    assert math.isnan(values(pick(tmp_path, ["0.2", "sqrt(-1)"]))["offset_mv"][0])


def test_missing_part_is_an_error(tmp_path):
    lines = ["V1 a 0 1", "R1 a 0 1k", ".control", "op", "let part0 = 0.2",
             "set parts = ( part0 part1 )", "set figure = offset_mv", ".endc",
             '.include "%s"' % (BENCHES / "signed_worst.inc")]
    # ngspice goes on after the error, and signoff voids a run whose log has one
    assert any("part1" in line for line in errors(simulate(tmp_path, lines, "worst")))
