import cmath
import math

import pytest

from dholp.osc import crosscheck


def integrator(otra, frequency=1e6, capacitance=2e-12):
    """Gain error and lead of an inverting integrator on the analysis's OTRA, against the ideal one."""
    s = 2j * math.pi * frequency
    zt = otra.r0 / ((1 + s * otra.r0 * otra.cp) * (1 + s / (2 * math.pi * otra.pole_hz)))
    ratio = (s * capacitance * zt) / (1 + s * capacitance * zt)
    return 100 * (abs(ratio) - 1), math.degrees(cmath.phase(ratio))


@pytest.mark.parametrize("error, lead", [(-3.75, -2.76), (-1.72, -1.10), (-0.5, -3.0)])
def test_otra_model_gives_back_its_integrator_figures(error, lead):
    found_error, found_lead = integrator(crosscheck.otra_model(error, lead, r0=1e12))
    assert found_error == pytest.approx(error, rel=1e-3)
    assert found_lead == pytest.approx(lead, rel=1e-3)


@pytest.mark.parametrize("error, lead", [(1.0, -2.0), (-2.0, 0.5), (0.1, -0.1)])
def test_otra_model_refuses_a_fast_or_leading_integrator(error, lead):
    with pytest.raises(ValueError):
        crosscheck.otra_model(error, lead, r0=1e8)


def test_phase_error_counts_a_lag_of_r2_as_error_and_a_lead_as_less():
    # 1 kOhm with 2 pF at 1 MHz leads by 0.72 deg
    assert crosscheck.series_lead_deg(1e3) == pytest.approx(0.72, abs=0.005)
    assert crosscheck.phase_error_deg(-2.0, 1e3, 0.8) == pytest.approx(0.8 + 2.0 - 0.72, abs=0.005)
    assert crosscheck.phase_error_deg(0.0, 0.0, 0.8) > crosscheck.phase_error_deg(0.0, 0.0, 0.4)


def test_supply_current_counts_each_bias_input_once():
    assert crosscheck.supply_current_ua(90.0, 23.0, 8.6, 2.4, 2.4) == pytest.approx(270 + 23 + 8.6 - 7.2 - 2.4)


def test_slower_integrators_give_a_lower_frequency():
    from dholp.osc.analysis import Elements
    fast = [crosscheck.otra_model(-1.0, -1.0, r0=1.5e8)] * 3
    slow = [crosscheck.otra_model(-4.0, -1.0, r0=1.5e8)] * 3
    assert crosscheck.loop_figures(Elements(), slow)[1] < crosscheck.loop_figures(Elements(), fast)[1]


def test_corner_elements_keep_the_ratio_array_ratios():
    elements = crosscheck.corner_elements(84e3, 88e3, 2.2e-12, 2.1e-12)
    assert (elements.r1, elements.r3, elements.r4, elements.r5) == pytest.approx((88e3, 88e3, 123.2e3, 176e3))
    assert (elements.r2, elements.c1, elements.c2, elements.c3) == (84e3, 2.2e-12, 2.1e-12, 2.2e-12)
