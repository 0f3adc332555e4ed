"""The transistor-level loop against dholp.osc.analysis: growth rate and frequency from the OTRA's
integrator figures, the V01 to V02 phase from its signed budget, and the supply current from the cells'."""

import argparse
import cmath
import math
import sys

from dholp.osc.analysis import Elements, Otra, loop_poles, oscillation

F_REFERENCE = 1e6  # Hz, where the integrator bench reads its figures
C_INTEGRATOR = 2e-12


def otra_model(error_pct, lead_deg, r0, frequency=F_REFERENCE, capacitance=C_INTEGRATOR):
    """The analysis's OTRA whose integrator has the given frequency error and lead at frequency.

    With Zt = 1/(s Cp (1 + s/wp)) the local loop is T = (C/Cp)/(1 + s/wp), and the integrator is the
    ideal one times 1/(1 + 1/T), so 1/T = (Cp/C)(1 + j f/fp) follows from the figures exactly. A lead
    or a fast integrator cannot come from this model.
    """
    ratio = (1 + error_pct / 100) * cmath.exp(1j * math.radians(lead_deg))
    inverse = 1 / ratio - 1
    if not (inverse.real > 0 and inverse.imag > 0):
        raise ValueError("the model needs a slow, lagging integrator, not %.4g %% and %.4g deg" % (error_pct, lead_deg))
    return Otra(r0=r0, cp=inverse.real * capacitance, pole_hz=frequency * inverse.real / inverse.imag)


def series_lead_deg(resistance, frequency=F_REFERENCE, capacitance=C_INTEGRATOR):
    return math.degrees(math.atan(2 * math.pi * frequency * resistance * capacitance))


def phase_error_deg(otra2_lead_deg, rz2, r2_lag_deg, distortion_deg=0.0):
    """V01 to V02 phase error by the signed budget: R2's own lag, less OTRA2's lead with Rz2, plus distortion.

    A lag makes V02 later than 90 deg behind V01, so it counts positive.
    """
    return r2_lag_deg - (otra2_lead_deg + series_lead_deg(rz2)) + distortion_deg


def supply_current_ua(otra_ua, bias_ua, limiter_ua, otra_bias_ua, limiter_bias_ua):
    """The oscillator's supply current from its cells' rows, each input's bias current counted once.

    otra_idd and bias_idd both hold the IBN currents that the bias generator sources into the OTRAs,
    and the limiter's own total holds the IBNL current that bias_idd holds too.
    """
    return 3 * otra_ua + bias_ua + limiter_ua - 3 * otra_bias_ua - limiter_bias_ua


def corner_elements(r2, r6, c1, c2):
    """The loop's elements at a corner from its R2, R6, C1 and C2: R1 and R3 to R5 keep their ratios to
    R6, as one ratio array draws them, and C3 is drawn as C1."""
    table = Elements()
    scale = r6 / table.r6
    return Elements(r1=table.r1 * scale, r2=r2, r3=table.r3 * scale, r4=table.r4 * scale, r5=table.r5 * scale,
                    r6=r6, c1=c1, c2=c2, c3=c1)


def loop_figures(elements, otras):
    """Growth rate and frequency of the loop with the mean of the integrators' models."""
    mean = lambda name: sum(getattr(otra, name) for otra in otras) / len(otras)
    otra = Otra(r0=min(otra.r0 for otra in otras), cp=mean("cp"), pole_hz=mean("pole_hz"))
    return oscillation(loop_poles(elements, otra))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.osc.crosscheck",
                                     description="Growth rate, frequency, phase error and supply current of the "
                                                 "oscillator by the analysis, from the cells' figures.")
    parser.add_argument("--r0", type=float, required=True, help="least R0 of the OTRA, in ohm")
    parser.add_argument("--integrator", nargs=2, type=float, action="append", required=True,
                        metavar=("ERROR_PCT", "LEAD_DEG"), help="each position's integrator figures, with its Rz")
    parser.add_argument("--elements", nargs=4, type=float, required=True, metavar=("R2", "R6", "C1", "C2"))
    parser.add_argument("--phase", nargs=3, type=float, metavar=("OTRA2_LEAD_DEG", "RZ2", "R2_LAG_DEG"))
    parser.add_argument("--current", nargs=5, type=float, metavar=("OTRA", "BIAS", "LIMITER", "IBN", "IBNL"))
    arguments = parser.parse_args(argv)
    try:
        r2, r6, c1, c2 = arguments.elements
        elements = corner_elements(r2, r6, c1, c2)
        otras = [otra_model(error, lead, arguments.r0) for error, lead in arguments.integrator]
        sigma, frequency = loop_figures(elements, otras)
    except ValueError as error:
        print("crosscheck: %s" % error, file=sys.stderr)
        return 2
    print("sigma_per_s = %.4g" % sigma)
    print("frequency_hz = %.6g" % frequency)
    if arguments.phase:
        print("phase_error_deg = %.4g" % phase_error_deg(*arguments.phase))
    if arguments.current:
        print("idd_ua = %.4g" % supply_current_ua(*arguments.current))
    return 0


if __name__ == "__main__":
    sys.exit(main())
