import math
from dataclasses import dataclass, fields
from functools import lru_cache
from typing import NamedTuple

import numpy as np
import sympy as sp
from numpy.polynomial import polynomial as npoly

from dholp.measure import crossing as measured

# SYMBOLS

s = sp.Symbol("s")
omega = sp.Symbol("omega", positive=True)
g1, g2, g3, g4, g5, g6 = sp.symbols("g1:7", positive=True)
R1, R2, R3, R4, R5, R6 = sp.symbols("R1:7", positive=True)
C1, C2, C3 = sp.symbols("C1:4", positive=True)
Cp = sp.Symbol("Cp", positive=True)
g, C = sp.symbols("g C", positive=True)  # equal elements
V01, V02, V03 = sp.symbols("V01 V02 V03")

OUTPUTS = (V01, V02, V03)
CONDUCTANCES = dict(zip((g1, g2, g3, g4, g5, g6), (1 / R1, 1 / R2, 1 / R3, 1 / R4, 1 / R5, 1 / R6)))


# IDEAL LOOP

def _ideal_kcl():
    return [
        sp.Eq(s * C1 * V01, g1 * V03 - g6 * V02),
        sp.Eq(s * C2 * V02, g2 * V01),
        sp.Eq(s * C3 * V03, (g5 - g4) * V02 - g3 * V03),
    ]


def _polynomial_of(equations):
    matrix, _ = sp.linear_eq_to_matrix(equations, OUTPUTS)
    numerator, _ = sp.fraction(sp.cancel(sp.together(matrix.det())))
    poly = sp.Poly(sp.expand(numerator), s)
    _, poly = poly.primitive()
    if poly.LC().could_extract_minus_sign():
        poly = -poly
    return poly.as_expr()


def _coefficients(polynomial):
    poly = sp.Poly(polynomial, s)
    return [sp.expand(poly.coeff_monomial(s**k)) for k in range(poly.degree() + 1)]


def _jw_parts(polynomial):
    value = sp.expand(polynomial.subs(s, sp.I * omega))
    return sp.re(value), sp.im(value)


def _eliminate_omega(polynomial):
    # Both parts are linear in omega**2 once the root at omega = 0 is divided out of the
    # imaginary part, and their resultant keeps every factor, so nothing cancels silently.
    real, imaginary = _jw_parts(polynomial)
    square = sp.Symbol("omega_squared", positive=True)
    real = sp.expand(real).subs(omega**2, square)
    imaginary = sp.expand(sp.cancel(imaginary / omega)).subs(omega**2, square)
    return sp.expand(sp.resultant(real, imaginary, square))


@lru_cache(maxsize=None)
def characteristic_polynomial():
    """Determinant of the KCL system of Section 3.3 of "Implementation of Third Order
    Quadrature Sinusoidal Oscillator Employing OTRAs" (equations 3.1 to 3.3), as a polynomial in s.
    """
    return _polynomial_of(_ideal_kcl())


@lru_cache(maxsize=None)
def oscillation_condition():
    """Condition for a pole pair on the jw axis, which comes out as g4 = g5 (equation 3.5)."""
    (g4_value,) = sp.solve(_eliminate_omega(characteristic_polynomial()), g4)
    return sp.Eq(g4, g4_value)


@lru_cache(maxsize=None)
def oscillation_frequency():
    """Frequency in Hz on the condition, in R2, R6, C1 and C2 (equation 3.6)."""
    real, imaginary = _jw_parts(characteristic_polynomial())
    (w,) = sp.solve(sp.cancel(imaginary / omega), omega)
    return sp.simplify((w / (2 * sp.pi)).subs(CONDUCTANCES))


@lru_cache(maxsize=None)
def growth_rate():
    """First-order real part of the upper root for g1 = g2 = g3 = g6 = g and C1 = C2 = C3 = C.

    Positive means a growing oscillation, which is g4 > g5 (R5 > R4).
    """
    delta = sp.Symbol("delta", real=True)
    equal = {g1: g, g2: g, g3: g, g6: g, C1: C, C2: C, C3: C}
    polynomial = characteristic_polynomial().subs(equal).subs(g4, g5 + delta)
    w0 = 2 * sp.pi * oscillation_frequency().subs({R2: 1 / g, R6: 1 / g, C1: C, C2: C})
    at_root = {s: sp.I * sp.simplify(w0), delta: 0}

    # implicit derivative ds/d(delta) at the undisturbed root
    slope = -sp.diff(polynomial, delta).subs(at_root) / sp.diff(polynomial, s).subs(at_root)
    return sp.simplify(sp.re(sp.simplify(slope)) * (g4 - g5))


# FINITE TRANSRESISTANCE, SECTION 3.4

def _finite_rm_equations():
    rm = 1 / (s * Cp)
    return [
        sp.Eq(V01, rm * (V03 * g1 - V02 * g6 - V01 * s * C1)),
        sp.Eq(V02, rm * (V01 * g2 - V02 * s * C2)),
        sp.Eq(V03, rm * (V02 * g5 - V02 * g4 - V03 * g3 - V03 * s * C3)),
    ]


@lru_cache(maxsize=None)
def finite_rm_polynomial():
    """Characteristic polynomial with Rm = 1/(s Cp), from equations 3.12 to 3.14 of
    "Implementation of Third Order Quadrature Sinusoidal Oscillator Employing OTRAs", Section 3.4.
    """
    return _polynomial_of(_finite_rm_equations())


@lru_cache(maxsize=None)
def finite_rm_condition():
    """Condition of oscillation with Rm = 1/(s Cp), as an expression equal to zero.

    The sign is chosen so that it reads a2 a1 - a3 a0, the order of equation 3.16.
    """
    return -_eliminate_omega(finite_rm_polynomial())


@lru_cache(maxsize=None)
def finite_rm_frequency():
    """Frequency in Hz with Rm = 1/(s Cp), from the real part as in equation 3.17."""
    real, _ = _jw_parts(finite_rm_polynomial())
    (w,) = sp.solve(real, omega)
    return w / (2 * sp.pi)


# Printed equations 3.15 to 3.17 of Section 3.4, typed in as they stand in the dissertation.
PRINTED_3_15 = {  # coefficient of s**k
    3: Cp**3 + C2 * Cp**2 + C1 * Cp**2 + C1 * C2 * Cp + C3 * Cp**2 + C2 * C3 * Cp + C1 * C3 * Cp + C1 * C2 * C3,
    2: g3 * C3 * Cp + g3 * Cp**2 + g3 * C1 * C2 + g3 * C1 * Cp,
    1: g2 * g6 * C3 + g2 * g6 * Cp,
    0: g2 * g3 * g6 + g1 * g2 * g4 - g1 * g2 * g5,
}
PRINTED_3_16 = (  # first * second - third * fourth = 0
    g3 * Cp**2 + g3 * C3 * Cp + g3 * C1 * Cp + g3 * C1 * C2,
    g2 * g6 * Cp + g2 * g6 * C3,
    Cp**3 + C2 * Cp**2 + C1 * Cp**2 + C1 * C2 * Cp + C3 * Cp**2 + C2 * C3 * Cp + C1 * C3 * Cp + C1 * C2 * C3,
    g2 * g3 * g6 + g1 * g2 * g4 - g1 * g2 * g5,
)
PRINTED_3_17 = (  # f = sqrt(numerator / denominator) / (2 pi)
    g2 * g3 * g6 + g1 * g2 * g4 - g1 * g2 * g5,
    g3 * Cp**2 + g3 * C3 * Cp + g3 * C1 * Cp + g3 * C1 * C2,
)


def printed_3_16():
    first, second, third, fourth = PRINTED_3_16
    return first * second - third * fourth


def printed_3_17():
    numerator, denominator = PRINTED_3_17
    return sp.sqrt(numerator / denominator) / (2 * sp.pi)


class Slip(NamedTuple):
    equation: str
    part: str
    printed: sp.Expr  # printed term that the derivation does not give
    derived: tuple  # derived terms of the same part that the print lacks


def _terms(expression):
    return set(sp.Add.make_args(sp.expand(expression)))


def section_3_4_slips():
    """Printed terms of equations 3.15 to 3.17 that do not follow from equations 3.12 to 3.14.

    Each printed sum is compared with the derived sum that stands in its place, so the
    condition is compared factor by factor and the frequency as numerator and denominator.
    """
    a = _coefficients(finite_rm_polynomial())
    numerator, denominator = sp.fraction(sp.together(sp.expand((2 * sp.pi * finite_rm_frequency()) ** 2)))
    pairs = [("3.15", f"s^{k} coefficient", PRINTED_3_15[k], a[k]) for k in (3, 2, 1, 0)]
    pairs += [
        ("3.16", name, printed, derived)
        for name, printed, derived in zip(
            ("first factor", "second factor", "third factor", "fourth factor"), PRINTED_3_16, (a[2], a[1], a[3], a[0])
        )
    ]
    pairs += [
        ("3.17", "numerator", PRINTED_3_17[0], sp.expand(numerator)),
        ("3.17", "denominator", PRINTED_3_17[1], sp.expand(denominator)),
    ]

    slips = []
    for equation, part, printed, derived in pairs:
        wrong = _terms(printed) - _terms(derived)
        missing = tuple(sorted(_terms(derived) - _terms(printed), key=sp.default_sort_key))
        slips += [Slip(equation, part, term, missing) for term in sorted(wrong, key=sp.default_sort_key)]
    return slips


# NUMERICAL LOOP

def _positive(owner, name, value, allow_zero=False, allow_inf=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{owner}.{name} must be a number, got {value!r}") from None
    if math.isnan(value) or (math.isinf(value) and not allow_inf) or value < 0 or (value == 0 and not allow_zero):
        kind = "non-negative" if allow_zero else "positive"
        raise ValueError(f"{owner}.{name} must be {kind}{'' if allow_inf else ' and finite'}, got {value!r}")
    return value


@dataclass(frozen=True)
class Elements:
    r1: float = 80e3
    r2: float = 80e3
    r3: float = 80e3
    r4: float = 112e3
    r5: float = 160e3
    r6: float = 80e3
    c1: float = 2e-12
    c2: float = 2e-12
    c3: float = 2e-12

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, _positive("Elements", field.name, getattr(self, field.name)))


@dataclass(frozen=True)
class Otra:
    r0: float = math.inf  # DC transresistance, ohm
    cp: float = 0.0  # Rm = 1/(s cp) above the dominant pole, F
    rin: float = 0.0  # each input to VMID, ohm
    pole_hz: float = math.inf  # non-dominant pole

    def __post_init__(self):
        object.__setattr__(self, "r0", _positive("Otra", "r0", self.r0, allow_inf=True))
        object.__setattr__(self, "cp", _positive("Otra", "cp", self.cp, allow_zero=True))
        object.__setattr__(self, "rin", _positive("Otra", "rin", self.rin, allow_zero=True))
        object.__setattr__(self, "pole_hz", _positive("Otra", "pole_hz", self.pole_hz, allow_inf=True))


def _determinant(matrix):
    (a, b, c), (d, e, f), (h, i, j) = matrix
    terms = [
        npoly.polymul(a, npoly.polysub(npoly.polymul(e, j), npoly.polymul(f, i))),
        -npoly.polymul(b, npoly.polysub(npoly.polymul(d, j), npoly.polymul(f, h))),
        npoly.polymul(c, npoly.polysub(npoly.polymul(d, i), npoly.polymul(e, h))),
    ]
    return npoly.polyadd(npoly.polyadd(terms[0], terms[1]), terms[2])


def _admittance(connections, source=None):
    total = np.zeros(1)
    for output, admittance in connections:
        if source is None or output == source:
            total = npoly.polyadd(total, admittance)
    return total


def loop_poles(elements=Elements(), otra=Otra()):
    """Every pole of the linearised loop in rad/s, with the same OTRA model in all three places.

    Each OTRA input sits at rin times its current, and the output is Zt(s) (Ip - In) with
    Zt = r0 / ((1 + s r0 cp)(1 + s / (2 pi pole_hz))) and no output resistance.
    """
    if not isinstance(elements, Elements) or not isinstance(otra, Otra):
        raise ValueError("loop_poles takes an Elements and an Otra")
    e = elements

    # Work in s / w_ref with admittances times r_ref, so every coefficient is near unity.
    r_ref = math.exp(np.mean(np.log([e.r1, e.r2, e.r3, e.r4, e.r5, e.r6])))
    c_ref = math.exp(np.mean(np.log([e.c1, e.c2, e.c3])))
    w_ref = 1.0 / (r_ref * c_ref)

    def resistor(value):
        return np.array([r_ref / value])

    def capacitor(value):
        return np.array([0.0, value / c_ref])

    # inputs per OTRA: (driving output, admittance)
    inputs = [
        ([(2, resistor(e.r1))], [(1, resistor(e.r6)), (0, capacitor(e.c1))]),
        ([(0, resistor(e.r2))], [(1, capacitor(e.c2))]),
        ([(1, resistor(e.r5))], [(1, resistor(e.r4)), (2, resistor(e.r3)), (2, capacitor(e.c3))]),
    ]
    rin = otra.rin / r_ref
    inverse_zt = npoly.polymul([r_ref / otra.r0, otra.cp / c_ref], [1.0, w_ref / (2 * math.pi * otra.pole_hz)])

    # V (1/Zt) Dp Dn = Np Dn - Nn Dp, where an input passes I = N / D with D = 1 + rin Ytotal
    matrix = []
    for row, (plus, minus) in enumerate(inputs):
        d_plus = npoly.polyadd([1.0], rin * _admittance(plus))
        d_minus = npoly.polyadd([1.0], rin * _admittance(minus))
        entries = []
        for column in range(3):
            n_plus = _admittance(plus, column)
            n_minus = _admittance(minus, column)
            entry = -npoly.polysub(npoly.polymul(n_plus, d_minus), npoly.polymul(n_minus, d_plus))
            if row == column:
                entry = npoly.polyadd(entry, npoly.polymul(inverse_zt, npoly.polymul(d_plus, d_minus)))
            entries.append(entry)
        matrix.append(entries)

    coefficients = npoly.polytrim(_determinant(matrix))
    if len(coefficients) < 2:
        raise ValueError("the loop has no poles with this OTRA model")
    return np.roots(coefficients[::-1]).astype(complex) * w_ref


def oscillation(poles):
    """Growth rate (1/s) and frequency (Hz) of the complex pair with the largest real part."""
    poles = np.asarray(poles, dtype=complex).ravel()
    complex_poles = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    if complex_poles.size == 0:
        raise ValueError("no complex pole pair among the poles, so there is no oscillation to report")
    pole = complex_poles[np.argmax(complex_poles.real)]
    return float(pole.real), float(abs(pole.imag) / (2 * math.pi))


# BROKEN LOOP

@dataclass(frozen=True)
class Integrator:
    lead_deg: float = 0.0  # against -90 deg at the formula frequency of the drawn elements
    capacitance_error_pct: float = 0.0  # effective capacitance against the drawn one

    def __post_init__(self):
        for name in ("lead_deg", "capacitance_error_pct"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"Integrator.{name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"Integrator.{name} must be finite, got {value!r}")
            object.__setattr__(self, name, float(value))
        if not -90 < self.lead_deg < 90:
            raise ValueError(f"Integrator.lead_deg must lie between -90 and 90, got {self.lead_deg!r}")
        if self.capacitance_error_pct <= -100:
            raise ValueError(f"Integrator.capacitance_error_pct must be above -100, got {self.capacitance_error_pct!r}")


def formula_hz(elements=Elements()):
    """1/(2 pi sqrt(R2 R6 C1 C2)) of the drawn elements."""
    if not isinstance(elements, Elements):
        raise ValueError("formula_hz takes an Elements")
    return 1 / (2 * math.pi * math.sqrt(elements.r2 * elements.r6 * elements.c1 * elements.c2))


def _integrators(otras):
    for otra in otras:
        if not isinstance(otra, Integrator):
            raise ValueError(f"each OTRA of the broken loop is an Integrator, got {otra!r}")
    return otras


def _frequencies(frequency):
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"frequencies must be numbers, got {frequency!r}") from None
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be positive and finite, and at least one")
    return frequency


def broken_loop_nodes(frequency, elements=Elements(), otra1=Integrator(), otra2=Integrator(), otra3=Integrator()):
    """Outputs and input currents of the loop opened at V03 into R1, for 1 V at the test source.

    The test source drives R1 into OTRA1's p input, and V03 is the return. Each OTRA holds its
    inputs at a virtual ground and has an ideal output, so the replica of OTRA1's p input on V03
    (R1 to a virtual ground) draws current without moving V03. Each integrator's lead is a
    resistor Rz in series with its capacitor, Rz = tan(lead)/(w0 C) with w0 of the drawn R2, R6,
    C1 and C2 and C the effective capacitance, so the lead is exactly the given one at the
    formula frequency and grows with frequency. A lag is a negative Rz. The currents are
    counted into the inputs, with i_r1 and i_r6 into OTRA1 and i_r2 into OTRA2.
    """
    if not isinstance(elements, Elements):
        raise ValueError("broken_loop_nodes takes an Elements")
    otra1, otra2, otra3 = _integrators((otra1, otra2, otra3))
    s = 2j * math.pi * _frequencies(frequency)
    w0 = 2 * math.pi * formula_hz(elements)
    e = elements

    def admittance(drawn, otra):
        capacitance = drawn * (1 + otra.capacitance_error_pct / 100)
        rz = math.tan(math.radians(otra.lead_deg)) / (w0 * capacitance)
        return s * capacitance / (1 + s * rz * capacitance)

    y1, y2, y3 = admittance(e.c1, otra1), admittance(e.c2, otra2), admittance(e.c3, otra3)
    g1, g2, g3, g4, g5, g6 = (1 / value for value in (e.r1, e.r2, e.r3, e.r4, e.r5, e.r6))

    # y1 V01 = g1 - g6 V02, y2 V02 = g2 V01, (g3 + y3) V03 = (g5 - g4) V02
    v01 = g1 * y2 / (y1 * y2 + g2 * g6)
    v02 = g2 * v01 / y2
    v03 = (g5 - g4) * v02 / (g3 + y3)
    return {"v01": v01, "v02": v02, "v03": v03, "i_r1": np.full(s.shape, g1, dtype=complex),
            "i_r6": g6 * v02, "i_r2": g2 * v01}


def broken_loop(frequency, elements=Elements(), otra1=Integrator(), otra2=Integrator(), otra3=Integrator()):
    """Loop transfer T = V03 return / V test of the loop opened at V03 into R1 (broken_loop_nodes)."""
    return broken_loop_nodes(frequency, elements, otra1, otra2, otra3)["v03"]


BROKEN_LOOP_POINTS = 4000  # even, so that f0 is not one of them
SPLIT_LIMIT = 1e-12  # relative width below which a step that still turns too far is a sign flip


def broken_loop_crossing(elements=Elements(), otra1=Integrator(), otra2=Integrator(), otra3=Integrator(),
                         band_pct=measured.BAND_PCT):
    """The 0 deg crossing of broken_loop nearest the formula frequency, in Hz, or None.

    The phase is followed over f0 (1 +- band_pct/100) with the rules of dholp.measure.crossing.
    A step that turns too far is split until it can be followed, and one that still turns by
    about 180 deg at a relative width of SPLIT_LIMIT is the sign flip of a pole on the axis.
    """
    if isinstance(band_pct, bool) or not isinstance(band_pct, (int, float)) or not 0 < band_pct < 100:
        raise ValueError(f"band_pct must be a number between 0 and 100, got {band_pct!r}")
    f0 = formula_hz(elements)
    if elements.r4 == elements.r5:
        raise ValueError("with R4 = R5 nothing returns to V03, so the broken loop has no phase")

    def loop(frequency):
        # A point exactly on a pole of the axis has no finite T, so it is moved by a rounding step.
        frequency = np.array(frequency, dtype=float, ndmin=1)
        with np.errstate(divide="ignore", invalid="ignore"):
            values = broken_loop(frequency, elements, otra1, otra2, otra3)
            on_pole = ~np.isfinite(values)
            if np.any(on_pole):
                frequency[on_pole] *= 1 + 1e-14
                values[on_pole] = broken_loop(frequency[on_pole], elements, otra1, otra2, otra3)
        return frequency, values

    # FOLLOW THE PHASE
    frequency, values = loop(f0 * np.linspace(1 - band_pct / 100, 1 + band_pct / 100, BROKEN_LOOP_POINTS))
    while True:
        _, unresolved = measured.zero_crossings(frequency, values)
        splits = [step for step in unresolved if step.high / step.low - 1 > SPLIT_LIMIT]
        if not splits:
            break
        middles, added = loop([math.sqrt(step.low * step.high) for step in splits])
        frequency, values = np.concatenate([frequency, middles]), np.concatenate([values, added])
        order = np.argsort(frequency)
        frequency, values = frequency[order], values[order]

    # NEAREST CROSSING
    found = measured.nearest_crossing(frequency, values, f0, band_pct)
    if found.crossing is None:
        return None
    best = next(crossing for crossing in found.crossings if crossing.frequency == found.crossing)
    low, high = frequency[best.index], frequency[best.index + 1]
    low_sign = np.angle(values[best.index]) >= 0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if (np.angle(loop(middle)[1][0]) >= 0) == low_sign:
            low = middle
        else:
            high = middle
    return float(math.sqrt(low * high))


CROSSING_CASES = [  # name, OTRA1, OTRA2 (lead in deg at f0, capacitance error in %)
    ("ring_lead_0.4", Integrator(0.2), Integrator(0.2)),
    ("ring_lead_1.0", Integrator(0.5), Integrator(0.5)),
    ("ring_lead_0", Integrator(), Integrator()),
    ("ring_lag_0.4", Integrator(-0.2), Integrator(-0.2)),
    ("lead_1_each_cap_minus_2", Integrator(1.0, -2.0), Integrator(1.0, -2.0)),
]


def crossing_lines(elements=Elements()):
    lines = []
    f0 = formula_hz(elements)
    for name, otra1, otra2 in CROSSING_CASES:
        found = broken_loop_crossing(elements, otra1, otra2)
        error = "none" if found is None else f"{100 * (found / f0 - 1):+.3f} %"
        lines.append(f"broken_loop.{name}.crossing = {error}")
    return lines


# TRIM LADDER

NOMINAL_CODE = 8


def ladder_r2(code, r2_nominal=80e3, reach_down=0.33, reach_up=0.33):
    """R2 at a trim code, geometric in frequency about code 8 (f scales as R2 to the power -1/2)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise ValueError(f"trim code must be an integer from 0 to 15, got {code!r}")
    r2_nominal = _positive("ladder_r2", "r2_nominal", r2_nominal)
    reach_down = _positive("ladder_r2", "reach_down", reach_down)
    reach_up = _positive("ladder_r2", "reach_up", reach_up)
    if reach_down >= 1:
        raise ValueError(f"ladder_r2.reach_down must be below 1, got {reach_down!r}")

    if code < NOMINAL_CODE:
        ratio = (1 - reach_down) ** ((NOMINAL_CODE - code) / NOMINAL_CODE)
    else:
        ratio = (1 + reach_up) ** ((code - NOMINAL_CODE) / (15 - NOMINAL_CODE))
    return r2_nominal / ratio**2


# GROWTH-RATE BUDGET

BUDGET_CASES = [
    ("ideal_7to8", Otra(), 128e3),
    ("ideal_7to10", Otra(), 160e3),
    ("r0_10M_7to8", Otra(r0=10e6), 128e3),
    ("rin_2k_7to8", Otra(rin=2e3), 128e3),
    ("r0_10M_rin_2k_7to8", Otra(r0=10e6, rin=2e3), 128e3),
    ("r0_30M_rin_1k_7to10", Otra(r0=30e6, rin=1e3), 160e3),
    ("r0_30M_rin_1k_cp_60f_7to10", Otra(r0=30e6, rin=1e3, cp=60e-15), 160e3),
    ("r0_30M_rin_1k_cp_60f_pole_50M_7to10", Otra(r0=30e6, rin=1e3, cp=60e-15, pole_hz=50e6), 160e3),
]
BUDGET_CODES = (0, 8, 15)


def budget():
    lines = []
    for name, otra, r5 in BUDGET_CASES:
        for code in BUDGET_CODES:
            sigma, frequency = oscillation(loop_poles(Elements(r2=ladder_r2(code), r5=r5), otra))
            lines.append(f"{name}.code{code}.sigma = {sigma:.3e} 1/s")
            lines.append(f"{name}.code{code}.f = {frequency / 1e3:.1f} kHz")

    # frequency steps of the ladder below and above the nominal code
    steps = [math.sqrt(ladder_r2(code) / ladder_r2(code + 1)) for code in range(15)]
    lines.append(f"ladder.step_below_nominal = {100 * (max(steps[:NOMINAL_CODE]) - 1):.2f} %")
    lines.append(f"ladder.step_above_nominal = {100 * (max(steps[NOMINAL_CODE:]) - 1):.2f} %")
    return lines


if __name__ == "__main__":
    print("\n".join(budget() + crossing_lines()))
