==============
Bias generator
==============

The bias generator gives every current that the three OTRAs, the VMID buffer and the limiter draw. It is a threshold-referenced current source, I = VGS/R, whose reference device runs at the density where its VGS moves with temperature exactly as its rppd resistor does, so each output moves by at most 1.7% from −40 °C to 125 °C within a corner. The cell is ``bias`` in ``views/bias.spice``, written by ``python -m dholp.cells.bias`` from the sizes that ``python -m dholp.cells.bias sizes`` prints with the equation behind each one. It is drawn at schematic level only.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - IBN1, IBN2, IBN3
     - 2.37 µA out of the pin into the IBN input of OTRA1, OTRA2 and OTRA3 (a pmos source)
   * - IBP1, IBP2, IBP3
     - 2.37 µA into the pin from the IBP input of each OTRA (a cascoded nmos sink)
   * - IBNL, IBPL
     - the same pair for the limiter
   * - IBNV
     - 2.37 µA into the IBN input of the VMID buffer
   * - VDD, VSS
     - supply, 3.0 V to 3.6 V

Design
======

Loop
----

The reference device Mref (nmos, L = 4 µm) has its gate on the top of R and its drain fed by the pmos mirror. A follower Mf, whose gate is Mref's drain, drives R from the top. If the drain rises, Mf lifts the top of R, Mref takes more current and pulls the drain back, so the pair holds the top of R at VGS(Mref) and R carries VGS/R. Mf's current comes from the diode of the pmos mirror, which copies it back into Mref's drain and out to every source output and to the nmos line. The loop does not ring. In the start-up runs the kick of the start-up switch takes the source outputs up to 7% over their settled current while the supply is still rising, and every output is back within 1% less than 1 µs after the supply has settled (``signoff run`` at commit 2dfc82d, all corners and temperatures).

R is eight rppd segments of 122.6 µm at w = 0.5 µm (499 kΩ) in one ratio array. The pmos mirror holds the loop's diode, Mref's drain, the nmos line and the five source outputs, two units each at L = 2 µm. The sinks are a cascoded nmos mirror: the line's diode stack (a cascode diode on the mirror diode) biases every output cascode, so each sink's mirror device sees the same VDS as the diode and the sinks copy the sources to 0.3%. The pmos gate line and the nmos line each have 0.5 pF to their rail.

.. list-table::
   :header-rows: 1

   * - subcell
     - primitive
     - use
   * - ``bias_pmirror``
     - pmos mirror 1:1:1:1:1:1:1:1, two units a step, L = 2 µm
     - loop diode, Mref's drain, nmos line, five source outputs
   * - ``bias_nmirror``
     - nmos mirror 1:1:1:1:1, two units a step, L = 2 µm
     - line diode, four sink outputs
   * - ``bias_r``
     - rppd ratio array of one resistor in eight segments
     - R

Temperature
-----------

A constant-gm or beta-multiplier reference, which the plan first named, sets gm = 1/R and so I ∝ 1/(µCox R²). rppd moves by only 170 ppm/K, so such a current follows the mobility. Our exploratory runs of a constant-gm core with rppd at tt drew 30% more at 125 °C and 19% less at −40 °C than at 27 °C, and 44% more at fast, 125 °C. With the OTRA's 38.2 µA for each µA of bias, that is 138 µA for an OTRA at the hot fast point. These runs used a scratch deck that is not committed, and their figures stand only as the reason for the change (doc/design_review.rst, row 34).

VGS at a fixed current falls with temperature at low density, where the threshold dominates, and rises at high density, where the mobility does. Between them lies the density where VGS moves by exactly the ratio of R. The sizing finds it in ``dholp/cells/bias_table.csv``, which ``python -m dholp.cells.bias table`` writes from ngspice sweeps of a 1 µm wide, 4 µm long hv nmos at VDS = 2 V, at tt at −40 °C, 27 °C and 125 °C and at the slow and fast process at 27 °C. It is the density J where VGS(J, 125 °C)/VGS(J, −40 °C) = R(125 °C)/R(−40 °C) = 1.0304, from the rppd model card's body coefficients. That gives J = 4.03 µA/µm and VGS = 1.183 V (``python -m dholp.osc.sizing bias`` at commit e4f0aaa as at 2dfc82d, now ``python -m dholp.cells.bias sizes``).

Corners
-------

R moves by ±10% over the corners and VGS only by about ±4%, in the same sense, so the current still spreads. The sizing computes (VGS_ff/VGS_tt)/(R_bcs/R_typ) = 1.052 at the fast corner and 0.955 at the slow one from the table. The OTRA draws 95.5 µA on 2.5 µA of bias at its hottest fast point, 38.2 µA for each µA, so an OTRA stays within 100 µA only up to 2.62 µA. The current is set to 2.62 µA / 1.052 / 1.05 = 2.37 µA. The 5% margin covers what the hand spread leaves out, because a first, uncommitted netlist ran 2.6% above it at fast, 125 °C. The slow corner then gives 2.21 µA (``signoff run`` at commit 2dfc82d), against a floor of 2.1 µA at which five units carry 1.1 times the 9.4 µA that a 0.75 V swing at 1 MHz drives through 2 pF.

Start-up
--------

With no current the loop rests with Mref's drain low. A weak pmos pull-up (0.3 µm by 10 µm), gated by that drain, then holds the node ``kick`` high, and the start-up switch, an nmos from the pmos gate line into the top of R, draws current through the pmos diode into R. That turns the mirror on and lifts R together with the loop. Once the top of R passes a threshold, the pull-down on ``kick`` turns the switch off. Running, the drain sits near 2.1 V and the switch's gate is 1.17 V below its source. The pull-up still conducts, 0.14 µA at tt and 0.41 µA at fast, 125 °C, 3.6 V (operating points of the bias bench's loaded copy at commit 2e83e37), and its pull-down takes that current to VSS.

A first version took the switch to VSS. It pulled the follower's drain below its source as well, so the loop could not lift R. In an exploratory run of that netlist at slow, −40 °C after a 1 µs ramp, the outputs sat at 25 µA and zero for 14 µs until leakage released the switch (doc/design_review.rst, row 36).

Benches
=======

``benches/bias/bias.sp`` holds the bias generator and the VMID buffer behind their own supply ammeter, with every output behind an ammeter into a replica of an OTRA's bias inputs: the two units of its nmos and pmos bias diodes and their 0.2 pF, held to ``views/otra.spice`` by a test. The limiter's pair feeds one more replica until the limiter exists. Four copies run in one deck:

- ``dc`` at the corner's supply holds the settled state,
- ``ramp_1us`` and ``ramp_1ms`` start from 0 V with no initial condition,
- ``dip`` falls from the settled state to 0 V in 1 µs at 50 µs, stays there for 20 µs and comes back in 1 µs.

The transient runs to 1.25 ms, and the record holds the three supplies beside the output currents. An output has settled when it stays within 1% of the ``dc`` copy's current to the end of the record, and each case takes its slowest output.

A case must also start from off. While its supply is under 0.2 V, well under the threshold of any device in the cell, every output must stay under 0.5 µA, the current below which ``dholp.measure.bias`` counts an output as stopped. This is judged at the start of each ramp and inside the dip, and a record whose outputs sit at their settled current from time 0 fails with a line that names the case and its greatest output. Only current in the output's own direction counts, because the dip's fall ends with a reverse current out of the loads' decoupling. That current reached 0.76 µA (tt, −40 °C), and the greatest output current under 0.2 V was 4.9 nA (fast, 125 °C, in the dip), over the 21 runs of ``signoff sim signoff/otra_quad_osc.toml bias --schematic --corner tt,slow,fast`` at commit 02eacaa. Each case prints its own as ``unpowered_ua_ramp_1us``, ``unpowered_ua_ramp_1ms`` and ``unpowered_ua_dip``. ``started`` is 1 only when every case starts from off and settles.

The deck then runs the operating point at 3.0 V, 3.3 V and 3.6 V, and ``dholp.measure.bias`` gives each output's larger half-range slope in percent of its 3.3 V current per volt.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``bias_least``, ``bias_most``
     - least and greatest output current, at −40 °C, 27 °C and 125 °C within each corner
     - 2.1 µA to 2.6 µA
   * - ``bias_supply``
     - steepest half-range slope from 3.0 V to 3.6 V
     - ≤ 2 %/V
   * - ``bias_startup``
     - 1 when every case starts from off and settles
     - 1
   * - ``bias_idd``
     - supply current of the bias generator and the VMID buffer at 3.3 V, with the currents they source, at three temperatures within each corner
     - ≤ 40 µA

The OTRA rows count the current that each OTRA takes from its IBN source, so ``bias_idd`` and ``otra_idd`` both hold those 7.1 µA.

Figures
=======

.. include:: bias_figures.rst

``doc/bias_figures.rst`` is written by ``python3 doc/figures.py bias --commit COMMIT`` from the values of that run.

Hand figures
============

``tests/test_bias_bench.py`` runs the bench at tt and holds its figures to the hand analysis. The bench figures below are from that run at commit 2e83e37.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - hand
     - model
   * - output current
     - 2.352 µA to 2.358 µA
     - 2.369 µA
     - VGS_ztc / R
   * - slope of a source output
     - 0.47 %/V
     - 0.36 %/V
     - 1/VA of its pmos, VA = gm·ro / (gm/Id) from the device table
   * - supply at which the 1 ms ramp has settled
     - 2.463 V
     - 2.523 V
     - Mref's drain (2.123 V) and 2 / (gm/Id) = 0.4 V for its pmos
   * - settling after the 1 µs ramp
     - 0.577 µs
     - 0.513 µs
     - ln 100 × (52 ns + 59 ns), each gate line's capacitance over its diode's gm

The test allows 40% on the slope, 5% on the supply and a factor of 1.5 on the time, each tight enough to catch a factor of 2. The steepest output is a sink at 0.71 %/V. Its line is fed by a pmos whose drain sits about one diode higher than a source output's, so that pmos runs closer to the edge of saturation.

Crossings
=========

``make crossings`` runs the bias and VMID benches, with four of the OTRA's benches, once outside CI at the four crossings of ``benches/crossings.toml`` (doc/otra.rst, Crossings). The rows with three temperatures run at each of them, so every crossing has its own temperature and −40 °C, 27 °C and 125 °C. The table is from that command on 2026-12-25 at commit 5fd791d (ngspice-45), which gave the figures of its run at commit 2dfc82d to every printed digit. The currents are the least and greatest output over the three temperatures at the crossing's supply, the slope and the start-up time (the slowest settling after the 1 µs ramp) are the greatest over the same runs, and the supply current is the greatest at 3.3 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - output current (µA)
     - slope (%/V)
     - started
     - start-up (µs)
     - supply current (µA)
     - VMID error (mV)
     - VMID PM (°)
   * - ``ss_wcs_cold``, 3.0 V
     - 2.202 to 2.216
     - 0.779
     - 1
     - 0.962
     - 21.49
     - 2.46
     - 86.8
   * - ``ff_bcs_hot``, 3.0 V
     - 2.499 to 2.544
     - 0.693
     - 1
     - 0.448
     - 24.93
     - 1.78
     - 86.6
   * - ``ss_bcs_hot``, 3.0 V
     - 2.833 to 2.939
     - 0.994
     - 1
     - 0.538
     - 28.28
     - 1.25
     - 86.6
   * - ``ff_wcs_cold``, 3.6 V
     - 1.915 to 1.950
     - 0.649
     - 1
     - 0.791
     - 19.37
     - 0.83
     - 86.6

The bias starts at every crossing and temperature, and its slope, its supply current and both VMID rows hold. The output current does not. The crossings that pair the process against the passives move VGS and R apart, the slow process with best-case rppd to 2.94 µA (+24% on tt) and the fast process with worst-case rppd to 1.92 µA (−18%). At 2.94 µA an OTRA draws about 112 µA, and at 1.92 µA its inputs carry a 0.75 V swing with almost no current to spare. A constant-gm reference would spread further on these crossings, since its current goes as 1/R² (not run). A voltage that tracks neither the threshold nor the mobility, from a bandgap or from a weak-inversion ΔVGS mixed with this VGS to cancel the temperature slope, would leave the ±10% of rppd alone, and a trim of the bias would remove that too. signoff/pending lists the two crossings (doc/design_review.rst, row 37).
