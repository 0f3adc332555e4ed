==========
Oscillator
==========

The oscillator is the loop of the plan's Oscillator section, built from our own cells at the nominal code. Three OTRAs integrate, the bias generator and the VMID buffer supply them, R1 and R3 to R6 come from the ratio array ``osc_rarray``, C1 to C3 from ``cap_array_3x2p``, and an amplitude limiter sits beside R5 at OTRA3's p input. R2 is a fixed rppd string at the value of the nominal code, so the trim ladder and its rows are left for later. The cell is ``otra_quad_osc`` in ``views/otra_quad_osc.spice``, written by ``python -m dholp.cells.osc``, and the limiter is ``limiter`` in ``views/limiter.spice``, written by ``python -m dholp.cells.limiter``. Each prints its sizes with the equations behind them through its ``sizes`` command. Both are drawn at schematic level only.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - V01
     - quadrature output, leads V02 by 90°
   * - V02
     - quadrature output
   * - V03
     - lossy-integrator output, for test
   * - VDD, VSS
     - supply, 3.0 V to 3.6 V

The TRIM[3:0] ports of the plan come with the trim ladder.

Circuit
=======

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - connection
   * - ``Xotra1`` to ``Xotra3``
     - ``otra``
     - inputs INP1 and INN1 with output V01, INP2 and INN2 with V02, INP3 and INN3 with V03
   * - ``Xbias``
     - ``bias``
     - IBN1 to IBN3 and IBP1 to IBP3 to the OTRAs, IBNL and IBPL to the limiter, IBNV to the buffer
   * - ``Xvmid``
     - ``vmid_buffer``
     - VMID to every OTRA and the limiter
   * - ``Xr``
     - ``osc_rarray``
     - R1 V03 to INP1, R3 V03 to INN3, R4 V02 to INN3, R5 V02 to INP3, R6 V02 to INN1
   * - ``Xr2``
     - ``osc_r2``, five rppd segments of 2 µm
     - R2, V01 to INP2
   * - ``Xc``
     - ``cap_array_3x2p``
     - C1 INN1 to LEAD1, C2 INN2 to LEAD2, C3 INN3 to V03, each bottom plate on the output side
   * - ``Xrz``
     - ``osc_rz``, two rppd segments of 2 µm each
     - Rz1 LEAD1 to V01, Rz2 LEAD2 to V02
   * - ``Xlim``
     - ``limiter``
     - IN on V02, OUT on INP3

R2 is 74.88 kΩ. At 1 MHz with R6 = 80 kΩ and 2 pF the formula asks for 79.16 kΩ, and the integrator bench finds OTRA1 1.72% slow at R2 (between its code 0 and code 15 loads, by load conductance) and OTRA2 3.75% slow at 33 kΩ (``signoff sim`` of otra_int at tt, commit 5255b74). Each slow integrator acts as a larger capacitor, so R2 is cut by both shortfalls. The loop runs lower still, because the limiter pushes g5 past g4 and V03 carries a signal (Figures).

Rz1 and Rz2 are drawn at 1 kΩ each, the most that the growth-rate budget allows on this OTRA (design review row 38). Each gives 0.72° of lead with 2 pF at 1 MHz. They are a separate pair of segments of the ratio array's width, so they follow the same sheet as R1 to R6, and the OTRA input-stage work may change their value.

Limiter
=======

The limiter is an amplitude loop. A comparator watches V02 against a threshold above V02's own mean, a charge pump moves a hold node, and the hold node drives the gate of a pmos MOS resistor in series with a fixed rppd resistor R_s from V02 to OTRA3's p input. The added conductance raises g5 until it cancels g4 − g5 and the ring's own growth, and the amplitude then rests where V02 spends a fixed share of each cycle above the threshold.

- **Threshold.** IBNL's copy pulls 2.36 µA through a string of rppd segments from V02, so the comparator's gate sits 12 segments (0.354 V) below V02. The threshold is a bias current times rppd, which is VGS/R times rppd in the bias generator, so it follows neither the threshold voltage of the limiter's own devices nor the supply.
- **Mean.** Two sections of 1.4 MΩ of rhigh and 2.4 pF of cap_cmim make the mean of V02 from V02 itself. Half of each capacitor returns to VDD and half to VSS, so the mean starts at VDD/2 at power-up, as VMID does. By hand the ripple is 1.8 mV at the slow corner's 0.78 MHz and the two sections' delay is 10 µs, short against the 200 µs start-up limit (``python -m dholp.cells.limiter sizes`` at commit 10eafad). The limiter keeps its VMID port for the oscillator's instance, but nothing inside uses it.
- **Detector.** A pmos pair compares the shifted V02 with the mean on a tail of 1.18 µA. While V02 is over the threshold, its current is mirrored 1:1 into the hold node as a pull-down, against a steady pull-up of 0.295 µA. The hold node settles where V02 is over the threshold for a quarter of each cycle (duty = I_up/I_down = 0.25), which puts the peak 0.5 V above V02's mean, the threshold divided by cos(π/4), wherever V02's DC level lies.
- **Attack.** A second pair on the string's lower tap, 0.65 V below V02, compares with the mean too and pulls the hold node down with 4.7 µA while V02 exceeds 1.3 times the target. In normal operation it is off. After a start, when V02 overshoots, it brings the hold node down from VDD in a few microseconds, so the loop leaves the clipped state described below sooner.
- **Loop filter.** The hold node carries 2.4 pF to VDD, and 1.1 MΩ of rhigh in series with 12.1 pF to VDD gives the zero that damps the amplitude loop. Both capacitors return to VDD, so the hold node rises with the supply at power-up and the MOS resistor starts off.
- **MOS resistor.** A pmos of 3 µm by 2 µm with its body on OUT, which sits at VMID, so body effect does not eat its gate range at the slow corner's 3.0 V. Fully on it adds about 17 kΩ to R_s at tt.
- **Latch bound.** R_s is 137.3 kΩ of rppd, 1/(0.48 G_latch) at the table's resistor values, in eight segments of the ratio array's width, so its share of G_latch = g3 g6/g1 + g4 − g5 does not move with the rppd corner. However far the detector drives, the limiter's current cannot exceed V02 − VMID over R_s.

The limiter draws 8.6 µA (its ``sizes``): the two bias inputs, both tails and the pull-up.

Against the mean only the swing counts, so the DC level that the OTRAs' offset currents give V02 under mismatch does not read as amplitude. The mean's resistors carry no DC current, because the threshold string draws its current from V02 directly and the pairs' gates draw none. The MOS resistor's gate drive is the hold node against OUT, which OTRA3's p input holds at VMID, so an offset of V02 only moves where the hold node settles.

After V02 has been held at a rail, the mean lags its return by about the filter's delay. From the low rail, where the threshold has also collapsed, the detector and the attack fire through that time and the hold node starts from ground, as it already did after the high rail with VMID as reference. From the high rail neither fires until the mean has come down, so the loop runs clipped for those microseconds. The rail starts still settle within 5% of the saved amplitude 56.7 µs to 82.0 µs after their release (Figures).

We checked the detector alone with a transient deck at tt that drives IN with a 1 MHz sine about VMID plus an offset, holds OUT at VMID and holds the hold node at 1.2 V to read the net current into it. The deck was run outside the benches and is not committed, so these figures cannot be rerun from main. The amplitude at which the net current is zero was interpolated between runs at 0.46 V, 0.50 V and 0.54 V peak.

.. list-table::
   :header-rows: 1

   * - offset of V02 (V)
     - −0.4
     - 0
     - +0.4
   * - detector duty at 0.5 V peak (commit 10eafad)
     - 0.260
     - 0.250
     - 0.245
   * - amplitude where the hold node rests (V, commit 10eafad)
     - 0.471
     - 0.485
     - 0.498

The remaining spread of ±13 mV comes from the threshold string, not from the mean. Its current sink sits at shift_low, 0.65 V below V02, and loses current as that node falls, so V_threshold reads 0.345 V, 0.357 V and 0.366 V at the three offsets (operating point of the same deck). The mean's ripple in these runs is 1.4 mV to 1.6 mV, a little over the hand figure because the pairs' gates couple their tails into it.

The loop's hand figures are a natural frequency of 2.7 × 10⁵ rad/s and a damping of 1.8 (``python -m dholp.cells.limiter sizes``). The plant is the envelope of the oscillator, whose growth rate falls by 1/(4C) for each siemens that the limiter adds. The detector's gain is I_down times the change of duty with amplitude, and the MOS resistor's slope of 19 µS/V near 4 µS comes from a DC sweep of the hold node at tt with 0.5 V across it and ideal 2.36 µA bias currents, a deck run outside the benches and not committed, so this one figure cannot be rerun from main. These figures only set the filter's order of magnitude. The transient runs decide, and at tt, slow and fast each run from the saved states settles within 0.1% per cycle (Figures).

The MOS resistor was first drawn 1 µm wide. It then reached only about 4.7 µS at the slow corner, against the 5.3 µS that the slow corner's lagging ring needs. The osc_state bench at the slow corner (``signoff sim signoff/otra_quad_osc.toml osc_state --schematic --corner slow``) ended its first run of 200 µs with V02 at 0.74 V, changing by 17% a cycle, at commit 40ad3ad, and settled within its first run at 3 µm at commit 669f39a (``make osc-states``).

Latch bench
-----------

The latch bench (``benches/osc/limiter.sp``) holds the limiter to the latch rule of the plan's Amplitude section at each corner. The limiter is fed as in the oscillator, from IBNL and IBPL of the bias generator and from the VMID buffer. Its OUT is held at VMID by a copy of VMID, an ideal element of the bench that stands for OTRA3's p input and takes the limiter's current. A DC source sweeps V02 from 0 V to VDD in 10 mV steps. The sweep is made on three copies at once. In the free copy the mean follows the sweep, so the detector does not fire except below about 0.3 V, where the threshold string's current sink runs out of headroom and the threshold collapses. The pinned copy's mean is held at VMID by a copy of VMID, an ideal element of the bench, so its detector fires once V02 is about 0.3 V over VMID, as at each peak in the oscillator. The saturated copy's hold node is tied to 0 V by a bench source, so that its MOS resistor is fully on at every point. R1, R3, R4, R5 and R6 are read from an instance of ``osc_rarray`` with 0.1 V across each resistor near mid-rail, and they give G_latch at the corner.

``dholp.measure.limiter`` divides the magnitude of the current into OUT by G_latch \|V02 − VMID\| at every point at least 20 mV from VMID. ``limiter.latch_ratio`` is the greatest over the three sweeps, and our row ``limiter_latch`` allows at most 0.5. The run fails where the pinned copy's mean strays 1 mV from its VMID, or where its hold node does not end under 0.1 V at the top of the sweep, which would mean that its detector never fired. The current that the threshold string draws from IN returns to VSS and only loads OTRA2's output, so it does not enter the figure, and neither does the current that the pinned copy's mean resistors carry into the bench's copy of VMID.

The latch bench at every corner (``signoff sim signoff/otra_quad_osc.toml limiter --schematic --corner tt,slow,fast``) at commit 10eafad gives the ratios below. The free copy's worst point lies near VSS, where its threshold collapses, and the pinned and saturated copies peak at the top of the sweep. At the four crossing corners (``signoff sim benches/crossings.toml limiter --schematic --corner ss_wcs_cold,ff_bcs_hot,ss_bcs_hot,ff_wcs_cold`` at commit 10eafad) the greatest ratio is 0.449 at ff_wcs_cold, from the saturated copy, with the pinned copy 0.0001 under it.

.. list-table::
   :header-rows: 1

   * - copy
     - tt
     - slow
     - fast
   * - free
     - 0.421 at 0.13 V
     - 0.397 at 0.19 V
     - 0.436 at 0.09 V
   * - pinned
     - 0.434 at 3.3 V
     - 0.420 at 3.0 V
     - 0.443 at 3.6 V
   * - saturated
     - 0.434
     - 0.420
     - 0.443

Benches
=======

Every bench is a ``[[bench]]`` of ``signoff/otra_quad_osc.toml`` and runs on signoff's header and netlist, with 0.5 pF on each output. ``dholp.osc.benches`` writes and runs the transient and AC decks, one ngspice thread each.

- **osc.** Each run starts from the saved settled state of its own corner, supply and temperature, runs 5 µs and records 25 µs with the time step capped at 5 ns. ``dholp.measure.osc`` gives the frequency by FFT and by zero crossings, the V01 to V02 phase and THD, and the settled test. The amplitudes, and the mean supply current over the 25 µs of about 24 cycles, are taken on the same record. Every figure is nan where the envelope changes by 0.1% per cycle or more, so it fails. At the corner's own supply and temperature the bench also runs 3.0 V, 3.3 V and 3.6 V from their states and prints the larger half-range slope as ``fsens_pct_per_v``. At 3.3 V and −40 °C, 27 °C and 125 °C it gives the supply current of the rows ``supply_current`` and ``osc_idd_temp``.
- **startup.** Four starts with no kick: a 1 µs supply ramp, a 1 ms ramp, and both all-rail states, with V01, V02 and V03 all at VDD or all at VSS. The 1 ms ramp runs on its own, at 100 ns steps up to 30% of the supply and at 10 ns after it, and its last point starts a run on a full supply, so it is timed from the end of the ramp. The all-rail states are held by bench switches of 10 Ω from each output to a rail from a 1 µs ramp until 20 µs, and are timed from their release, because the operating point with the outputs at a rail does not converge at the fast corner. The 1 µs ramp is timed over the whole window of 210 µs at once. Each other timed run lasts 120 µs at 5 ns steps, and a start that has not passed by then runs again for the whole window. The loop already runs, clipped, from about 1.7 V of the slow ramp. At 20 ns ngspice stops there at the fast corner (timestep too small), as it does in the clipped state after the 1 µs ramp. Each start is timed to 90% of the settled V02 amplitude of the corner's saved state, and the worst start is ``startup_us``. A start must end within 5% of the saved amplitude over its last 20 µs, or it counts as never started and gives the window of 210 µs. The bench also prints each start's time to stay within 5% (``settle_us_*``). The 1 µs ramp is timed first, and where it fails, its window is the worst figure that any start can give, so the other three are not timed. The 1 ms ramp's own run, the longest, needs nothing from the 1 µs ramp and runs beside it from the start. So the R4 and R5 swap fault costs one run of the whole window and one ramp a corner, side by side.
- **loop.** The bench cuts the ``otra_quad_osc`` subcircuit of the netlist under test at V03 into R1 and brings out the ends of R1, R6 and R2 through 0 V sources. A copy of VMID carries the AC drive into R1. V03 drives a second R1 into a second OTRA, with its own bias generator, as the replica of OTRA1's p input. The corner's R2, R6, C1 and C2 are read from copies of the arrays, and ``dholp.measure.crossing`` gives the 0° crossing against the formula, each integrator's lead and the inner ring's net lead. The bench also prints the small-signal V01 to V02 phase and the lag of R2's own capacitance. A run with no crossing within ±20% gives 20% and a line that says so. The limiter is off at the operating point, since V02 sits at VMID.
- **limiter.** The latch bench above.
- **osc_mc.** One fixed-seed mismatch sample of the whole oscillator a run, on the kit's mismatch sections of the MOS, resistor and capacitor libraries. The bench swaps the subcircuits ``osc_rarray`` and ``cap_array_3x2p`` for their extracted netlists (``signoff extract`` on the primitives, with wire R and C, which ``make arrays`` writes before ``make signoff``), because every chip carries them, and the ports must come in the same order. The supply ramps from 0 V in 1 µs with no kick, no saved state and no initial condition, and the run lasts 210 µs at 5 ns steps with reltol at 1e-4. Where ngspice stops, the run is repeated with Gear integration at 5 ns, and then with Gear at 2.5 ns. The bench prints which run gave the figures, and a sample whose three runs all stop fails, with a line for each that gives V01, V02 and V03 about VMID and the hold node over the 5 µs before the stop. A sample has stopped (``stopped = 1``) when V02's amplitude over the last 20 µs is under 0.3 V. Otherwise the two halves of those 20 µs must agree within 5%, and the start-up time runs to 90% of the last half's amplitude. A stopped sample, or one whose envelope still moves, gives 210 µs. The bench also prints the THD of V02 over the last 20 µs (nan where V02 swings under 1 mV), the change between the two halves (``envelope_change_pct``), V02's DC level against VMID (``v02_dc_mv``) and the limiter's hold node. Our rows take eight samples at tt and two at slow and fast, the seeds 1 to 8 and 1 to 2 that signoff gives.
- **osc_state** (no row). From a 1 µs ramp, runs of 200 µs at 5 ns are repeated from their own end until V02 has settled, and every node voltage at the last point is written as ``benches/osc/states/CORNER_VDDv_TEMPc.ic``, with the amplitude and a digest of the five netlists it belongs to. ``make osc-states`` writes all fifteen, and ``tests/test_osc_benches.py`` holds them to the committed views.
- **osc_growth** (no row). The loop's own operating point does not converge in ngspice, so rest comes from a run of 60 µs after a 1 µs ramp with the hold node clamped to 0 V, which damps the loop. From that run's last point, with the hold node at VDD so that the limiter is off, a 4 fC pulse into INN1 moves V01 by 2 mV. The loop grows by a factor of e in about two cycles, too fast for the 20 whole cycles of ``dholp.measure.growth``, so the bench fits ln of the mean of each two neighbouring half-cycle peaks, which cancels V02's offset, from 10 mV to the first beyond 0.25 V, below the limiter's threshold.

Figures
=======

.. include:: oscillator_figures.rst

``doc/oscillator_figures.rst`` is written by ``python3 doc/figures.py oscillator --commit COMMIT`` from the values of a run. Every row also fails for want of the oscillator's layout, so signoff/pending carries each with its figure on the schematic. In the run at commit ebca688 the start-up bench's 1 µs ramp at tt stopped in ngspice and the loop bench's operating point at fast did not converge, so the table takes the start-up figures from ``signoff sim signoff/otra_quad_osc.toml startup --schematic --corner tt,slow,fast`` at commit 12e120e (start runs at reltol 1e-4) and the loop figures from ``signoff sim signoff/otra_quad_osc.toml loop --schematic --corner tt,slow,fast`` at commit c6b8a1b (1 TΩ from every node to ground), on the same netlists, joined into one values file.

The figures that no row judges come from the same runs' logs. The growth run was not repeated on this cell, so its figures are from ``signoff sim signoff/otra_quad_osc.toml osc_growth --schematic --corner tt,slow,fast`` at commit 7419b6d, on the earlier OTRA and limiter.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - frequency at the nominal code (kHz)
     - 966.5
     - 781.4
     - 1196.8
   * - formula 1/(2π√(R2R6C1C2)) at the corner's elements (kHz)
     - 1028.6
     - 833.5
     - 1281.0
   * - frequency at 3.0 V, 3.3 V and 3.6 V (kHz)
     - 968.8, 966.5, 963.7
     - 781.4, 780.2, 779.0
     - 1207.4, 1202.6, 1196.8
   * - amplitude of V01, V02 and V03 (V)
     - 0.472, 0.495, 0.060
     - 0.469, 0.494, 0.062
     - 0.471, 0.489, 0.060
   * - THD of V01 (%)
     - 0.92
     - 0.65
     - 1.03
   * - start-up of the 1 µs ramp, the 1 ms ramp, the high rail and the low rail (µs)
     - 1.36, 0.44, 1.64, 1.66
     - 1.66, 0.57, 1.30, 1.69
     - 1.15, 0.31, 1.66, 1.61
   * - time to stay within 5% of the settled amplitude, same order (µs)
     - 70.0, 9.8, 76.9, 75.1
     - 74.1, 4.4, 82.0, 70.8
     - 53.3, 0.7, 58.7, 56.7
   * - lead of OTRA1 and OTRA2 in the opened loop, with Rz (deg)
     - −1.62, −2.28
     - −1.78, −2.54
     - −1.53, −2.10
   * - small-signal V01 to V02 phase in the opened loop, and R2's own lag (deg)
     - 93.08, 0.80
     - 93.35, 0.81
     - 92.92, 0.83
   * - growth rate with the limiter off (1/s) and its frequency (kHz), commit 7419b6d
     - 6.24 × 10⁵, 1048.2
     - 4.37 × 10⁵, 835.9
     - 7.68 × 10⁵, 1308.0

The loop runs 6.0% (tt), 6.3% (slow) and 6.6% (fast) under the formula at the corner's elements. Most of the shortfall comes from the limiter, which must push g5 past g4 to hold the lagging ring and leaves V03 with about 60 mV. A ring with the planned net lead needs far less of the limiter. The slow ramp is the easiest start, because the loop already runs at low supply and only follows the supply up.

Every start reaches 90% of its settled amplitude within 1.8 µs, in the clipped state (Large signal, below), and every one ends within 0.5% of the saved state's amplitude.

Mismatch
--------

Every mismatch sample runs with ``osc_rarray`` and ``cap_array_3x2p`` as extracted (Benches, osc_mc). The rows' samples come from ``signoff run signoff/otra_quad_osc.toml`` at commit ebca688: seeds 1 to 8 at tt and 1 and 2 at slow and fast. More samples were run once, outside CI, on the same netlists: 22 at tt (``signoff sim signoff/otra_quad_osc.toml osc_mc --schematic --corner tt --samples 11 --seed 1`` and ``--seed 2``, seeds 10001 to 10011 and 20001 to 20011, at commit c82b7a8) and 8 at fast (``--corner fast --samples 4``, seeds 1 to 4, at commit d1cf5b1, and ``--samples 4 --seed 1``, seeds 10001 to 10004, at commit ebca688).

- No sample stays in the clipped state of design review row 44, in which V02 runs from near VSS to its ceiling. Every sample settles, and reaches 90% of its amplitude within 2.6 µs.
- The rows' samples all hold: THD of V02 0.62% to 3.02% at tt, 0.98% and 1.15% at slow, 0.89% and 2.01% at fast.
- Of the 22 more samples at tt, 8 miss the 5% THD limit, at 5.1% to 24.0%. Their V02 sits 109 mV to 354 mV above VMID, and every sample at +191 mV or more misses except one (10006, +191 mV, 3.38%). The other 14 give 0.53% to 4.77%.
- In one of them, seed 20010, the limiter saturates: its hold node ends at 46 mV and V02 settles at 0.76 V of amplitude, 52% over the 0.5 V target, at 4.77% THD, with V02 161 mV and V03 about 230 mV below VMID.
- Of the 8 samples at fast, 2 miss the THD limit (6.50% and 5.28%, seeds 10002 and 10003, V02 at +36 mV and +87 mV); the others give 0.89% to 4.85%.
- Over the 30 samples at tt, V02's DC level has a σ of 153 mV, from −284 mV to +354 mV.
- ngspice stopped the first run of two samples with a time step too small, tt seed 10003 at 16.0 µs and fast seed 10004 at 32.1 µs. The bench's rerun at 2.5 ns finished in both (3.10% and 2.93% THD). The second was run on commit ebca688, whose line about the stop held ngspice's words, so signoff gave that sample no value and its figures come from the bench's own output.

The row osc_mc_thd_fast takes samples 1 to 6 at fast. On this cell it misses: sample 6 gives 11.60% with V02 57.6 mV above VMID, samples 3 and 4 4.85% and 4.27% (+87.8 mV and +73.4 mV), samples 2 and 5 0.89% and 1.01%, and ngspice stopped sample 1 at 5 ns and at 2.5 ns, and its run under Gear was cut short (``signoff sim signoff/otra_quad_osc.toml osc_mc --corner fast --samples 6`` at commit dfc0b49). The anti-windup clamp itself raises THD in samples near V02's ceiling, because it conducts within the normal swing: at the top of each cycle OTRA2's output gate comes down near floor, and the clamp, whose gate sits one diode above floor, already carries current there, so the output cannot turn off. A clamp turned on by a replica comparator only below 0.3 µA of output current (commits 958905f and 91936d5, reverted in c0db2fc) kept out of the normal swing: on its own draws THD of V02 at fast fell to 0.98% and fast sample 6 gave 1.59% (``signoff run signoff/otra_quad_osc.toml`` at commit 958905f). It was reverted because it missed otra_peak (1.203 against 1.2) and ngspice stopped the start-up bench's 1 ms ramp at fast; its figures and its three attempts are in the revert's message.

A sample with V02's DC level above VMID meets the ceiling of OTRA2's class-A output at the top of each cycle. OTRA2's output source gives 32.5 µA, and at the top of the cycle R4, R5, R6, the limiter and its threshold string take most of it, so the top of the sine is flattened, and THD rises steeply with the DC level. The DC level comes from the offset currents of OTRA1 and OTRA3 (OTRA, Mismatch) through the loop's DC gain of 1/(g3 g6/g1 + g4 − g5), 66 kΩ, which the limiter's conductance beside R5 raises. The anti-windup clamp flattens the top further, as the paragraph above says. Why a sample at only +36 mV misses at fast, and why the limiter saturates in seed 20010, was not worked out. These samples miss the specification's 5% THD, and the osc_* row of signoff/pending names them; of the rows' own seeds, fast sample 6 misses (above) and the others hold. A class-AB output stage that gives V02 room above VMID, or input cells whose offset does not rest on a shunt and its copy, would reduce the misses of the samples far above VMID. A lower floor for the clamp might too; two runs of it (tt seeds 20006 and 20008 with the sinks at 0.5 µA's density, on netlists edited by hand outside the repository and not committed) were stopped by ngspice before 10 µs and gave no figure.

CI time
-------

The oscillator's configuration ran for 1488 s in its spec stage at commit 7419b6d on this machine (8 cores, with signoff running every run in parallel), against about 190 s before the oscillator's benches were added (commit 5255b74). The start-up bench takes most of it. Its 1 ms ramp alone is 0.7 ms of simulation at 10 ns steps at each corner. The R4 and R5 swap fault runs the start-up row once more, and there the 1 µs ramp fails over its whole window, so the other starts are not timed. The mismatch rows add twelve runs of 210 µs, each 10 to 25 minutes of one core as the machine is shared. With them, ``signoff run signoff/otra_quad_osc.toml`` at commit ebca688 took 2256 s in its spec stage and 702 s for the fault, on this machine while up to four mismatch runs of another command shared it for the first few minutes.

With sixteen mismatch runs the bench no longer fit. ``signoff run signoff/otra_quad_osc.toml --only spec`` at commit 028460f, on this machine with one other ngspice run beside it, started the benches in the order of the rows that use them, so the mismatch runs, whose rows came last, began 31 minutes in. The start-up bench timed the 1 µs ramp first, for 14 minutes under that load, and its 1 ms ramp then ran from 16 minutes in until signoff stopped the bench at its 50 minutes, at all three corners. The 1 ms ramp at fast alone ran for more than 17 minutes on a quiet machine. So the mismatch rows now come first among the rows, the 1 ms ramp runs beside the 1 µs ramp from the start (Benches, startup), a stopped mismatch run is repeated under Gear at 5 ns before 2.5 ns (Benches, osc_mc), and the start-up bench has 90 minutes.

Large signal
============

Every start first falls into a clipped state, in which V02 swings from near the low rail to about 0.85 V above VMID. When V02 swings low, C2 and the resistors ask more current of OTRA2's n input and OTRA3's inputs than their class-A sources of 12.5 µA can give (the plan's Large signal part), and the inputs leave VMID. The limiter sees the high peaks and pulls the hold node down, and the attack pair does so quickly, until the loop leaves the clipped state and settles. While V02 sits at its ceiling, OTRA2's output device is off, and each OTRA's anti-windup clamp (OTRA, Circuit) holds that device's gate at its floor, so V02 turns down as soon as the gain node does. Without the clamp the gate ran down towards VSS each cycle, and with the extracted arrays some mismatch samples stayed in the clipped state to the end of the run (design review row 50). The loop then stays within 5% of its settled amplitude from 53 µs to 82 µs after the 1 µs ramp and the all-rail starts, and from 0.7 µs to 9.8 µs after the end of the 1 ms ramp (settle figures above). The start-up figure is reached within the first 2 µs, because the clipped swing already exceeds 90% of the settled amplitude. It is the figure that the specification defines, and the settle figures show how long the loop actually takes. The OTRA input-stage work, whose inputs carry 50 µA, removes the clipped state.

Cross-checks
============

Each comparison below was run once, on the integrator figures of ``signoff sim signoff/otra_quad_osc.toml otra_int --schematic --corner tt,slow,fast`` at commit 5255b74, R0 from OTRA (Figures), and the loop, osc and osc_growth benches at commit 7419b6d. At tt the command was ``python -m dholp.osc.crosscheck --r0 151.1e6 --integrator -1.716 -1.10 --integrator -3.747 -2.039 --integrator -3.124 -2.471 --elements 74886 80004 1.9991e-12 1.9991e-12 --phase -2.759 1000 0.774 --current 89.72 23.04 8.555 2.36 2.36``, where each integrator's lead includes Rz's 0.72°, and slow and fast take their own figures the same way.

- **Frequency and growth rate against the analysis.** ``python -m dholp.osc.crosscheck`` fits the analysis's OTRA model (R0 and Zt = 1/(s Cp (1 + s/ωp))) to each integrator's error and lead at 1 MHz from the otra_int bench, with Rz's 0.72° added to OTRA1 and OTRA2, and gives ``loop_poles`` the mean of the three models at the corner's R2, R6, C1 and C2 from the loop bench. The transistor-level figures come from the osc_growth bench, with the limiter off. The frequencies agree within 0.5% at every corner. The growth rates agree within 11% to 32%, and the model errs low at tt and fast, because one single-pole model stands for three OTRAs whose lags differ by a factor of 2. Both put the growth rate far above the budget of 1.0 × 10⁵ s⁻¹ (the plan's Values section), since the lagging ring adds growth.
- **V01 to V02 phase against the signed budget.** ``crosscheck.phase_error_deg`` adds R2's own lag from the loop bench and takes off OTRA2's lead at 33 kΩ from otra_int and Rz2's lead. It gives 2.81° at tt against 2.98° small-signal in the loop bench and 3.33° in the settled run. At slow and fast it is 4.53° and 1.71° against 3.52° and 3.14° settled, off by up to a factor of 1.8. OTRA2's lag in the loop differs from the integrator bench's, which is taken at 1 MHz on 33 kΩ into VMID, while the loop runs at 0.78 MHz and 1.21 MHz and OTRA2 drives R4, R5, R6 and the limiter into live inputs. The loop bench's own decomposition holds: its phase is R2's lag less OTRA2's lead in place, and the settled runs lie 0.31° to 0.36° beyond it at all three corners, the share of the limiter's distortion and the large signal.
- **Supply current against the cells.** Three OTRAs at 89.72 µA each (``signoff sim`` of otra_dc at tt, 27 °C, commit 5255b74), the bias generator and buffer at 23.04 µA (bias_idd at tt, 27 °C, Bias generator, Figures, signoff run at bbe859b) and the limiter's 8.56 µA (its sizes), with the 2.36 µA that bias_idd and each OTRA or the limiter both hold counted once, give 291.3 µA against 292.5 µA in the settled run at tt.
