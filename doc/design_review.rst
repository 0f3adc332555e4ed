=============
Design review
=============

The first release of dholp is a 1 MHz three-OTRA quadrature oscillator with a 4-bit trim, and its plan was put through two design reviews before any of it was designed. The table holds every finding of the first review (rows 1 to 12) with the fix now in the plan, and the four cases of the second review (rows 13 to 16, its cases 1 to 4 in order). Rows 17 to 28 come from a review of the built primitives, checks and measurements and from a trial of the library as a new user would run it. All four cases hold for the plan. Their fixes are rules that the part in the last column must meet. Every number in the rows was recomputed for this table from the plan's values. The loop figures come from a linearised loop with R0 and Rin only, without Cp or a second pole.

The primitives are built, with their matching benches and layout checks, and so are the oscillator analysis, the measurement library, the behavioural worked example, and the OTRA, the bias generator and the VMID buffer at schematic level with their benches. Rows 29 to 33 are the five findings of the plan's second review, which judged the OTRA section after a transistor-level probe, in its order 2.1 to 2.5. Rows 34 to 37 come from the design of the bias generator. Rows 38 to 42 are the five findings of the plan's third review, which judged its large-signal and series-lead parts after a closed-loop probe of the first OTRA cell in the oscillator, in its order 3.1 to 3.5 (Design review of the oscillator plan, Third round: large signal and the series lead element). Their figures are the review's own. Row 43 weighs the OTRA's mismatch samples against the oscillator, worked by hand from the otra_mc figures. Rows 44 to 48 come from the assembly of the oscillator at schematic level with its limiter and benches (Oscillator), and rows 49 to 51 from its mismatch samples. The rows that need the trim ladder, the oscillator's layout or the OTRA's new input stage name that part and say that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - OTRA losses eat the start-up margin. At R4:R5 = 7:8 the ideal loop grows at σ = 1.34 × 10⁵ s⁻¹, but R0 = 10 MΩ and Rin = 2 kΩ leave about 1.5 × 10³ s⁻¹ at tt, code 8. Each lossless integrator loses 1/(2R0C) = 2.5 × 10⁴ s⁻¹, and nothing is left for the corners.
     - high
     - R4:R5 = 7:10, R0 ≥ 30 MΩ at every corner and Rin ≤ 1 kΩ, which gives 2.4 × 10⁵ s⁻¹ at code 8. The start-up budget is σ ≥ 1.0 × 10⁵ s⁻¹ at every code, corner and crossing.
     - σ at codes 0 and 8 with the OTRA model in tests/test_analysis.py, and the budget table of doc/oscillator_analysis.rst. The growth rate of the linear loop in ngspice at 7:8 and 7:10 against the analysis, within 15%, in tests/test_analysis.py. spec:startup at the slow corner (Oscillator, Figures), and the growth run of the osc_growth bench against the analysis (Oscillator, Cross-checks).
   * - 2
     - An OTRA can oscillate by itself as an integrator. Above a few MHz the local loop through the 2 pF feedback capacitor has a gain of C/Cp (100 at Cp = 20 fF), and Rin with the OTRA's own poles can move it into the right half plane at hundreds of MHz.
     - high
     - A stability row in the OTRA table asks for a phase margin of at least 60° at every corner. The Cp that stability needs enters the frequency plan, and the trim ladder is centred with it.
     - otra_pm, otra_gm and otra_peak at tt, slow and fast and at four loads (benches/otra/otra_loop.sp, on the OTRA schematic). The step response was run outside the benches for each attempt of doc/otra.rst (Attempts).
   * - 3
     - Trim reach down has almost no margin. Series resistance at the p input of OTRA2 (switch and input, Rx) adds to every tap and compresses the reach. A ladder that reaches 30.2% down when ideal reaches 29.8% with Rx = 2 kΩ.
     - high
     - Taps are placed at R2(k) − Rx with Rx at its largest corner, and the switches are at least 10 µm wide. Reach is at least 33% each way at tt and 31% at every corner, with end steps up to 7%.
     - spec:trim_down and spec:trim_up at every corner, with the oscillator and its trim ladder (not built yet).
   * - 4
     - Taps rounded to whole rppd units give uneven steps. In a geometric ladder with 33% reach, 16 kΩ units make taps coincide and one step reach 15.5%, and even 2 kΩ units leave a step of 4.9% across codes 2 to 14.
     - medium
     - Segment lengths are computed per tap in a string of their own, so rounding is on the 5 nm grid. Steps stay at or below 4.6% across codes 2 to 14.
     - Ladder generator test over codes 2 to 14 at both extremes of Rx, and spec:freq_trimmed, with the oscillator and its trim ladder (not built yet).
   * - 5
     - A diode limiter sets the amplitude by the threshold voltage, which moves with process and temperature, and an nmos pair in the substrate conducts on one side only through body effect. V01 is about 1.5 times V02 at code 0, so any V02 above 0.6 V peak drives V01 past VMID ± 0.9 V.
     - high
     - The limiter threshold comes from a reference, by a replica-biased clamp or by an amplitude loop with a MOS resistor beside R5. The target is 0.5 V peak at V02 within ±15%.
     - limiter_amplitude from the osc bench at tt, slow and fast and the settled amplitude of every saved state (Oscillator, Figures). The crossing study holds the limiter's latch bench; the osc bench is not run at the crossings, which have no saved states.
   * - 6
     - A short run from a guessed initial condition measures a frequency that still moves. The growing ideal 7:8 loop has its poles at 1016 kHz against 994.7 kHz settled (2.2%), and a decaying loop, as with R4 and R5 swapped, still gives clean figures over twenty cycles.
     - medium
     - Figures are taken only where the envelope changes by less than 0.1% per cycle, and every run starts from the saved settled state of its corner. A figure fails on an unsettled or decaying envelope.
     - Growing and decaying sines, and amplitude steps of 0.09% to 0.19% across the cycle, in tests/test_measure.py. The osc bench starts from the saved states of benches/osc/states and prints nan where the envelope has not settled. The r4_r5_swap fault on spec:startup (signoff run of the oscillator's configuration).
   * - 7
     - Start-up to 90% of the final amplitude passes a loop that hardly runs. A weak loop at ff and 125 °C settles near zero and reaches 90% of that at once.
     - medium
     - The settled amplitude must be at least 0.3 V. Below it the bench prints the window length, which is longer than the 200 µs limit.
     - Amplitude floor cases in tests/test_measure.py. spec:startup, whose starts are judged against the saved state's amplitude and must end within 5% of it, and the r4_r5_swap fault, at tt, slow and fast.
   * - 8
     - Opened at V01 into R2, the broken loop has no usable 0° crossing, because the two integrators give a nearly flat phase around f.
     - medium
     - The loop is opened at V03 into R1, and V03 is loaded with a replica of the p input of OTRA1.
     - spec:loop_crossing at tt in the loop bench, which cuts the loop from the netlist under test (tests/test_osc_benches.py). It finds no crossing today (row 47).
   * - 9
     - The phase budget had wrong terms. The lead of the OTRA2 input resistance in series with C2 was missing (1.44° at 2 kΩ, 0.72° at 1 kΩ), the pole term was overstated and the capacitance along R2 understated. The sum closed only because the errors cancelled.
     - low
     - A signed budget at codes 3 and 13, with at most 100 fF along R2 up to the tap of code 3.
     - spec:phase_error at the nominal code at tt, slow and fast (missed, signoff/pending), and the signed budget against the settled run (Oscillator, Cross-checks). Codes 3 and 13 come with the trim ladder (not built yet). One comparison of the V01 to V02 phase of the analysis with a simulation, which the analysis code does not compute yet.
   * - 10
     - Halving C2 can be trimmed out at tt. The frequency rises by √2 to 1.407 MHz, and 30% of reach down brings it back to 0.985 MHz, inside 970 to 1030 kHz.
     - low
     - The fault runs at every corner and is caught at the fast corner. Reach down stays below 38%, and at 38% the fault escapes the trim only while the fast corner runs above 1.175 MHz at code 8.
     - c2_halved fault at every corner, with the oscillator layout (not built yet).
   * - 11
     - The GDS fix-up step may be redundant, because Magic on our machines was expected to write EXTBlock over rppd and rhigh and nSD over rhigh.
     - low
     - The layer test failed. Magic here writes neither layer, and LVS then finds no resistor, so ``dholp.gdsfix`` adds both after Magic streams the GDS.
     - Layer test on every resistor cell after the fix-up, and a test that Magic alone still leaves the layers out (tests/test_layout.py).
   * - 12
     - The mismatch samples could overrun the CI time if each ran the trim search.
     - low
     - Mismatch samples run the nominal code only, with no trim search.
     - CI time recorded in the sign-off report, with the mismatch samples (not built yet).
   * - 13
     - The limiter can hold all three outputs at a rail. From V01, V02 and V03 at the positive rail (1.5 V above VMID at 3.0 V), OTRA2 keeps V02 high, and V03 stays high once the limiter passes more than 1.5 V × (g3 + g4 − g5) = 22.8 µA. A clamp that conducts from about 0.5 V, or an amplitude loop with its MOS resistor fully on, passes that much. OTRA1 then sees V03/R1 − V02/R6 > 0 because V02 carries the heavier load and sits lower, and the loop stays at DC. The only start-up run is a 1 µs ramp, which never starts from that state.
     - high
     - Limiter current below half of V02 × (g3g6/g1 + g4 − g5) for every V02 up to the rails, which is 11.4 µA at 1.5 V. A MOS resistor fully on must therefore stay below 7.6 µS (above 132 kΩ), while it must reach 2.68 µS to cancel g4 − g5. Start-up also runs from both all-rail states and from a slow supply ramp.
     - limiter_latch at tt, slow, fast and the four crossings, and spec:startup from both all-rail states, a 1 µs and a 1 ms ramp at tt, slow and fast.
   * - 14
     - Cp has no limit, yet spec:loop_crossing allows only about 60 fF. Each integrator acts as C + Cp, so with Cp = 0.2 pF the loop crosses 9.1% below 1/(2π√(R2R6C1C2)). Recentring R2 to 1.0 MHz raises the formula to 1.10 MHz and keeps the 9.1% against a limit of 3%, which is reached at Cp = 62 fF. At Cp = 60 fF and Rin = 1 kΩ the local loop crosses near 2.65 GHz, where the OTRA must still keep 60° of margin.
     - high
     - Cp ≤ 60 fF in the OTRA table, checked together with the stability row at every corner. If the margin runs short, a resistor in series with C1 and C2 can help, with its lead cancelled by capacitance along the input resistors.
     - otra_int_error at tt, slow and fast, whose 3.2% to 4.9% on the bias generator is 64 fF to 97 fF of in-circuit Cp and misses (signoff/pending, and ``signoff sim`` of otra_int at commit 541b048). spec:loop_crossing at tt in the loop bench, which finds no crossing (row 47).
   * - 15
     - No output load is defined, and the stability row counts only the 2 pF feedback capacitor and the 80 kΩ loads, while V01 and V02 drive the next block as clocks. With Rin = 1 kΩ and Cp = 0.2 pF the local loop crosses near 796 MHz. An output resistance of 500 Ω with 0.5 pF adds a pole at 637 MHz and 51° of lag at the crossover, or about 40° when the 1 kΩ seen through the feedback capacitor is counted. Most of the 60° margin is gone in the receiver.
     - high
     - A maximum load capacitance on V01, V02 and V03 in the Ports table, connected in the stability bench and in every oscillator bench.
     - Every OTRA bench loads OUT with 0.5 pF beside each position's resistor (benches/otra/positions.inc), and every oscillator bench loads V01, V02 and V03 with 0.5 pF each (dholp.osc.benches).
   * - 16
     - The end-point supply slope hides a steep part of the range. With 990 kHz at 3.0 V and 1000 kHz at 3.3 V and 3.6 V, the end-point slope is 1.67 %/V and passes 2 %/V, while the slope from 3.0 V to 3.3 V is 3.33 %/V. A frequency that peaks at 3.3 V with equal ends gives 0 %/V whatever the height of the peak.
     - medium
     - The frequency is also measured at 3.3 V, and the larger magnitude of the 3.0 to 3.3 V and 3.3 to 3.6 V slopes is printed.
     - Supply sensitivity cases in tests/test_measure.py, with the steep half in both orders and a peak at 3.3 V. spec:supply_sensitivity from the osc bench's runs at 3.0 V, 3.3 V and 3.6 V at tt, slow and fast.
   * - 17
     - The oscillator's configuration listed the ring fault of the primitives, so its faults check passed on nothing of its own.
     - low
     - The entry is removed. Each fault is listed with the part that it tests, and the oscillator's four faults stay on signoff/pending until their parts exist.
     - ``signoff run signoff/otra_quad_osc.toml`` reports no fault, and the dholp:fault rows of signoff/pending.
   * - 18
     - The LU.b and wide-line checks passed a GDS that held none of the layers they read, such as Metal1 alone.
     - medium
     - Each check fails such a file and names the missing layers with their GDS numbers, and any shapes it found on other datatypes.
     - Cases ``m1e_pin_only``, ``lub_activ_pin``, ``tm1_only`` and every case of the other check in tests/test_rule_checks.py.
   * - 19
     - The ring check passed an n ring around nmos gates, an n ring whose NWell did not enclose its taps, and a corner without contacts, and gave only a length for a band short of Metal1.
     - medium
     - The innermost ring around each device must suit it, the NWell must enclose an n ring by NW.e or NW.e1, each corner must carry the rows of one side, and a bare piece of band is given as length by width.
     - The cases ``n_ring_nmos`` to ``corner_bottom_rows`` in tests/test_ring_check.py.
   * - 20
     - A matching figure read as the 3σ of one ratio, while each sample gives the signed worst of several parts.
     - low
     - The benches and doc/primitives.rst say what the figure is, and ``benches/primitives/part_stats.py`` prints every part's own mean and σ after the sign-off run.
     - tests/test_part_stats.py, and ``make signoff``.
   * - 21
     - σ = 1.5 × 10³ s⁻¹ at 7:8 was held only to the analysis's own output.
     - medium
     - The linear loop runs in ngspice, and its growth rate is read from the envelope.
     - tests/test_analysis.py at 7:8 and 7:10, within 15% of the analysis (0.1% apart in the run that doc/oscillator_analysis.rst names).
   * - 22
     - The settled-envelope test compared one amplitude a cycle, so a step of 0.15% to 0.19% placed mid-cycle read as two half steps and passed the 0.1% rule.
     - medium
     - Amplitudes are taken every half cycle and compared with the one a cycle later, so a step shows in full wherever it lies. A step within the first or last half cycle of a record shows only in part.
     - Steps of 0.09% to 0.19%, up and down, across the cycle in tests/test_measure.py.
   * - 23
     - The differential pair's D1 and D2 buses differed in length and crossings. Magic's extraction gave D1 2.30 fF against D2 1.02 fF on npair_w2l1 at commit b768236 (doc/primitives.rst, Differential pair).
     - medium
     - Tracks S, D1, D2, S above the row and supply, G1, G2, supply below it, every stub crossing every track of its side, and supply fences between the fingers. Each net now carries about twice the wiring capacitance.
     - tests/test_pair_wiring.py holds D1 to D2 and G1 to G2 within 2% on every reference pair and one odd size, and catches two unequal pairs.
   * - 24
     - ``CapArray(side=11.45, capacitors=[("C1", 6), ("C2", 8)], rows=2)`` failed TM1.a at two places, because a tab centred on an off-grid quarter of the side was snapped on both edges to 1.635 µm.
     - medium
     - Tab centres and line positions are snapped before the edges are drawn.
     - The width test of tests/test_arrays.py over 58 sides, and the size list of designs/primitives/sizes.py under ``signoff run signoff/primitives.toml``.
   * - 25
     - The resistor_ratio row is met by 0.0001 %. With the oscillator's parts (R4:R5, R1:R6, R3:R6) the 30-sample figure reads 0.29989 % against 0.3 % (``make signoff``, tt, commit d3d2588), and 200 samples give 0.279 % (``signoff sim signoff/primitives.toml resarray_mc --samples 200``, same commit). A relayout of osc_rarray reorders the extracted segments and redraws every sample.
     - medium
     - None in the layout. The unit area is set against the body capacitance, about 29 fF a unit, which lags the currents into the OTRA inputs, and halving σ would quadruple it. The oscillator's benches will decide whether the capacitance or the ratio needs the margin.
     - resistor_ratio under ``signoff run signoff/primitives.toml``, and the 200-sample run that doc/primitives.rst names.
   * - 26
     - ``ResistorArray`` took counts whose centroids can't coincide (3:5 leaves them 0.27 pitch apart) without a word, while ``Mirror`` refused any second odd count, and a common 1:1:1:1 mirror was refused with no way out.
     - low
     - One rule for both: every centroid must lie less than half a pitch from the row centre, a refusal names the offsets and the units or counts that would pass (``units=2`` gives ABCDDCBA), and the netlist header gives every offset. osc_rarray keeps its order, with offsets up to 0.30 pitch.
     - tests/test_arrangement.py and tests/test_templates.py, and size_rhigh_3to5 and size_pmirror_quad in designs/primitives/sizes.py under ``signoff run signoff/primitives.toml``.
   * - 27
     - The unit finger refused L = 0.45 µm without a reason, and sizes between the 10 nm steps of the kit's generators were drawn larger than their netlists. ``Mirror("rm10", "pmos", w=0.305, l=2.615, ratios=[2, 2], arrangement="interdigitated", dummies=2)`` failed LVS, and osc_rarray's 123.545 µm segments were drawn 123.55 µm long.
     - medium
     - Least L is the kit's (0.45 µm nmos, 0.4 µm pmos), least w is 0.3 µm, and every device size, segment and MIM side goes in 10 nm steps. osc_rarray is drawn at 123.55 µm. Each refusal gives its reason.
     - tests/test_parameters.py, tests/test_layout.py and tests/test_arrays.py, and the least sizes in designs/primitives/sizes.py under ``signoff run signoff/primitives.toml``.
   * - 28
     - ``python -m dholp.build`` showed a traceback for a refused size or a failed cell, and wrote its build folder before it knew that Magic was missing.
     - low
     - It looks for the kit and Magic first, and prints one line for each refused design or failed cell, with a non-zero exit.
     - tests/test_build.py.
   * - 29
     - Cp alone does not predict the integrator's error, and a phase margin alone hides the resonance of C2 with the inductive n input. A probe point had 62° of margin, 5 dB of gain margin and a closed-loop peak of 2.5.
     - high
     - The OTRA rows judge the OTRA as an integrator at each position's load: frequency error, lead, p to n gain, and phase margin with gain margin and peak. The gain margin is read on the unwrapped phase, so a loop that passes −180° with \|T\| above 1 fails even where its crossover shows a wide margin. In our first attempt (doc/otra.rst, Attempts) that was the only figure that showed the oscillation.
     - otra_int_error, otra_lead_low, otra_lead_high, otra_gain, otra_pm, otra_gm and otra_peak at tt, slow and fast (benches/otra/). The loop break against a two-pole loop worked by hand, 51.90° both, in tests/test_otra_benches.py.
   * - 30
     - The loop opened at V03 loses its 0° crossing unless the inner ring of OTRA1 and OTRA2 keeps a small net lead. The OTRA built here lags by 0.80° to 4.48° at 1 MHz (``signoff sim`` of otra_int at tt, slow and fast, commit 541b048).
     - high
     - Each integrator's phase is a lead of 0.4° to 0.7° in the OTRA table. The OTRA misses it, and the row stays open with its figures until an input cell holds \|T(1 MHz)\| near 100 with margin (doc/otra.rst, Local loop).
     - otra_lead_low and otra_lead_high at tt, slow and fast; otra_lead_low is on signoff/pending. The crossing window test is in tests/test_analysis.py, and spec:loop_crossing runs in the loop bench at tt (row 47).
   * - 31
     - The OTRA bench had no resistive load, while the integrator's error grows as the load falls. On the OTRA built here the error at tt is −0.77% with 178 kΩ and −3.63% with 33 kΩ (signoff run at e8d225f).
     - high
     - Each position is benched at its own load, 178 kΩ and 45.2 kΩ for OTRA1 at codes 0 and 15, 33 kΩ for OTRA2 and 40 kΩ for OTRA3, each with 0.5 pF. The ladder's taps must use OTRA1's error at each code.
     - otra_int and otra_loop at the four loads (benches/otra/positions.inc, held against ladder_r2 in tests/test_otra_benches.py). spec:trim_up, with the oscillator (not built yet).
   * - 32
     - The current budget was set at tt, but a constant-gm bias runs hot, and none of the three corners pairs ff with 125 °C.
     - medium
     - Every OTRA current row runs at −40 °C, 27 °C and 125 °C within each corner. On the bias generator, whose outputs move by at most 1.7% over temperature within a corner (row 34), the OTRA draws 83.9 µA to 97.2 µA over the nine points (signoff run at 2dfc82d).
     - otra_idd at nine points (doc/otra.rst, Figures). bias_least, bias_most and bias_idd at three temperatures within each corner (doc/bias.rst, Figures). osc_idd_temp at three temperatures within each corner (Oscillator, Figures).
   * - 33
     - The phase budget's f/fc term contradicted the stability row: 1° needs a crossover near 57 MHz, and stable OTRAs cross at 10 MHz to 30 MHz.
     - low
     - The budget takes the integrator's phase from the measured lead row instead of a formula. The OTRA built here crosses at 7.4 MHz to 14.6 MHz (``signoff sim`` of otra_loop at tt, slow and fast, commit 6b43dfb).
     - otra_lead_low and otra_lead_high; the Bode plot of doc/otra.rst. spec:phase_error, with the oscillator (not built yet).
   * - 34
     - A constant-gm reference with rppd, which the plan names, runs hot. Its current is 1/(µCox R²) and rppd hardly moves, so the current follows the mobility: in our exploratory runs of such a core at tt it drew 30% more at 125 °C and 19% less at −40 °C than at 27 °C, and 44% more at fast, 125 °C. The OTRA draws 38.2 µA for each µA of bias, so a 2.5 µA design reaches 138 µA there.
     - high
     - The bias generator is a threshold-referenced source, I = VGS/R, with its reference device at the density where VGS moves with temperature as rppd does. Its outputs move by at most 1.7% from −40 °C to 125 °C within a corner (signoff run at 2dfc82d). This replaces the plan's constant-gm or beta-multiplier reference (doc/bias.rst, Design).
     - bias_least and bias_most at three temperatures within each corner, otra_idd at nine points on the real bias.
   * - 35
     - The OTRA leaves the bias a narrow window. Above 2.62 µA an OTRA draws over 100 µA, and its inputs carry a 0.75 V swing only with more than 1.9 µA. rppd spreads by ±10% over the corners, and VGS follows it only in part, so the threshold-referenced source still gives +7.9% at fast and −6% at slow.
     - medium
     - The bias is centred at 2.37 µA, with the fast corner's spread and 5% to spare under 2.62 µA. The slow corner then gives 2.21 µA, which lowers the OTRA's margins there.
     - bias_least and bias_most; the OTRA rows on the real bias (doc/otra.rst, Figures).
   * - 36
     - The first start-up switch pulled the pmos gate line to VSS. That also pulls the follower's drain below its source, so the loop could not lift the top of R. At slow, −40 °C after a 1 µs ramp the source outputs sat at 25 µA and the sinks at zero for 14 µs.
     - medium
     - The switch runs from the pmos gate line into the top of R, beside the follower, so it lifts R and the loop together and its own pull-down turns it off.
     - bias_startup at every corner and at −40 °C, 27 °C and 125 °C within it, 1 at all nine points in ``signoff run signoff/otra_quad_osc.toml`` at commit bbe859b, where every output must also stay under 0.5 µA while its supply is under 0.2 V, and make crossings.
   * - 37
     - The bias current follows VGS/R, so the crossings that pair the process against the passives move it far. The slow process with best-case rppd gives 2.94 µA and the fast process with worst-case rppd 1.92 µA, against 2.36 µA at tt. An OTRA then draws about 112 µA, or carries a 0.75 V swing with almost no current to spare. None of the specification's corners holds these pairs.
     - medium
     - None yet. The three corners of the specification hold, and the crossings stay on signoff/pending. A reference voltage from a bandgap, or a weak-inversion ΔVGS mixed with this VGS, leaves only the ±10% of rppd, and a trim removes that too (doc/bias.rst, Crossings).
     - make crossings at commit 2dfc82d (bias_least and bias_most at ``ss_bcs_hot`` and ``ff_wcs_cold``).
   * - 38
     - A series lead resistor Rz with C1 and C2 breaks the growth-rate budget at the slow corner. Its lead ωRzC follows the absolute rppd × cap_cmim product at the trimmed frequency, which the trim does not put back (×1.235 at slow). With Rz1 = 7 kΩ, Rz2 = 3.5 kΩ and 1.0° of ring lead at tt, the slow ring leads 4.4° and σ falls to 3.6 × 10⁴ s⁻¹ against 1.0 × 10⁵ s⁻¹. If OTRA1 drifts as OTRA2 does, σ is negative and the loop never starts.
     - high
     - Rz is at most 1 kΩ, on an OTRA whose \|T\| keeps the lag small, or it is tapped with the trim code as Rz(k) ∝ √R2(k), so that ωRzC is a ratio of drawn resistors. The inner ring's net lead stays at most 3° at every corner and code, and the growth-rate budget counts about 5.5 × 10⁴ s⁻¹ per degree of it. Until \|T\| is raised, no Rz above 1 kΩ is drawn.
     - osc_ring_lead at tt and osc_ring_lead_most at every corner in the loop bench, and spec:startup (Oscillator, Figures). The ring lead at every code and the growth run at codes 2 and 14 come with the OTRA's new input stage and the trim ladder (not built yet).
   * - 39
     - The integrator phase row can't hold with a large Rz. Its drift over the corners alone moves OTRA1 by +1.2° and −1.0° and OTRA2 by +0.6° and −0.5° (7 kΩ and 3.5 kΩ), more than the 0.3° window of the row. With Rz2 = 3.5 kΩ on the first OTRA cell the V01 to V02 error reaches 2.75° at the slow corner, code 13, which leaves 0.25° of margin.
     - high
     - As row 38. \|T\| is raised first, and Rz serves only as a small trim or is tapped with the code. The row's window of 0.4° to 0.7° is unchanged.
     - otra_lead_low and otra_lead_high with Rz in the integrator bench at tt, slow and fast, with the OTRA's new input stage (not built yet). Without Rz today, otra_lead_low misses (signoff/pending). spec:phase_error at the nominal code (missed, signoff/pending), and at codes 3 and 13 with the trim ladder (not built yet).
   * - 40
     - The input range was set at typical rppd, and the latch rule had no figure. At the fast corner (3.6 V, rppd at 0.891 of typical) OTRA2's p input sees 44.9 µA and OTRA3's n input 43.3 µA, over the 40 µA first written. An all-rail state is stable once the limiter's conductance exceeds g3 g6/g1 + g4 − g5, which is 15.2 µS, 13.5 µS and 17.0 µS at tt, slow and fast, and the probe's limiter of 121 µS latched.
     - medium
     - The input range row asks for 50 µA of either sign into every input, held within 0.2 V of VMID with the transfer keeping its sign, at the position's load and every corner. The latch rule is the own row limiter_latch, the greatest ratio of the limiter's static current to (g3 g6/g1 + g4 − g5)\|V02 − VMID\| over a rail-to-rail DC sweep of V02 with any peak detector saturated, at most 0.5.
     - otra_range at every corner, with the OTRA's new input stage (not built yet). limiter_latch at tt, slow, fast and the four crossings, and the start-up runs from both all-rail states (Oscillator, Figures).
   * - 41
     - An OTRA of 90 µA to 97 µA would break the current row at 125 °C on a constant-gm bias. With the constant-gm probe's +48% at fast, 125 °C, three OTRAs sized near 95 µA at 27 °C draw 400 µA to 431 µA.
     - medium
     - None needed. The bias generator built is threshold-referenced (Bias generator, Design), and its outputs move by at most 1.7% over temperature within a corner (row 34). On it the OTRA draws at most 97.2 µA, at fast and 125 °C (``signoff sim`` of otra_dc at tt, slow and fast, commit 541b048, as in the signoff run at 2dfc82d).
     - otra_idd at three temperatures within each corner (OTRA, Figures), and bias_least, bias_most and bias_idd at the same points (rows 34 and 35). osc_idd_temp at three temperatures within each corner (Oscillator, Figures).
   * - 42
     - Resampling does not mend the settled test. On a constant sine with raw time steps of T/80 to T/20, half-cycle areas are off by −0.15% to −0.47% and change by up to 0.23% a cycle. Linear resampling to 200 points a cycle still reads 0.227%, so every settled figure would fail the 0.1% rule.
     - medium
     - The settled test fits a sine by least squares to the raw points of each half cycle, after the offset and harmonics 2 to 9 of the whole record are fitted and taken off, so uneven points do not bias it (Oscillator analysis, Settled envelope). Every bench that takes a settled figure caps ngspice's time step at 5 ns (T/200).
     - The uneven-time-point cases in tests/test_measure.py: a constant sine with steps of T/80 to T/20 and one at about 100 points a cycle with gaps of 8% read settled, a sine growing or decaying by 0.15% a cycle on the same points fails, and the limit, step, worst-step and distortion cases hold there too. A test holds every deck of the oscillator's configuration whose post takes a settled figure (otra_thd today), and the worked example, to the 5 ns cap.
   * - 43
     - OTRA mismatch costs trim reach and V01's headroom. Over 30 samples at tt the p to n gain has a σ of 8.22% and the input offset current one of 1.99 µA (otra_mc at commit 2dfc82d). A gain error g makes its integrator act as C/(1 + g), and f goes as 1/√(C1 C2), so OTRA1 or OTRA2 at 3σ (24.7%) moves f by +11.7% or −13.2%, about 12% of the 30% reach. With the ladder of ``ladder_r2`` the slow corner runs 19% low at code 8 and trims near code 13 (Design review of the oscillator plan, Second round), so code 15 reaches 1.077 MHz, and 13.2% less leaves it near 935 kHz, under the 970 kHz of freq_trimmed. The fast corner runs 24.7% high and trims near code 3, and a part 11.7% faster still trims, between codes 1 and 2. OTRA2's offset current flows in R2, so V01 moves by Ios R2, 0.16 V per σ at code 8 and 0.35 V at code 0, where V01 swings 0.75 V and has 0.15 V left within VMID ± 0.9 V. The offsets of OTRA1 and OTRA3 move V02 and V03 by 0.13 V to 0.16 V per σ through the 80 kΩ resistors.
     - high
     - The shunt and copy pairs, which set the p to n gain and the offset, are sized by the area law, six fingers of 0.34 µm by 0.7 µm a side, which gives σ of 4.3% and 0.90 µA (OTRA, Mismatch). The offsets of OTRA1 and OTRA3 also move V02's DC level onto the limiter's threshold, which the detector read as amplitude while it was referred to VMID, so some mismatch samples stopped. The detector is now referred to V02's own mean (row 49). The reach rows, measured against code 8, do not show the gain's loss.
     - otra_gain_sigma and otra_ios_sigma, stretch, 30 samples at tt, both missed (signoff/pending). The osc_mc rows run the oscillator's own mismatch samples at tt, slow and fast and print V02's DC level in each (Oscillator, Mismatch). The frequency under mismatch at the nominal code is not run yet.
   * - 44
     - Every start of the oscillator first falls into a clipped state. V02 swings from near the low rail to about 0.85 V above VMID, because C2 and the resistors ask more of OTRA2's n input and OTRA3's inputs than their class-A sources of 12.5 µA give, and the inputs leave VMID. The start-up figure is reached inside it, within 2 µs of every start.
     - high
     - The limiter has an attack pair at 1.3 times the target, which pulls its hold node down with 4.7 µA, and the loop stays within 5% of its settled amplitude 0.7 µs to 82 µs after each start at tt, slow and fast. The OTRA's new input stage, whose inputs carry 50 µA, removes the state. Until then the start-up bench prints each start's time to stay within 5% beside the specification's figure, and a start that ends outside 5% of the settled amplitude counts as never started.
     - spec:startup and the settle figures of the start-up bench at tt, slow and fast (Oscillator, Figures), and otra_range with the OTRA's new input stage (not built yet).
   * - 45
     - A MOS resistor of 1 µm beside R5 cannot hold the slow corner. The ring's lag there adds about 3 × 10⁵ s⁻¹ of growth, which needs about 5.3 µS from the limiter, and the 1 µm device with R_s reached about 4.7 µS, so a run from a 1 µs ramp still swung between 0.6 V and 0.8 V after 200 µs.
     - high
     - The MOS resistor is 3 µm wide, so that R_s sets the limiter's largest conductance. The latch bound still holds with 0.057 to spare at the fast corner.
     - limiter_latch at tt, slow and fast (0.443 at most, fast), and the settled state of every corner, supply and temperature in benches/osc/states, each written only once its envelope changes by less than 0.1% a cycle.
   * - 46
     - The oscillator's DC operating point does not converge in ngspice at tt or fast, with gmin and source stepping or with the outputs guessed at mid-rail, so no bench can start from it.
     - medium
     - The settled run starts from saved states, the start-up runs from a ramp or an all-rail .ic, and the growth run from the last point of a run whose hold node is clamped to 0 V, which damps the loop to rest.
     - The osc, startup and osc_growth benches (Oscillator, Benches), and tests/test_osc_benches.py for the states.
   * - 47
     - The broken loop has no 0° crossing at tt with the present OTRA and 1 kΩ of Rz with C1 and C2. The inner ring's net lead is −3.86°, a lag, so the phase passes through 180° near f.
     - high
     - None in this part. Rz stays at 1 kΩ until the OTRA's |T| is raised (row 38). spec:loop_crossing prints 20%, the band's half-width, and osc_ring_lead and osc_ring_lead_most stay on signoff/pending with their figures.
     - The loop bench at tt, slow and fast, and the crossing tests of tests/test_analysis.py and tests/test_measure_crossing.py.
   * - 48
     - At the slow corner the oscillator runs about 22% low at the nominal code, 780 kHz, because rppd and cap_cmim at their worst case lengthen every RC by about 1.235 and the slow OTRA lags most.
     - medium
     - None in this part. The trim ladder must reach it: 30% of reach down from code 8 and the corners' spread are the trim issue's to place, with OTRA1's error at each code.
     - The osc bench's frequency at tt, slow and fast (Oscillator, Figures), and spec:trim_down, trim_up and freq_trimmed with the trim ladder (not built yet).
   * - 49
     - OTRA offset currents move V02's DC level onto the limiter's fixed threshold, so mismatch samples stop or clip.
     - high
     - Larger shunt pairs, the detector referred to V02's mean, one more output unit.
     - osc_mc rows at tt, slow and fast.
   * - 50
     - With the extracted R and C arrays, mismatch samples lock in the clipped state: the wound-down output gate delays each return from V02's ceiling.
     - high
     - Anti-windup clamp on each OTRA's output gate; osc_mc runs the extracted arrays.
     - osc_mc rows at tt, slow and fast.
   * - 51
     - The anti-windup clamp conducts within the normal swing and flattens V02's top: fast mismatch sample 6 gives 11.6% THD.
     - high
     - Open: a replica-comparator clamp fixed it but missed otra_peak and the fast start-up, and was reverted.
     - osc_mc_thd_fast.
