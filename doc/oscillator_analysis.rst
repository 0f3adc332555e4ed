===================
Oscillator analysis
===================

The oscillator is the three-OTRA loop of Section 3.3 of "Implementation of Third Order Quadrature Sinusoidal Oscillator Employing OTRAs". Two lossless integrators (OTRA1 and OTRA2) and one lossy integrator (OTRA3) close the loop, and the difference of g4 and g5 at OTRA3 sets whether the oscillation grows or decays. ``dholp.osc.analysis`` derives everything below from the three KCL equations with sympy, and its tests in ``tests/test_analysis.py`` hold each closed form against numerical roots.

Ideal loop
==========

Each OTRA holds both inputs at a virtual ground and integrates the difference of its input currents.

.. list-table::
   :header-rows: 1

   * - OTRA
     - KCL at its inputs
   * - 1
     - s C1 V01 = g1 V03 − g6 V02
   * - 2
     - s C2 V02 = g2 V01
   * - 3
     - s C3 V03 = (g5 − g4) V02 − g3 V03

The determinant of the system gives the characteristic equation

    s³ C1 C2 C3 + s² g3 C1 C2 + s g2 g6 C3 + g2 g3 g6 + g1 g2 (g4 − g5) = 0,

which is equation 3.4. Putting s = jω and eliminating ω from the real and imaginary parts leaves g4 = g5 as the condition of oscillation, and the frequency is then f = 1/(2π√(R2 R6 C1 C2)). For equal elements (g1 = g2 = g3 = g6 = g and C1 = C2 = C3 = C) the complex pair moves off the jω axis at the rate

    σ = (g4 − g5) / (4C)

to first order, so the oscillation grows when R5 > R4. The tests check that the roots at g4 = g5 lie on the jω axis at exactly 2πf for unequal element sets, and that the first-order σ is within 5% of the exact root at small g4 − g5.

Finite transresistance
======================

Section 3.4 of the same document replaces the ideal OTRA by Rm = 1/(sCp). Deriving equations 3.12 to 3.14 afresh gives the ideal loop with every C replaced by C + Cp:

    s³ (C1 + Cp)(C2 + Cp)(C3 + Cp) + s² g3 (C1 + Cp)(C2 + Cp) + s g2 g6 (C3 + Cp) + g2 g3 g6 + g1 g2 (g4 − g5) = 0.

The condition is still g4 = g5, and the frequency is 1/(2π√(R2 R6 (C1 + Cp)(C2 + Cp))). One printed term does not follow, and the same slip runs through all three printed equations.

.. list-table::
   :header-rows: 1

   * - equation
     - part
     - printed
     - derived
   * - 3.15
     - s² coefficient
     - g3 C3 Cp
     - g3 C2 Cp
   * - 3.16
     - first factor
     - g3 C3 Cp
     - g3 C2 Cp
   * - 3.17
     - denominator
     - g3 C3 Cp
     - g3 C2 Cp

With that term corrected the printed equations equal the derived ones. As printed, 3.16 reduces to g4 = g5 only when C2 = C3. ``section_3_4_slips()`` returns this table, and a test asserts it.

Loop with the OTRA model
========================

The numerical loop (``loop_poles``) gives every OTRA the same model: each input sits at Rin times its current, and the output is Zt(s)(Ip − In) with

    Zt(s) = R0 / ((1 + s R0 Cp)(1 + s / ωp))

and no output resistance. ``oscillation`` returns the growth rate and frequency of the complex pair with the largest real part. R2 at a trim code comes from ``ladder_r2``, which spaces the 16 codes evenly in log frequency between 33% down at code 0 and 33% up at code 15, with code 8 at 80 kΩ.

``ladder_r2`` stands in for the trim ladder, which is not designed yet. Its even spacing gives steps of 5.13% below code 8 and 4.16% above (``python -m dholp.osc.analysis`` at commit f52c774), so the ladder itself must place its taps closer inside codes 2 to 14 (at most 4.6%) and let the end steps grow.

Growth-rate budget
==================

The figures come from ``python -m dholp.osc.analysis`` at commit f52c774, with C1 = C2 = C3 = 2 pF and R1 = R3 = R6 = 80 kΩ. σ is in 10⁵ s⁻¹ and f in kHz.

.. list-table::
   :header-rows: 1

   * - case
     - R4:R5
     - σ, code 0
     - σ, code 8
     - σ, code 15
     - f, code 8
   * - ideal OTRA
     - 7:8
     - 0.833
     - 1.337
     - 1.713
     - 1016.4
   * - ideal OTRA
     - 7:10
     - 1.909
     - 3.038
     - 3.904
     - 1045.3
   * - R0 = 10 MΩ, Rin = 2 kΩ
     - 7:8
     - −0.058
     - 0.015
     - −0.174
     - 997.3
   * - R0 = 30 MΩ, Rin = 1 kΩ
     - 7:10
     - 1.514
     - 2.403
     - 2.955
     - 1037.2
   * - as above, Cp = 60 fF
     - 7:10
     - 1.485
     - 2.365
     - 2.925
     - 1006.7
   * - as above, pole at 50 MHz
     - 7:10
     - 1.503
     - 2.403
     - 2.989
     - 1006.7

The plan's start-up budget asks for σ ≥ 1.0 × 10⁵ s⁻¹ at every code. The OTRA targets (R0 ≥ 30 MΩ, Rin ≤ 1 kΩ) meet it with at least 1.49 × 10⁵ s⁻¹ at code 0, Cp of 60 fF included. At 7:8 with R0 = 10 MΩ and Rin = 2 kΩ the loop grows at 1.5 × 10³ s⁻¹ at code 8 and decays at codes 0 and 15, which is why the design moved to 7:10.

Some of the plan's estimates differ from the exact roots:

- The ideal σ at 7:10 is 3.04 × 10⁵ s⁻¹ from the root. The 3.35 × 10⁵ s⁻¹ of the plan is the first-order figure.
- R0 = 10 MΩ alone costs 1/(R0 C) = 0.5 × 10⁵ s⁻¹ over the two lossless integrators (``r0_10M_7to8`` gives 0.837 against 1.337 × 10⁵ s⁻¹ at code 8), as the plan's 1/(2R0C) each predicts.
- The plan's estimate of ω²C Rin/2 for each integrator is about twice too pessimistic. At 7:8, code 8, Rin = 2 kΩ alone lowers σ from 1.34 to 0.52 × 10⁵ s⁻¹ (``rin_2k_7to8`` in the same run), a loss of 0.82 × 10⁵ s⁻¹ against 1.6 × 10⁵ s⁻¹ estimated.
- Cp = 60 fF lowers f by 2.9% at code 8, close to Cp/C = 3%.

A growing loop runs fast. The ideal 7:8 pair sits at 1016 kHz against 994.7 kHz for the settled formula, which is why every figure of the oscillator is taken only on a settled envelope.

Growth rate in ngspice
======================

We check the growth rate of the analysis in ngspice at two points of the 2 pF loop at code 8 (R2 = 80 kΩ): R4:R5 = 7:8 with R0 = 10 MΩ and Rin = 2 kΩ, where the loop barely starts, and R4:R5 = 7:10 with the OTRA targets R0 = 30 MΩ and Rin = 1 kΩ. The decks ``benches/osc/growth_7to8.sp`` and ``benches/osc/growth_7to10.sp`` use the linear OTRA of ``benches/osc/otra_linear.inc``. It holds each input at Rin above ground, drives R0 with the difference of the input currents and buffers the result to the output with an ideal source. This is exactly the model of ``loop_poles`` with Cp = 0 and no pole, and the tests hold the element list of the include and the parameters of both decks to it.

Each run starts from a small charge on C2 (1 mV at 7:8, 10 µV at 7:10) and takes 100 time steps a cycle. V02 stays under 20 mV, so no limit is involved. The first 5 cycles are left out, which puts the real pole (−6.6 × 10⁶ s⁻¹ at 7:8, −6.9 × 10⁶ s⁻¹ at 7:10) more than 30 time constants behind. ``dholp.measure.growth`` then fits a line to the logarithm of the amplitude of every remaining whole cycle.

.. list-table::
   :header-rows: 1

   * - step of the growth measurement
     - rule
   * - cycles
     - rising crossings of the operating point (0 V here), with a hysteresis of a tenth of the least half swing over 20 equal parts of the record
   * - amplitude
     - half the peak-to-peak of each whole cycle, with the peaks refined by a parabola
   * - enough record
     - at least 20 whole cycles, over which ln(amplitude) changes by at least 0.5
   * - fails
     - a cycle more than 10% from the median length (a missed or extra crossing), or ln(amplitude) more than 1% of its change away from the line

.. list-table::
   :header-rows: 1

   * - figure
     - 7:8, R0 = 10 MΩ, Rin = 2 kΩ
     - 7:10, R0 = 30 MΩ, Rin = 1 kΩ
   * - analysis root, σ
     - 1.4865 × 10³ s⁻¹
     - 2.4026 × 10⁵ s⁻¹
   * - ngspice, σ
     - 1.4850 × 10³ s⁻¹ (−0.10%)
     - 2.4000 × 10⁵ s⁻¹ (−0.11%)
   * - analysis root, f
     - 997.30 kHz
     - 1037.17 kHz
   * - ngspice, f
     - 996.97 kHz (−0.03%)
     - 1036.80 kHz (−0.04%)
   * - whole cycles in the fit
     - 2008
     - 25
   * - peak of V02
     - 19.7 mV
     - 12.5 mV
   * - ngspice run time, one thread
     - 1.2 s
     - 0.1 s

These figures come from ``python -m dholp.osc.growth_check`` at commit de05a17 with ngspice-45. The linear model has no corner or temperature. The command exits non-zero if either growth rate is more than 15% from the root, and ``tests/test_analysis.py`` asserts the same.

Both differences come from the trapezoidal rule. At 100 steps a cycle it maps the pole pair to a growth rate low by (ωh/2)² = 0.10% and a frequency low by (ωh)²/12 = 0.03%.

Settled envelope
================

``dholp.measure`` calls an envelope settled when its amplitude changes by less than 0.1% per cycle. The amplitude is taken for every half cycle between crossings of the mean and compared with the one a cycle later. A step in amplitude lies inside one half cycle at most, so the half cycles on either side of it show the whole step wherever in the cycle it falls. One amplitude a cycle would split a step in mid-cycle into two changes of half its size, so a step of 0.19% would pass as 0.095%.

ngspice writes unevenly spaced time points, so each half cycle's amplitude is the sine at the record's frequency fitted by least squares to the raw samples inside it. A fit of a sine is exact on a sine wherever its points fall. A sum over the points of the piecewise-linear curve through them is not, and linear resampling rebuilds the same curve. The half-cycle areas that the test took before read a constant sine on such points as changing by a few tenths of a percent a cycle (Design review, row 42), so it would have read unsettled.

Before the half cycles are fitted, the offset and harmonics 2 to 9 are fitted over the whole cycles of the record and taken off. Over a half cycle a harmonic projects onto the fundamental by an amount that moves with the placement of the points, and an offset fitted inside a half cycle would let a step there read beyond both of its sides. The whole-record fit also carries a fundamental whose amplitude changes linearly, so that a growing or decaying sine does not leak into the offset. A half cycle needs at least 8 samples.

On the fixed draws of uneven points in ``tests/test_measure.py`` a constant sine reads below 0.001%, a sine growing by 0.15% a cycle reads within 0.002% of it, and a sine with 2% of second and 1.5% of third harmonic reads below 0.01%. Every bench that takes a settled figure caps ngspice's time step at 5 ns (T/200), and a test holds each such deck of the oscillator's configuration to it. A step within the first or last half cycle of the record shows only in part.

Worked example
==============

``benches/osc/worked_example.sp`` is the example of Section 3.5 with behavioural OTRAs (``benches/osc/otra_behavioural.inc``): C1 = C2 = C3 = 0.1 nF, R1 = R2 = R3 = R6 = 5 kΩ, R4 = 7 kΩ and R5 = 8 kΩ. The OTRA model is the one of the analysis, with R0 = 10 MΩ, Cp = 0.1 pF, Rin = 50 Ω and a pole at 100 MHz, and exponential clamps hold each gain node near ±2.2 V, so the outputs limit near the ±2.5 V supplies of the example. The run starts from 1 mV on V02, grows through the small-signal range and settles on the clamps.

``python -m dholp.osc.worked_example`` runs the deck and compares the small-signal phase with the analysis root of the same elements and OTRA model. The frequency and the growth rate come from ``dholp.measure.growth`` over the whole cycles of V02 whose envelope lies between 10 mV and 100 mV. The settled figures come from ``dholp.measure`` over the record after 0.4 ms. The command exits non-zero if the small-signal frequency is more than 0.5% or the growth rate more than 3% from the root, or if the envelope has not settled, and ``tests/test_worked_example.py`` asserts the same.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - analysis root, f
     - 322.496 kHz
   * - analysis root, σ
     - 3.0998 × 10⁴ s⁻¹
   * - small-signal phase, f (23 cycles)
     - 322.493 kHz (−0.001%)
   * - small-signal phase, σ
     - 3.0997 × 10⁴ s⁻¹ (−0.003%)
   * - settled f, by FFT and by zero crossings
     - 321.816 kHz
   * - settled f against the recomputed 318.3 kHz
     - +1.10%
   * - settled amplitude of V01 and V02
     - 2.25 V and 2.22 V peak
   * - V01 against V02, fundamental
     - 89.26°
   * - THD of V01 and V02
     - 1.24% and 0.32%
   * - published, equation 3.6
     - 318.47 kHz (printed only)
   * - published, simulated
     - 300 kHz (printed only)

These figures come from ``python -m dholp.osc.worked_example`` at commit de05a17. The behavioural model has no corner or temperature.

The small-signal root lies 1.3% above 318.3 kHz, because R5 > R4 makes the loop grow (σ/ω is 1.5%) and the OTRA model adds Rin, Cp and its pole. The settled frequency depends on how the clamps limit the two integrators, which the model does not claim to match, so it is reported and not judged. Our recomputed 318.3 kHz is the reference. The published 318.47 kHz and 300 kHz are printed beside it and never asserted.

Broken loop
===========

The loop bench opens the loop at V03 into R1. A test source drives R1 into OTRA1's p input, V03 is the return, and a replica of OTRA1's p input (R1 to a virtual ground) loads V03. The return is

    T = (g5 − g4) g1 g2 / ((Y1 Y2 + g2 g6)(g3 + Y3)),

where Y1 to Y3 are the integrators' feedback admittances, and closing the loop (T = 1) gives the characteristic equation above. With R5 > R4 the numerator is negative, and at code 8 the phase of g3 + Y3 is 45° at f, so T crosses 0° only where the inner ring's factor Y1 Y2 + g2 g6 reaches 135°. That factor is real for ideal integrators and jumps through 180° at f, so T has no crossing. A net lead φ in the ring turns it smoothly, and T crosses 0° near f(1 + φ/2). A net lag turns it the other way, and T passes 180° near f(1 − |φ|/2) instead.

``broken_loop`` gives T of this circuit with ideal OTRAs and an ``Integrator`` at each position, which holds a lead at f and a capacitance error. The lead is a resistor Rz in series with the capacitor, sized for the given lead at f, so it grows with frequency as the series lead element does. A lag is a negative Rz. ``broken_loop_crossing`` returns the 0° crossing nearest f within ±20% (``BAND_PCT``), or None. It follows the phase on a fine grid and splits every step that turns by more than 45° until it can be followed. A step that still turns by 180° at a width of 10⁻¹² of f is a pole on the axis and counts as a sign flip. At code 8:

.. list-table::
   :header-rows: 1

   * - OTRA1 and OTRA2
     - crossing against f
     - f(1 + φ/2)
   * - 0.2° of lead each (0.4° net)
     - +0.353%
     - +0.349%
   * - 0.5° of lead each (1.0° net)
     - +0.896%
     - +0.873%
   * - no lead
     - none
     -
   * - 0.2° of lag each
     - none
     -
   * - 1° of lead each, C1 and C2 2% below drawn
     - +3.922%
     - +3.82% (with +2.04% from the capacitors)

These figures come from ``python -m dholp.osc.analysis`` at commit 9fde831. The plan's +4.2% for the last case reads as 1° of lead in each of OTRA1 and OTRA2 and each of C1 and C2 2% below drawn. Doubling or halving the lead or the capacitance error, swapping the error's sign or putting it on one capacitor only puts the crossing more than 0.5 points from 4.2%, and swapping the lead's sign leaves no crossing, so ``tests/test_analysis.py`` holds the model to 4.2% within 0.5 points.

Crossing measurement
--------------------

``python3 -m dholp.measure.crossing FILE --elements R2 R6 C1 C2`` (or ``--formula-hz F``) reads the wrdata file of the loop bench's ``.ac`` sweep and prints the figures below. The file must hold T (column ``loop``), V01, V02 and the currents of three zero-volt sources, each counted into its OTRA input (``i(vir1)`` from R1 and ``i(vir6)`` from R6 into OTRA1, ``i(vir2)`` from R2 into OTRA2). ``--loop``, ``--v01``, ``--v02``, ``--i-r1``, ``--i-r6`` and ``--i-r2`` name other columns.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``crossing_hz``
     - the 0° crossing nearest the formula within ±20% of it, interpolated in log frequency
   * - ``formula_hz``
     - 1/(2π√(R2 R6 C1 C2)) of the drawn elements
   * - ``crossing_error_pct``
     - \|crossing_hz/formula_hz − 1\| × 100, the figure of ``loop_crossing``
   * - ``lead1_deg``
     - phase of V01/(I_R1 − I_R6) + 90° at formula_hz
   * - ``lead2_deg``
     - phase of V02/I_R2 + 90° at formula_hz
   * - ``ring_lead_deg``
     - the sum of the two

A step of more than 45° between neighbouring points can't tell a 0° crossing from a sign flip, so it is never read as a crossing, and a line names it. A passage through 180° is no crossing either. Without a crossing in the band the command prints ``crossing_hz = nan``, a ``crossing_error_pct`` of 20 and a line that says so, and exits with 1. A missing file or column, a garbled line, a frequency that does not rise, a sweep that does not span the band or has fewer than 20 points inside it, and a zero capacitor current exit with 2. The phase of a ring with 0.4° of net lead turns by 90° within 0.7% of f, about 19° for each step of ``.ac dec 1000`` (0.23%), so a much coarser sweep risks steps over 45° there.

``tests/cases/measure/crossing_rc.sp`` is an RC band-pass of 80 kΩ and 2 pF, whose phase falls through 0° at 1/(2πRC) = 994.718 kHz, with 1 kΩ and 2 kΩ in series with 2 pF in the places of OTRA1 and OTRA2. Given C2 = 2.1 pF for the formula (970.746 kHz), the command read 994.718 kHz, 2.4695% against 2.4695% by hand, and leads of 0.6989° and 1.3976° against atan(ωRzC) of 0.6989° and 1.3976°. These figures come from ``ngspice -b tests/cases/measure/crossing_rc.sp`` (ngspice-45, one thread) and ``python3 -m dholp.measure.crossing crossing_rc.data --elements 80e3 80e3 2e-12 2.1e-12`` at commit 9fde831.
