import math
import re

import pytest

from dholp.cells import limiter
from dholp.devices.sizing import SizingError
from netlists import elements


@pytest.fixture(scope="module")
def text():
    return limiter.netlist()


def body(text):
    """Element lines of the limiter itself, apart from its limiter_* subcells."""
    found = re.search(r"^\.subckt limiter IN .*?^\.ends limiter$", text, re.M | re.S)
    assert found, "no subcircuit limiter"
    return elements(found[0])


def sizes():
    return {size.name: size.value for size in limiter.design().sizes}


# NETLIST

def test_mos_resistor_has_its_body_on_out(text):
    resistor = [line.split() for line in body(text) if line.startswith("XMr ")]
    assert len(resistor) == 1
    drain, gate, source, well = resistor[0][1:5]
    assert (drain, gate, well) == ("OUT", "hold", "OUT") and source == "mid"


def test_filter_capacitors_return_to_vdd(text):
    caps = [line.split() for line in body(text) if line.split()[-1:] == ["limiter_caps"]]
    assert len(caps) == 1 and caps[0][1:5] == ["hold_z", "VDD", "hold", "VDD"]


def test_both_pairs_compare_with_the_mean_of_in(text):
    pairs = [line.split() for line in body(text) if line.split()[-1:] == ["limiter_pair"]]
    assert sorted(pair[1:3] for pair in pairs) == [["shift", "mean"], ["shift_low", "mean"]]
    assert not any("VMID" in line.split()[1:] for line in body(text))


def test_mean_is_two_sections_from_in(text):
    sections = [line.split() for line in body(text) if line.split()[-1:] == ["limiter_mean"]]
    assert len(sections) == 1 and sections[0][1:5] == ["IN", "mean_half", "mean_half", "mean"]


def test_mean_capacitors_split_between_the_rails(text):
    caps = [line.split() for line in body(text) if line.split()[-1:] == ["limiter_caps"]][0]
    assert caps[5:13] == ["mean_half", "VDD", "mean_half", "VSS", "mean", "VDD", "mean", "VSS"]


def test_series_resistor_lies_between_in_and_the_mos_resistor(text):
    series = [line.split() for line in body(text) if line.split()[-1:] == ["limiter_rs"]]
    assert len(series) == 1 and series[0][1:3] == ["IN", "mid"]


# SIZING

def test_latch_conductance_by_hand():
    # g3 g6 / g1 + g4 - g5 at 80 kOhm, 112 kOhm and 160 kOhm
    assert limiter.latch_conductance() == pytest.approx(1 / 80e3 + 1 / 112e3 - 1 / 160e3)
    assert limiter.latch_conductance(r1=40e3) == pytest.approx(0.5 / 80e3 + 1 / 112e3 - 1 / 160e3)


def test_series_resistor_passes_the_latch_share():
    found = sizes()
    assert 1 / (found["R_s"] * 1e3) == pytest.approx(limiter.LATCH_SHARE * limiter.latch_conductance(), rel=1e-3)
    assert limiter.LATCH_SHARE < 0.5


def test_threshold_sits_where_v02_spends_the_duty_over_it():
    found = sizes()
    assert found["V_threshold"] == pytest.approx(limiter.AMPLITUDE * math.cos(math.pi * found["duty"]))
    assert found["V_threshold"] < limiter.AMPLITUDE < found["V_attack"]


@pytest.mark.parametrize("share, fails", [(0.99, True), (1.01, False)])
def test_series_resistor_just_past_the_conductance_it_must_cancel(monkeypatch, share, fails):
    needed = 1.5 * (1 / limiter.R4 - 1 / limiter.R5)
    monkeypatch.setattr(limiter, "LATCH_SHARE", share * needed / limiter.latch_conductance())
    if fails:
        with pytest.raises(SizingError, match="g4 - g5"):
            limiter.design()
    else:
        limiter.design()


def test_mean_ripple_and_delay_by_hand():
    found = sizes()
    tau = found["R_mean"] * 1e6 * found["C_mean"] * 1e-12
    x = 2 * math.pi * limiter.F_SLOW * tau
    assert found["mean_ripple"] == pytest.approx(1e3 * limiter.AMPLITUDE / math.hypot(1 - x * x, 3 * x), rel=1e-9)
    assert 1 < found["mean_ripple"] < 5
    assert found["t_mean"] == pytest.approx(3e6 * tau) and found["t_mean"] < 20


def test_shift_string_gives_both_thresholds():
    found = sizes()
    segment = limiter.SHIFT_SEGMENT * limiter.I_BIAS
    assert found["n_shift"] * segment == pytest.approx(found["V_threshold"], abs=segment / 2)
    assert (found["n_shift"] + found["n_attack"]) * segment == pytest.approx(found["V_attack"], abs=segment)
