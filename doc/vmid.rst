===============
Mid-rail buffer
===============

The buffer sets VMID to VDD/2 for the three OTRAs and the limiter reference. An rppd divider halves the supply, and a unity-gain amplifier copies the half onto VMID, whose loads are gates only. The cell is ``vmid_buffer`` in ``views/vmid_buffer.spice``, written by ``python -m dholp.cells.vmid`` from the sizes that ``python -m dholp.cells.vmid sizes`` prints with the equation behind each one. It is drawn at schematic level only.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VMID
     - VDD/2, drives gates only
   * - IBN
     - bias current into the pin, into an nmos diode; 2.37 µA from the bias generator, and the sizing holds its limits from 2.2 µA to 2.8 µA
   * - VDD, VSS
     - supply, 3.0 V to 3.6 V

Circuit
=======

The divider is two rppd resistors of 1 MΩ, each 16 segments of w = 0.5 µm and l = 122.8 µm in one common-centroid row with a dummy at each end. It draws 1.65 µA at 3.3 V.

The amplifier ``vmid_amp`` is an nmos pair with a cascoded pmos mirror load. Its tail is a 1:1 copy of IBN. The mirror's diode side is a stack of two diodes, the mirror device and a cascode, so the pair's drain on that side sits two VSG below VDD, close to VDD/2. The other drain is VMID itself, so at tt both drains of the pair sit within about 0.25 V of each other and the pair adds little systematic offset. Each cascode has its body on its own source, in its own well. With the body at VDD its VSG rises by about 0.37 V at tt, and the stack falls 0.43 V below VMID (an operating point of the same netlist with the bodies at VDD, not committed). A 2 pF cap_cmim from OUT to VSS sets the output-dominant pole. ``vmid_buffer`` connects INN to OUT, and the bench breaks the loop there.

.. list-table::
   :header-rows: 1

   * - subcell
     - primitive
     - use
   * - ``vmid_divider``
     - rppd ratio array, RT and RB of 16 segments each
     - the divider
   * - ``vmid_nbias``
     - nmos mirror 1:1, two units a step, L = 2 µm
     - IBN diode and tail
   * - ``vmid_pair``
     - nmos pair, two fingers a side, L = 2 µm
     - input pair
   * - ``vmid_load``
     - pmos mirror 1:1, two units a step, L = 2 µm
     - mirror load

The two cascodes (w = 1.52 µm, L = 1 µm) and the output capacitor are single kit devices. Neither subcircuit holds an ideal element.

Hand analysis
=============

Current
-------

The supply carries IBN, the tail and the divider. At 2.8 µA of IBN and the least rppd resistance (the bcs sheet at −40 °C, 0.89 of typical) that is 7.45 µA at 3.3 V, inside the 10 µA that the buffer may take of the 40 µA shared with the bias generator.

VMID error
----------

The divider's halves are equal, so it gives VDD/2 and leaves the error to the amplifier. With the mirror's currents equal, the pair balances where gm ΔVGS = −gds ΔVDS, so the offset is

    VMID − v(INP) = −(VMID − v(stack)) / (gm/gds),

where v(stack) = VDD − VSG(load) − VSG(cascode). The device table gives VSG of 0.861 V and 0.849 V at tt, so the drains are at most 0.21 V apart between 3.0 V and 3.6 V. With gm/gds = 241 for the pair this is 0.87 mV, and the sizing refuses any design above 5 mV, half of the specification's 10 mV.

The kit run of ``tests/test_vmid.py`` (tt, commit a686645) checks the estimate at its largest point, 3.0 V and 2.8 µA. The pair's drains are 0.2425 V apart and its gm/gds is 179, so the estimate is −1.357 mV, and VMID reads −1.492 mV against VDD/2. The divider's midpoint is 3.6 µV from VDD/2. The table's gm/gds is taken at VDS = VDD/2, while the pair runs near 0.5 V.

Loop
----

The loop is one gain stage. Its crossover lies at fc = gm / (2π C), where gm is that of one side of the pair and C is the output capacitor with its load. The load is six error-amplifier gates and 10 fF, which we estimate at 0.1 pF. The mirror adds a pole at fm = fT/2 of the load device, because the diode and the mirror gate share its node, and a zero at 2 fm. The two-pole model leaves the zero out, so its phase margin is

    PM = 90° − atan(fc / fm),

which errs low by atan(fc / 2 fm). At tt, gm = 18.8 µS at 1.25 µA and C = 2.1 pF give fc = 1.42 MHz, and fm = 37.6 MHz gives 87.8°. The sizing refuses a design below 60°.

The kit run of ``tests/test_vmid.py`` (tt, commit 2dfc82d) feeds the loop copy from the bias generator, 2.36 µA of IBN. It reads the operating-point gm, 17.6 µS, which gives fc = 1.337 MHz and 88.0°. The double injection reads 1.335 MHz and 86.6°. The mirror's zero would add about 1° to the hand figure, so the poles that the model leaves out take about 2.4°.

Bench
=====

The bench ``vmid`` (``benches/vmid/vmid.sp`` with ``buffer.inc``) holds two copies of the buffer, each with its real load and its own bias generator (doc/bias.rst). The load is three OTRAs whose VMID pins hang on the buffer's output and 10 fF for the limiter reference, and the bias generator feeds the buffer's IBN and the OTRAs' IBN and IBP, as in the oscillator. One copy is ``vmid_buffer`` on a supply of its own, which the deck steps to 3.0 V, 3.3 V and 3.6 V at the corner's process and temperature. The other is ``vmid_buffer`` rebuilt from its divider and ``vmid_amp`` on the corner's VDD, with the loop broken between OUT and INN by the double injection of ``benches/otra/loop_runs.inc`` (OTRA, Local loop). A test holds the rebuilt copy equal to ``vmid_buffer``.

Each OTRA has the 1 GH servo from OUT to INN and 0.5 pF at OUT, and no load resistor. In the oscillator the OTRAs' load resistors end on other OTRAs' inputs and not on VMID, and a resistor from an OTRA's OUT to VMID closes a loop through its transresistance that the oscillator does not have. With that resistor the operating point did not converge. The servo inductors are the only ideal elements, and they stand for the oscillator's own DC paths.

``python3 -m dholp.measure.vmid`` reads the deck's three files and prints each copy's figures and then the worst.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row and limit
   * - ``error_mv``
     - the largest \|VMID − VDD/2\| over the three supplies
     - ``vmid_error`` ≤ 10 mV
   * - ``pm_deg``
     - the phase margin at the corner's VDD
     - ``vmid_pm`` ≥ 60°
   * - ``crossover_hz``
     - the unity crossover
     -
   * - ``gm_db``
     - the gain margin
     -
   * - ``idd_ua``
     - the supply current at the corner's VDD, divider, amplifier and IBN together
     - part of ``bias_idd`` ≤ 40 µA

The post script fails the run when a supply reads more than 1 mV from its step, when a supply current is not positive, and on a missing or garbled file.

Figures
=======

The table comes from ``signoff run signoff/otra_quad_osc.toml`` at commit 2dfc82d (ngspice-45), with the buffer's IBN from the bias generator: 2.36 µA at tt, 2.21 µA at slow and 2.53 µA at fast. Both rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ``error_mv``
     - ``pm_deg``
     - crossover (MHz)
     - ``gm_db``
     - ``idd_ua``
   * - tt, 3.3 V, 27 °C
     - 1.18
     - 86.6
     - 1.34
     - 57.2
     - 6.35
   * - slow, 3.0 V, 125 °C
     - 0.85
     - 87.3
     - 0.94
     - 58.8
     - 5.73
   * - fast, 3.6 V, −40 °C
     - 1.19
     - 86.0
     - 1.80
     - 55.5
     - 7.07

The error is largest at 3.0 V at tt and fast, where the stack sits furthest below VMID, and at 3.6 V at slow.

Before the bias generator existed, the same bench fed the buffer from ideal sources at both ends of the range the bias might give, 2.2 µA and 2.8 µA, with ``--at vdd=3.3 --at temp=-40,27,125`` added to ``signoff sim signoff/otra_quad_osc.toml vmid --schematic --corner tt,slow,fast -j 2`` at commit a686645. That run found the largest error at the cold end of the slow process, −2.95 mV at −40 °C, 3.0 V and 2.8 µA, with a sign that the larger pmos VSG of a slow and cold process gives, and at most 7.44 µA of supply current at 3.3 V. The buffer's current on the real bias at three temperatures is part of ``bias_idd`` (doc/bias.rst, Figures).

Mismatch
--------

Mismatch is judged by no row. The bench ``vmid_mc`` (``benches/vmid/vmid_mc.sp``) holds one buffer with its real load and its own bias generator, so each run is one sample of both, and it prints VMID against VDD/2 at the corner's VDD with the divider's part and the amplifier's part beside it. ``signoff sim signoff/otra_quad_osc.toml vmid_mc --schematic --corner tt --samples 30 -j 2`` at commit 5404e74 gave these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - mean (mV)
     - σ (mV)
   * - ``error_mv``, VMID − VDD/2
     - 1.10
     - 3.55
   * - ``amplifier_mv``, VMID − v(half)
     - 0.87
     - 3.43
   * - ``divider_mv``, v(half) − VDD/2
     - 0.23
     - 0.60

Three σ is 10.7 mV, just over the 10 mV that the specification allows at its corners. VMID is the common reference of every OTRA input, so its offset moves the whole oscillator's midpoint and costs only headroom. Because no row uses the bench, ``signoff run`` leaves it out.
