import math

import numpy as np
import pytest
import sympy as sp

from dholp.measure import crossing as measured
from dholp.osc import analysis as an
from dholp.osc import bench, growth_check
from dholp.osc.analysis import C, C1, C2, C3, Cp, Elements, Otra, R2, R6, g, g1, g2, g3, g4, g5, g6, s

ON_AXIS = [
    Elements(r5=112e3),
    Elements(r1=62e3, r2=147e3, r3=91e3, r4=103e3, r5=103e3, r6=54e3, c1=1.5e-12, c2=3.3e-12, c3=2.2e-12),
    Elements(r1=10e3, r2=5e3, r3=20e3, r4=7e3, r5=7e3, r6=15e3, c1=100e-12, c2=47e-12, c3=68e-12),
]


def values(elements):
    e = elements
    return {
        g1: 1 / e.r1, g2: 1 / e.r2, g3: 1 / e.r3, g4: 1 / e.r4, g5: 1 / e.r5, g6: 1 / e.r6,
        C1: e.c1, C2: e.c2, C3: e.c3,
    }


def symbolic_roots(elements):
    w_ref = 1 / math.sqrt(elements.r2 * elements.r6 * elements.c1 * elements.c2)
    x = sp.Symbol("x")
    poly = sp.Poly(an.characteristic_polynomial().subs(values(elements)).subs(s, w_ref * x), x)
    coefficients = np.array([float(c) for c in poly.all_coeffs()])
    return np.roots(coefficients / coefficients[0]) * w_ref


def formula_frequency(elements):
    e = elements
    return float(an.oscillation_frequency().subs({R2: e.r2, R6: e.r6, C1: e.c1, C2: e.c2}))


def first_order_sigma(r, c, r4, r5):
    return float(an.growth_rate().subs({g4: 1 / r4, g5: 1 / r5, C: c}))


def sigma_at(elements, otra=Otra()):
    return an.oscillation(an.loop_poles(elements, otra))


# SYMBOLIC LOOP

def test_polynomial_matches_equation_3_4():
    printed = C1 * C2 * C3 * s**3 + g3 * s**2 * C1 * C2 + g2 * g6 * s * C3 + g2 * g3 * g6 + g1 * g2 * g4 - g1 * g2 * g5
    assert sp.expand(an.characteristic_polynomial() - printed) == 0


def test_condition_and_frequency():
    assert an.oscillation_condition() == sp.Eq(g4, g5)
    assert sp.simplify(an.oscillation_frequency() - 1 / (2 * sp.pi * sp.sqrt(R2 * R6 * C1 * C2))) == 0


def test_growth_rate_closed_form():
    assert sp.simplify(an.growth_rate() - (g4 - g5) / (4 * C)) == 0
    assert g not in an.growth_rate().free_symbols


@pytest.mark.parametrize("elements", ON_AXIS)
def test_roots_on_axis_at_formula_frequency(elements):
    w = 2 * math.pi * formula_frequency(elements)
    roots = symbolic_roots(elements)
    pair = roots[np.abs(roots.imag) > 0]

    assert len(pair) == 2
    assert np.all(np.abs(pair.real) < 1e-9 * w)
    assert np.allclose(np.abs(pair.imag), w, rtol=1e-9, atol=0)


@pytest.mark.parametrize("elements", ON_AXIS + [Elements(), Elements(r5=128e3), Elements(r4=160e3, r5=112e3)])
def test_ideal_loop_poles_match_symbolic_roots(elements):
    numeric = np.sort_complex(an.loop_poles(elements, Otra()))
    symbolic = np.sort_complex(symbolic_roots(elements))

    assert len(numeric) == 3
    assert np.allclose(numeric, symbolic, rtol=1e-9, atol=0)


@pytest.mark.parametrize("ratio", [1.02, 0.98, 1.05, 0.95])
def test_first_order_growth_rate(ratio):
    r, c = 80e3, 2e-12
    elements = Elements(r1=r, r2=r, r3=r, r6=r, r4=r, r5=r * ratio, c1=c, c2=c, c3=c)
    exact, _ = sigma_at(elements)
    estimate = first_order_sigma(r, c, r, r * ratio)

    assert math.copysign(1, exact) == (1 if ratio > 1 else -1)
    assert exact == pytest.approx(estimate, rel=0.05)


# PLAN FIGURES

def test_ideal_growth_at_7_to_8():
    sigma, frequency = sigma_at(Elements(r5=128e3))

    assert sigma == pytest.approx(1.34e5, rel=0.01)
    assert first_order_sigma(80e3, 2e-12, 112e3, 128e3) == pytest.approx(1.395e5, rel=0.002)
    assert frequency == pytest.approx(1016e3, abs=1e3)
    assert formula_frequency(Elements()) == pytest.approx(994.7e3, abs=0.1e3)


def test_settled_loop_sits_at_formula():
    sigma, frequency = sigma_at(Elements(r5=112e3))

    assert abs(sigma) < 1e-6 * 2 * math.pi * frequency
    assert frequency == pytest.approx(994.7e3, abs=0.1e3)


def test_weak_otra_barely_starts_at_7_to_8():
    sigma, _ = sigma_at(Elements(r5=128e3), Otra(r0=10e6, rin=2e3))

    assert sigma < 1e5
    assert sigma == pytest.approx(1.5e3, rel=0.1)


@pytest.mark.parametrize("code, low, high", [(0, 1.4e5, math.inf), (8, 2.35e5, 2.45e5)])
def test_target_otra_at_7_to_10(code, low, high):
    sigma, _ = sigma_at(Elements(r2=an.ladder_r2(code), r5=160e3), Otra(r0=30e6, rin=1e3))

    assert low <= sigma <= high


# GROWTH RATE IN NGSPICE

@pytest.fixture(scope="module")
def growth_runs(tmp_path_factory):
    return dict(growth_check.figures(tmp_path_factory.mktemp("growth_check")))


@pytest.mark.parametrize("case, cycles", [("7to8", 2000), ("7to10", 25)])
def test_ngspice_growth_rate_matches_the_analysis(growth_runs, case, cycles):
    assert abs(growth_runs[case + "_sigma_error_pct"]) <= growth_check.TOLERANCE_PCT
    assert growth_runs[case + "_ngspice_cycles"] >= cycles
    assert growth_runs[case + "_ngspice_peak_v"] < 25e-3
    assert not growth_check.verdict(list(growth_runs.items()))


@pytest.mark.parametrize("case, elements, otra", [
    ("7to8", Elements(r5=128e3), Otra(r0=10e6, rin=2e3)),
    ("7to10", Elements(r2=an.ladder_r2(8), r5=160e3), Otra(r0=30e6, rin=1e3)),
])
def test_growth_decks_hold_the_analysis_model(case, elements, otra):
    parameters = bench.deck_parameters(bench.BENCH / growth_check.CASES[case])
    assert growth_check.model(parameters) == (elements, otra)


def test_linear_otra_has_no_capacitor_pole_or_limit():
    lines = (bench.BENCH / "otra_linear.inc").read_text().splitlines()
    elements = [line.split()[0] for line in lines if line and line[0] not in "*." and line.strip()]
    assert sorted(name[0].upper() for name in elements) == ["E", "F", "F", "R", "R", "R", "V", "V"]


@pytest.mark.parametrize("error, problems", [(14.9, 0), (-14.9, 0), (15.1, 1), (-15.1, 1), (math.nan, 1)])
@pytest.mark.parametrize("case", ["7to8", "7to10"])
def test_growth_check_tolerance(case, error, problems):
    found = [("7to8_sigma_error_pct", 0.0), ("7to10_sigma_error_pct", 0.0)]
    found = [(name, error if name.startswith(case + "_") else value) for name, value in found]
    assert len(growth_check.verdict(found)) == problems


def test_growth_deck_without_otra_values_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param r0=10meg\n.param c=2p r1=80k r2=80k r3=80k r4=112k r5=128k r6=80k\n")
    with pytest.raises(bench.BenchError, match="rin"):
        growth_check.model(bench.deck_parameters(deck))


def test_growth_check_fails_when_ngspice_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (bench.BENCH / "growth_7to10.sp").read_text()
    (benches / "growth_7to10.sp").write_text(deck.replace("X3 p3 n3 v03 0", "X3 p3 n3 v03"))
    (benches / "otra_linear.inc").write_text((bench.BENCH / "otra_linear.inc").read_text())
    monkeypatch.setattr(bench, "BENCH", benches)
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        growth_check.case_figures(tmp_path / "run", "7to10")


def test_integrator_loss_from_r0():
    elements = Elements(r5=128e3)
    ideal, _ = sigma_at(elements)
    lossy, _ = sigma_at(elements, Otra(r0=10e6))

    assert ideal - lossy == pytest.approx(2 / (2 * 10e6 * elements.c1), rel=0.2)


def test_cp_lowers_frequency_by_cp_over_c():
    elements = Elements(r5=128e3)
    _, ideal = sigma_at(elements)
    _, loaded = sigma_at(elements, Otra(cp=60e-15))

    assert (ideal - loaded) / ideal == pytest.approx(60e-15 / elements.c1, rel=0.2)


def test_budget_lines():
    lines = an.budget()

    assert len(lines) == 2 * len(an.BUDGET_CASES) * len(an.BUDGET_CODES) + 2
    assert all(" = " in line and line.count("=") == 1 for line in lines)
    steps = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in lines[-2:]}
    assert steps["ladder.step_below_nominal"] == pytest.approx(100 * ((1 / 0.67) ** (1 / 8) - 1), abs=0.01)
    assert steps["ladder.step_above_nominal"] == pytest.approx(100 * (1.33 ** (1 / 7) - 1), abs=0.01)


# TRIM LADDER

def test_ladder_ends_and_steps():
    r2 = [an.ladder_r2(code) for code in range(16)]
    frequency = [1 / math.sqrt(value) for value in r2]
    steps = [frequency[k + 1] / frequency[k] - 1 for k in range(15)]

    assert r2[8] == pytest.approx(80e3, rel=1e-12)
    assert r2[0] == pytest.approx(178.2e3, rel=1e-3)
    assert r2[15] == pytest.approx(45.2e3, rel=1e-3)
    assert frequency[0] / frequency[8] == pytest.approx(0.67, rel=1e-12)
    assert frequency[15] / frequency[8] == pytest.approx(1.33, rel=1e-12)
    assert steps[:8] == pytest.approx([(1 / 0.67) ** (1 / 8) - 1] * 8, rel=1e-9)
    assert steps[8:] == pytest.approx([1.33 ** (1 / 7) - 1] * 7, rel=1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("kwargs", [{"r1": -80e3}, {"r4": 0.0}, {"c2": 0.0}, {"c3": -2e-12}, {"r6": math.nan},
                                    {"r2": math.inf}, {"c1": "2p"}])
def test_bad_elements(kwargs):
    with pytest.raises(ValueError):
        Elements(**kwargs)


@pytest.mark.parametrize("kwargs", [{"rin": -1.0}, {"cp": -1e-15}, {"r0": 0.0}, {"r0": -1e6}, {"pole_hz": 0.0},
                                    {"cp": math.inf}])
def test_bad_otra(kwargs):
    with pytest.raises(ValueError):
        Otra(**kwargs)


@pytest.mark.parametrize("code", [-1, 16, 2.5, True, "8"])
def test_bad_code(code):
    with pytest.raises(ValueError):
        an.ladder_r2(code)


def test_bad_ladder_reach():
    with pytest.raises(ValueError):
        an.ladder_r2(0, reach_down=1.0)
    with pytest.raises(ValueError):
        an.ladder_r2(15, reach_up=-0.3)


def test_no_pair_raises():
    with pytest.raises(ValueError):
        an.oscillation(np.array([-1e6, -2e7, 0.0]))
    with pytest.raises(ValueError):
        an.oscillation([])


def test_loop_poles_rejects_other_types():
    with pytest.raises(ValueError):
        an.loop_poles({"r1": 80e3}, Otra())


# SECTION 3.4

def test_finite_rm_is_ideal_loop_with_cp_added():
    moved = an.characteristic_polynomial().subs({C1: C1 + Cp, C2: C2 + Cp, C3: C3 + Cp}, simultaneous=True)
    assert sp.expand(an.finite_rm_polynomial() - moved) == 0


def test_printed_terms_that_do_not_follow():
    slips = [(slip.equation, slip.part, slip.printed, slip.derived) for slip in an.section_3_4_slips()]
    wrong, right = g3 * C3 * Cp, (g3 * C2 * Cp,)

    assert slips == [
        ("3.15", "s^2 coefficient", wrong, right),
        ("3.16", "first factor", wrong, right),
        ("3.17", "denominator", wrong, right),
    ]


def test_printed_equations_hold_once_corrected():
    fix = {g3 * C3 * Cp: g3 * C2 * Cp}
    printed = sum(coefficient.subs(fix) * s**k for k, coefficient in an.PRINTED_3_15.items())
    first, second, third, fourth = an.PRINTED_3_16
    numerator, denominator = an.PRINTED_3_17

    assert sp.expand(printed - an.finite_rm_polynomial()) == 0
    assert sp.expand(first.subs(fix) * second - third * fourth - an.finite_rm_condition()) == 0
    assert sp.simplify(numerator / denominator.subs(fix) - (2 * sp.pi * an.finite_rm_frequency()) ** 2) == 0

    assert sp.expand(sum(c * s**k for k, c in an.PRINTED_3_15.items()) - an.finite_rm_polynomial()) != 0
    assert sp.expand(an.printed_3_16() - an.finite_rm_condition()) != 0


def test_finite_rm_condition_and_frequency():
    assert sp.solve(an.finite_rm_condition(), g4) == [g5]

    on_condition = an.finite_rm_frequency().subs(g4, g5)
    expected = 1 / (2 * sp.pi * sp.sqrt(R2 * R6 * (C1 + Cp) * (C2 + Cp)))
    assert sp.simplify(on_condition.subs({g2: 1 / R2, g6: 1 / R6}) - expected) == 0


def test_finite_rm_matches_numerical_loop():
    elements = Elements(r5=112e3)
    cp = 60e-15
    _, frequency = sigma_at(elements, Otra(cp=cp))
    formula = an.finite_rm_frequency().subs(values(elements)).subs(Cp, cp)

    assert frequency == pytest.approx(float(formula), rel=1e-9)


# BROKEN LOOP

CODE_8 = Elements(r2=an.ladder_r2(an.NOMINAL_CODE))
RING_WINDOW_DEG = (0.4, 1.0)


def ring(first, second, first_error=0.0, second_error=0.0):
    return {"otra1": an.Integrator(first, first_error), "otra2": an.Integrator(second, second_error)}


def crossing_pct(elements=CODE_8, **otras):
    found = an.broken_loop_crossing(elements, **otras)
    return None if found is None else 100 * (found / an.formula_hz(elements) - 1)


@pytest.mark.parametrize("elements", ON_AXIS[1:] + [Elements(), Elements(r5=128e3)])
def test_ideal_broken_loop_closes_on_the_characteristic_equation(elements):
    # With T the return of the loop opened at V03, P(s) = (s^2 C1 C2 + g2 g6)(s C3 + g3)(1 - T).
    e = elements
    frequency = an.formula_hz(e) * np.geomspace(0.1, 10, 40)
    w = 2 * math.pi * frequency
    ring_part = 1 / (e.r2 * e.r6) - w**2 * e.c1 * e.c2
    closed = (1 - an.broken_loop(frequency, e)) * ring_part * (1 / e.r3 + 1j * w * e.c3)
    polynomial = sp.Poly(an.characteristic_polynomial().subs(values(e)), s)
    scale = e.c1 * e.c2 * e.c3 / float(polynomial.LC())
    assert np.allclose(closed, scale * sp.lambdify(s, polynomial.as_expr())(1j * w), rtol=1e-9, atol=0)


@pytest.mark.parametrize("net", RING_WINDOW_DEG)
@pytest.mark.parametrize("share", [0.5, 0.75, 0.25, "plus_lag", "lag_plus"])
def test_crossing_at_both_ends_of_the_ring_window(net, share):
    if share == "plus_lag":
        first, second = net + 0.3, -0.3
    elif share == "lag_plus":
        first, second = -0.3, net + 0.3
    else:
        first, second = share * net, (1 - share) * net
    found = crossing_pct(**ring(first, second))

    assert CODE_8.r2 == 80e3
    assert found is not None
    assert found == pytest.approx(100 * math.radians(net) / 2, rel=0.05)


@pytest.mark.parametrize("first, second", [(0.0, 0.0), (0.5, -0.5), (-0.5, 0.5), (-0.2, -0.2), (0.3, -0.5),
                                           (-0.5, 0.3), (-1.0, -1.0)])
def test_no_crossing_without_a_net_lead(first, second):
    otras = ring(first, second)
    assert crossing_pct(**otras) is None

    # A net lag passes 180 deg instead, and no net lead jumps through 180 deg at the formula.
    f0 = an.formula_hz(CODE_8)
    frequency = f0 * np.geomspace(0.8, 1.2, 4001)
    loop = an.broken_loop(frequency, CODE_8, **otras)
    flips, jumps = measured.zero_crossings(frequency, -loop)
    net = first + second
    if net < 0:
        assert len(flips) == 1 and not jumps
        assert 100 * (flips[0].frequency / f0 - 1) == pytest.approx(-100 * math.radians(-net) / 2, rel=0.05)
    else:
        assert not flips and len(jumps) == 1
        assert abs(jumps[0].degrees) == pytest.approx(180, abs=1)
        assert jumps[0].low <= f0 <= jumps[0].high


def test_plan_worked_crossing():
    # 1 deg of lead in OTRA1 and OTRA2, and C1 and C2 each 2 % below drawn (the integrators run
    # fast), is +2.04 % of ring frequency and about +1.8 % of lead. The model gives +3.92 %
    # against the plan's +4.2 %, and each misreading below lies outside the tolerance.
    plan, tolerance = 4.2, 0.5
    assert crossing_pct(**ring(1.0, 1.0, -2.0, -2.0)) == pytest.approx(plan, abs=tolerance)
    with_otra3 = crossing_pct(**ring(1.0, 1.0, -2.0, -2.0), otra3=an.Integrator(1.0, -2.0))
    assert with_otra3 == pytest.approx(plan, abs=tolerance)

    misread = [
        ring(2.0, 2.0, -2.0, -2.0),  # the lead twice
        ring(0.5, 0.5, -2.0, -2.0),  # the lead half
        ring(1.0, 1.0, -4.0, -4.0),  # the capacitance error twice
        ring(1.0, 1.0, 2.0, 2.0),  # the capacitance error's sign swapped
        ring(1.0, 1.0, -2.0, 0.0),  # the error in one capacitor only
    ]
    for otras in misread:
        assert abs(crossing_pct(**otras) - plan) > tolerance, otras
    assert crossing_pct(**ring(-1.0, -1.0, -2.0, -2.0)) is None  # the lead's sign swapped


@pytest.mark.parametrize("first, second, crosses", [(1e-4, 0.0, True), (0.0, 1e-7, True), (-1e-4, 0.0, False),
                                                    (0.0, -1e-7, False)])
def test_tiny_net_lead_or_lag(first, second, crosses):
    # The phase turns within a few parts per million here, well inside one step of the first grid.
    found = crossing_pct(**ring(first, second))
    if crosses:
        assert found == pytest.approx(100 * math.radians(first + second) / 2, rel=1e-3)
    else:
        assert found is None


@pytest.mark.parametrize("otra1, otra2", [(an.Integrator(0.3, -2.0), an.Integrator(-0.8, 5.0)),
                                          (an.Integrator(-0.8, 5.0), an.Integrator(0.3, -2.0))])
def test_model_lead_is_the_lead_the_measurement_reads(otra1, otra2):
    f0 = an.formula_hz(CODE_8)
    frequency = f0 * np.geomspace(0.99, 1.01, 21)
    nodes = an.broken_loop_nodes(frequency, CODE_8, otra1, otra2)
    lead1 = measured.integrator_lead(frequency, nodes["v01"], nodes["i_r1"] - nodes["i_r6"], f0)
    lead2 = measured.integrator_lead(frequency, nodes["v02"], nodes["i_r2"], f0)
    assert lead1 == pytest.approx(otra1.lead_deg, abs=1e-6)
    assert lead2 == pytest.approx(otra2.lead_deg, abs=1e-6)


@pytest.mark.parametrize("kwargs", [{"lead_deg": math.nan}, {"lead_deg": math.inf}, {"lead_deg": 90.0},
                                    {"lead_deg": -90.0}, {"lead_deg": "1"}, {"lead_deg": True},
                                    {"lead_deg": None}, {"capacitance_error_pct": -100.0},
                                    {"capacitance_error_pct": math.nan}, {"capacitance_error_pct": "2 %"}])
def test_bad_integrator(kwargs):
    with pytest.raises(ValueError):
        an.Integrator(**kwargs)


@pytest.mark.parametrize("frequency", [[], [0.0], [-1e6], [1e6, math.nan], [1e6, math.inf], "1meg", None])
def test_broken_loop_bad_frequencies(frequency):
    with pytest.raises(ValueError):
        an.broken_loop(frequency)


@pytest.mark.parametrize("kwargs", [{"elements": {"r2": 80e3}}, {"otra1": Otra()}, {"otra2": 0.5},
                                    {"otra3": None}])
def test_broken_loop_bad_parts(kwargs):
    with pytest.raises(ValueError):
        an.broken_loop([1e6], **kwargs)
    with pytest.raises(ValueError):
        an.broken_loop_crossing(**kwargs)


def test_broken_loop_without_return_raises():
    with pytest.raises(ValueError, match="R4 = R5"):
        an.broken_loop_crossing(Elements(r5=112e3), an.Integrator(0.5), an.Integrator(0.5))


def test_crossing_lines():
    lines = an.crossing_lines()
    found = dict(line.split(" = ") for line in lines)

    assert len(lines) == len(an.CROSSING_CASES) == len(found)
    assert found["broken_loop.ring_lead_0.crossing"] == found["broken_loop.ring_lag_0.4.crossing"] == "none"
    assert float(found["broken_loop.ring_lead_1.0.crossing"].split()[0]) == pytest.approx(0.896, abs=1e-3)


@pytest.mark.parametrize("band", [0, 100, -5, math.nan, True, "20"])
def test_broken_loop_bad_band(band):
    with pytest.raises(ValueError):
        an.broken_loop_crossing(band_pct=band)


def test_crossing_search_steps_off_a_point_on_a_pole(monkeypatch):
    otras = ring(0.3, 0.2)
    f0 = an.formula_hz(CODE_8)
    expected = an.broken_loop_crossing(CODE_8, **otras)
    struck = f0 * np.linspace(0.8, 1.2, an.BROKEN_LOOP_POINTS)[2100]
    real = an.broken_loop

    def with_pole(frequency, *args, **kwargs):
        values = real(frequency, *args, **kwargs)
        return np.where(np.asarray(frequency) == struck, complex(math.inf, math.nan), values)

    monkeypatch.setattr(an, "broken_loop", with_pole)
    assert an.broken_loop_crossing(CODE_8, **otras) == pytest.approx(expected, rel=1e-12)
