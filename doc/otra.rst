====
OTRA
====

The OTRA holds both inputs at VMID and drives OUT with Rm (Ip − In). Each of the oscillator's three integrators is one OTRA with a resistor into INP and 2 pF from OUT to INN. The cell is ``otra`` in ``views/otra.spice``, written by ``python -m dholp.cells.otra`` from the sizes that ``python -m dholp.cells.otra sizes`` prints with the equation behind each one. It is drawn at schematic level only. Its benches bias it from the bias generator and the VMID buffer (doc/bias.rst).

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - INP, INN
     - current inputs, held at VMID
   * - OUT
     - output, class A, up to 32.5 µA into the load
   * - VMID
     - mid-rail reference, gates only
   * - IBN
     - bias current into the pin, into an nmos diode; sized for 2.5 µA, given 2.37 µA
   * - IBP
     - bias current out of the pin, from a pmos diode; sized for 2.5 µA, given 2.37 µA
   * - VDD, VSS
     - supply, 3.0 V to 3.6 V

Circuit
=======

Each input is a node at VMID. A pmos source feeds it 12.5 µA and an nmos shunt takes that current plus the input current. An error amplifier (a pmos pair with a long nmos mirror load) compares the node with VMID and drives the shunt's gate, so the node stays within a few mV of VMID and its impedance is the shunt's 1/gm divided by the amplifier's gain. A copy of the shunt, matched to it in one ABBA pair, carries the same current out through an nmos cascode.

The copy of INP sinks its current from the gain node directly. The copy of INN goes through a wide-swing cascode pmos mirror, which turns it around and sources it into the gain node. The standing currents cancel, and the gain node integrates In − Ip on its 0.4 pF. An nmos follower drives a lag-lead network (100 kΩ, then 20 kΩ and 1.5 pF to VSS) into the gate of the nmos common-source output, whose load is a 32.5 µA pmos source. The follower runs on one unit, so that the output source can take thirteen and give V02 room above VMID in the oscillator. The output inverts, so the loop through the 2 pF from OUT to INN is negative.

Three small networks set the local loops:

- Each error amplifier has 150 kΩ and 50 fF from its output to VSS. Without this zero the n input turns inductive and then shows negative resistance above about 50 MHz, and with the 2 pF it resonates.
- INN has 300 Ω of rppd in series, which gives the integrator 0.22° of lead.
- INP has 2 kΩ and 1 pF to VSS. Its regulation loop, with only the input resistor on the node, otherwise peaks sharply near 600 MHz.

The bias gates IBN and IBP are decoupled to their rails by 0.2 pF each, because a loop through the follower's current sink and the IBN gate resonated near 760 MHz at the fast and cold crossing. On the n side the capacitor sits on the sinks' gate, which the anti-windup clamp below moves off IBN.

An anti-windup clamp keeps the output's gate from running down while the output stage sits at its ceiling. With the output device off, the follower's sink pulls the lag-lead network towards VSS, and when the gain node turns back, the output does not move until 1.5 pF has recharged through 120 kΩ, a time constant of 0.18 µs. In the oscillator that delay, repeated each cycle, held some mismatch samples in the clipped state (Oscillator, Large signal). The sinks' mirror, ``otra_nbias``, runs at the output device's current density at 1.5 µA, so its gate, floor, sits where the output would carry 1.5 µA. IBN enters through a diode at gm/Id = 20 on top of floor, and a quarter-width copy of that diode from VDD to the output's gate supplies 0.63 µA once the gate has fallen to floor, and more below it. Above floor it carries a few nA. The clamp draws no current of its own, because the IBN current flows through its diode to the sinks' mirror.

The cell is built from the library's primitives. Devices that no primitive fits, the cascodes, the follower, the output, the bias diodes and the clamp, are single kit devices, and so are the resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - subcell
     - primitive
     - use
   * - ``otra_pbias``
     - pmos mirror 1:1:5:5:1:1:13, two units a step, L = 2 µm
     - IBP diode, cascode bias, both input sources, both tails, output load
   * - ``otra_nbias``
     - nmos mirror 1:1:1, two units a step, L = 0.45 µm, at the output's density at 1.5 µA
     - the clamp's floor, pmos cascode bias, follower sink
   * - ``otra_ea``
     - pmos pair, L = 0.45 µm, two instances
     - error amplifiers
   * - ``otra_eaload``
     - nmos mirror 1:1, L = 1 µm, two instances
     - their loads
   * - ``otra_shunt``
     - nmos pair with its gates joined, six fingers a side, L = 0.7 µm, two instances
     - shunt and copy of each input
   * - ``otra_pmirror``
     - pmos pair with its gates joined, L = 1 µm
     - the n path's mirror

The currents are whole units of 2.5 µA: two bias inputs, two cascode biases, five for each input source and five for each copy, one for each tail, one for the follower and thirteen for the output, 100 µA in all. The input sources carry 1.1 times the 11.3 µA that 0.9 V at 1 MHz drives through 2 pF, and the output carries 1.27 times the 25.6 µA that 0.75 V drives into 33 kΩ and 2.5 pF. The supply current measures 83.9 µA to 97.2 µA at 3.3 V over the corners and temperatures (Figures, and ``signoff sim signoff/otra_quad_osc.toml otra_dc --schematic --corner tt,slow,fast -j 2`` at commit 541b048), because the bias generator gives 2.20 µA to 2.55 µA in place of 2.5 µA (Bias generator, Figures) and the mirrors' outputs run slightly below their units.

Local loop
==========

The integrator's accuracy rests on the loop gain T of its local loop, OUT through the 2 pF into INN and back through Rm to OUT. With the loop closed the integrator's gain is the ideal one times T/(1 + T), so an error of about 1/T remains. A real T at 1 MHz lowers the unity-gain frequency by 1/T, and a T with a phase near −90° shows as a lag of 1/\|T\| radians. The OTRA table asks for 2% at tt and a lead of 0.4° to 0.7°, which needs \|T(1 MHz)\| near 100 with its phase near 0° or −180°, where the error is small in magnitude and in phase at once.

Three facts limit T at 100 µA:

- Above the gain node's pole T falls as 1/f, so its crossover lies near \|T(1 MHz)\| × 1 MHz. A T of 100 at 1 MHz crosses near 100 MHz.
- The n input regulates through an amplifier whose gain falls as 1/f, so its impedance is inductive, L = C_y / (gm_shunt gm_ea), some 10 µH to 20 µH. With the 2 pF it resonates at 30 MHz to 60 MHz and goes negative above about 50 MHz. The loop must cross unity well below that, near 10 MHz to 20 MHz, unless the input is made much faster.
- The output pole, R_L (0.5 pF + 2 pF), lies at 0.36 MHz for 178 kΩ and at 1.9 MHz for 33 kΩ, so T's phase at 1 MHz moves with the position's load. A 40 dB per decade fall between 1 MHz and the crossover, which would let \|T(1 MHz)\| reach 100 with a crossover at 20 MHz, needs three integrating nodes in Rm whose phase does not depend on the load.

The lag-lead network gives the loop its 40 dB per decade part between 0.9 MHz and 5 MHz, and the 0.4 pF sets the crossover at 7.4 MHz to 14.6 MHz. That leaves \|T(1 MHz)\| between 10.4 (slow, ``otra2``) and 44.4 (fast, ``otra1_code0``) with a phase of −58.8° to −99.6°, so the integrator runs 0.36% to 4.87% slow and lags by 0.80° to 4.48°, most at the heaviest load, 33 kΩ. These figures are from ``signoff sim signoff/otra_quad_osc.toml otra_loop --schematic --corner tt,slow,fast -j 2`` at commit 6b43dfb and the same command for ``otra_int`` at commit 541b048, on the bias generator, with T taken at the sweep's 1 MHz point by ``double_injection`` of ``dholp.measure.loop``. The stability rows are met with margin at the specification's corners, and the accuracy rows are missed.

Attempts
========

Every attempt below is judged at tt, slow and fast at the four loads, with the integrator AC run and the double injection of ``otra_int`` and ``otra_loop`` and a 10 mV input step. Attempts 1 to 5 were run with an exploratory harness that builds the same circuit and reads the same figures. It gave the committed benches' figures to its printed precision on the first compensated netlist, but neither it nor the attempts' netlists are committed, so their figures stand only as the reason each was dropped. The figures are the worst over corners and loads, and errors are signed (negative is slow).

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - no.
     - circuit
     - figures
     - why it was dropped
   * - 1
     - regulated inputs, cascoded gain node, pmos common-source output, no compensation
     - error −0.6% to −1.5%, lead 0.40° to 0.46°, \|T(1 MHz)\| 85 to 220
     - unstable: GM −35 dB near 50 MHz, and a 10 mV step starts an oscillation of about 2 V peak to peak at 30 MHz to 60 MHz
   * - 2
     - as 1, with the error amplifiers' zero and 0.5 pF at the gain node
     - GM 10 dB, error −2.6% to −10%, lead −1.8° to −1.2°
     - the probe's trade: stable, but T is too small
   * - 3
     - follower and lag-lead network, 0.25 pF, nmos output of 30 µA
     - GM 10.4 dB, PM 66°, peak 1.09, error −1.3% to −3.7%, lead −1.7° to −0.4°, \|Zin\| up to 1037 Ω
     - Zin, error and lead
   * - 4
     - as 3, with 141 fF from OUT to INP that cancels Cp and 330 kΩ with 100 fF from OUT to INN for lead
     - error −0.64% to +0.76%, lead 0.25° to 0.61°, GM 5.4 dB, PM 57°
     - GM and PM; a capacitor from OUT to INP inside the cell also forms a loop that the break at OUT does not cut
   * - 5
     - flipped-voltage-follower input cells in place of the shunts
     - all AC rows met: error −0.38% to +0.20%, lead 0.45° to 0.63°, GM 30.6 dB, PM 67°
     - each input cell oscillates by itself near 32 MHz with the 2 pF on it, which no loop break at OUT sees; 2 kΩ and 5 pF at the input node leave 20 mV at 100 MHz
   * - 6
     - this cell: as 3 with long error-amplifier loads, an L = 1 µm n-path mirror, 0.4 pF, the INP damper and decoupled bias
     - see the figures below
     - accuracy rows missed
   * - 7
     - as 5, without the two capacitors of 4, with 200 kΩ and 60 fF from each follower's drain to VSS, 900 Ω at INN and 0.2 pF at the gain node (branch ``otra-fvf``, commit d866b46, built by ``python -m dholp.osc.otra``)
     - error 1.79% to 2.21% (1.89% at tt), met; lead −0.89° to +0.13°; PM 62.8°, GM 7.0 dB at fast, peak 1.15; \|Zin\| 1014 Ω and inputs 25.7 mV from VMID at slow; p to n gain 0.48%
     - GM, Zin and the input offset. At tt the step settles; at slow both the step run and the THD run stop at their first time point, which is not understood yet. With ideal resistors and capacitors in the same places the exploratory harness read GM 11.5 dB, PM 63°, peak 1.15 and 913 Ω, so the kit resistors' own capacitance takes the margin

Attempts 5 and 7 point at the next design. The follower inputs hold \|T(1 MHz)\| above 100, and a zero at each follower's drain stops the input cell's own oscillation, so the integrator error is met. What remains is margin: the gain margin at fast, \|Zin\| with the 900 Ω that the lead needs, the error amplifier's systematic offset, and the lead window itself, which the load still spreads over about 0.8°. Attempt 7's figures come from ``signoff sim signoff/otra_quad_osc.toml BENCH --schematic`` on branch ``otra-fvf`` at d866b46, the same benches as the rows.

Figures
=======

.. include:: otra_figures.rst

``doc/otra_figures.rst`` is written by ``python3 doc/figures.py otra --commit COMMIT`` from the values of that run. The run at d34bc11 gave every figure of the earlier run at 2dfc82d to its printed digits, except THD, whose row now takes the worst of the five cases of Distortion (below).

The rows met on the schematic are R0, \|Zin\|, the greatest lead, the p to n gain, the three stability rows, the inputs against VMID and the supply current. The integrator error, the least lead and THD are missed at every corner, and signoff/pending carries them with these figures, the attempts above and the cases of Distortion (below).

The benches take their bias from the bias generator since commit 2dfc82d. It gives 2.36 µA at tt, 2.21 µA at slow and 2.53 µA at fast where the ideal sources gave 2.5 µA (doc/bias.rst, Corners), so the OTRA's currents scale by the same factors. Against the ideal sources at e8d225f, the slow corner loses most. Its phase margin falls from 62.2° to 61.0°, \|Zin\| rises from 883 Ω to 952 Ω, THD at ``otra1_code0`` from 0.63% to 0.80% and the integrator error from 4.55% to 4.87%. The supply current now peaks at fast, 125 °C, with 97.2 µA, against 96.2 µA at slow, 125 °C before.

Mismatch
--------

The input offset current has a σ of 0.86 µA and the p to n gain difference one of 3.7% over 30 samples at tt, on the bias generator, whose own mismatch is in every sample (``signoff sim signoff/otra_quad_osc.toml otra_mc --schematic --samples 30`` at commit 511d58f). With the anti-windup clamp they are 0.90 µA and 4.3% (``signoff run signoff/otra_quad_osc.toml`` at commit ebca688). The clamp adds devices to each OTRA, so the same seeds draw other values for the devices that follow them in the netlist, and a σ over 30 samples is itself known only to about 13% (1/√58). Both come mainly from the shunt and copy pairs, so these are sized by the area law: six fingers of 0.34 µm a side at L = 0.7 µm, 1.43 µm² where there were 0.31 µm², for 8.3 mV of σ(ΔVT) between shunt and copy. An offset current of 0.86 µA into 80 kΩ is 69 mV at an output. In the oscillator the offsets of OTRA1 and OTRA3 reach V02 through the loop's DC gain, and V02's DC level spreads further than that (Oscillator, Mismatch). The stretch rows stay open.

We found the contributions by switching the kit's mismatch off (``mm_ok=0``) on every device outside one group, in a scratch copy of the netlist of commit 4d337de, 30 samples at tt each.

.. list-table::
   :header-rows: 1

   * - group
     - σ of the offset current (nA)
     - σ of the gain difference (%)
   * - shunt and copy pairs
     - 1731
     - 7.04
   * - n path mirror and its cascodes
     - 171
     - 0.81
   * - pmos sources (``otra_pbias``)
     - 87
     - 0.00
   * - error amplifier loads
     - 33
     - 0.17
   * - nmos cascodes and bias diodes
     - 23
     - 0.18
   * - error amplifier pairs
     - 22
     - 0.11
   * - every other device, bias generator and VMID buffer
     - 1
     - 0.01
   * - all
     - 1987
     - 8.22

The larger gates load the error amplifier's output, and above the zero of Ry and Cy that load sets how far the n input turns inductive, which the gain margin at fast reads first. Two changes pay for the area. Ry falls from 300 kΩ to 150 kΩ, with 50 fF in place of 25 fF, so the zero stays at 21 MHz and the pole of Ry with the gates moves up. The error amplifier runs at gm/Id = 16 V⁻¹ in place of 12.3 V⁻¹, at the same tail current, which wins back \|Zin\|. The trials below are from ``signoff sim`` of ``otra_mc`` (30 samples, tt) and of ``otra_zin`` and ``otra_loop`` (tt, slow and fast) on the schematic, each on an uncommitted change to the cell of commit 4d337de. Each figure is the worst over the corners.

.. list-table::
   :header-rows: 1

   * - trial
     - shunt fingers a side, L
     - other changes
     - σ(Ios) (µA)
     - \|Zin\| (Ω)
     - GM (dB)
     - PM (°)
     - peak
   * - commit 4d337de
     - 2, 0.45 µm
     -
     - 1.99
     - 952
     - 11.50
     - 60.99
     - 1.191
   * - 1
     - 4, 0.45 µm
     -
     - 1.71
     - 794
     - 11.34
     - 61.54
     - 1.189
   * - 2
     - 4, 0.9 µm
     -
     - 0.79
     - 1046
     - 6.59
     - 60.83
     - 1.190
   * - 3
     - 4, 0.6 µm
     -
     - 1.21
     - 886
     - 9.17
     - 61.50
     - 1.188
   * - 4
     - 6, 0.6 µm
     -
     - 0.99
     - 807
     - 8.32
     - 61.77
     - 1.187
   * - 5
     - 6, 0.6 µm
     - Ry 200 kΩ, Cy 37.5 fF
     - 0.99
     - 849
     - 10.19
     - 61.19
     - 1.190
   * - 6
     - 6, 0.8 µm
     - Ry 150 kΩ, Cy 50 fF
     - 0.73
     - 1026
     - 8.91
     - 59.84
     - 1.194
   * - 7
     - 6, 0.6 µm
     - as 5, error amplifier at gm/Id = 16
     - 0.99
     - 752
     - 10.05
     - 61.91
     - 1.186
   * - 8, commit a28b55d
     - 6, 0.7 µm
     - as 6, error amplifier at gm/Id = 16
     - 0.84
     - 842
     - 10.06
     - 61.26
     - 1.188

Trial 8 is the cell. Against commit 4d337de it moves the other rows as follows, from ``signoff sim signoff/otra_quad_osc.toml BENCH --schematic --corner tt,slow,fast -j 3`` for ``otra_dc``, ``otra_zin``, ``otra_int``, ``otra_loop``, ``otra_gain`` and ``otra_thd`` on both netlists. The figures are the worst over corners and loads.

.. list-table::
   :header-rows: 1

   * - row
     - commit 4d337de
     - commit a28b55d
   * - ``otra_r0``
     - 127.0 MΩ (slow)
     - 154.6 MΩ (slow)
   * - ``otra_vin``
     - 5.99 mV (slow)
     - 2.40 mV (slow)
   * - ``otra_idd``
     - 97.2 µA (fast, 125 °C)
     - 98.3 µA (fast, 125 °C)
   * - ``otra_zin``
     - 952 Ω (slow)
     - 842 Ω (slow)
   * - ``otra_int_error``
     - 3.75% (tt), 4.87% (slow)
     - 3.48% (tt), 4.53% (slow)
   * - ``otra_lead_low``
     - −4.48° (slow)
     - −4.41° (slow)
   * - ``otra_lead_high``
     - −0.80° (fast)
     - −0.84° (fast)
   * - ``otra_gain``
     - 0.27% (fast)
     - 0.26% (fast)
   * - ``otra_pm``
     - 60.99° (slow)
     - 61.26° (slow)
   * - ``otra_gm``
     - 11.50 dB (fast)
     - 10.06 dB (fast)
   * - ``otra_peak``
     - 1.191 (slow)
     - 1.188 (slow)
   * - ``otra_thd``
     - 2.47% (slow)
     - 2.50% (slow)

Every row that held still holds, and the missed rows moved by less than 0.4% or 0.1°. The cell then gave one unit of the follower to the output source (Circuit). On it the least phase margin is 60.6°, the least gain margin 10.1 dB and the greatest peak 1.198, all at otra1_code0, the integrator error 4.18% and the least lead −4.57° at slow, and THD 2.28% at slow (``signoff sim signoff/otra_quad_osc.toml BENCH --schematic`` for the same benches at commit 511d58f). With the anti-windup clamp and the sinks' cascodes (Circuit) they are 60.56°, 10.17 dB and 1.198, the integrator error 4.24% and the least lead −4.59° at slow, and THD 2.29% at slow (``signoff run signoff/otra_quad_osc.toml`` at commit ebca688, OTRA, Figures). The gain margin at fast is the limit. Trials 2 and 6 show that a longer shunt costs it faster than Ry can win it back, and the supply current leaves no room for a larger tail. A σ of 0.6 µA or less needs an input cell whose offset does not rest on a shunt and its copy. The other figures in this document are from the commits that they name, before this change.

Ideal elements in the benches
-----------------------------

The benches take IBN, IBP and VMID from the bias generator and the VMID buffer (``benches/otra/bias.inc``), so no ideal source stands for one of our cells. Two ideal elements remain, and each stands for a part of the oscillator that is not a cell. The 1 GH inductor from OUT to INN holds the DC point as the oscillator's own DC paths do. The node ``next`` copies VMID through a unity voltage source and stands for the inputs of the neighbouring OTRAs, which hold themselves at VMID without loading the buffer; the loads, the drives and the integrator's 80 kΩ return to it. The cells themselves hold no ideal element.

Device data
===========

The OTRA's sizes come from a gm/Id analysis of its devices, the kit's 3.3 V sg13_hv_nmos and sg13_hv_pmos (PSP 103.6 through OSDI). ``dholp.devices.sizing`` sweeps one finger of each in ngspice and keeps the figures in ``dholp/devices/device_table.csv``, which ``python -m dholp.devices.sizing table`` rewrites. Without a command it prints the gm/Id = 15 V⁻¹ row of every slice.

Unit device and bias
--------------------

The unit is one finger of w = 1 µm at L = 0.45, 1 and 2 µm, with source and bulk at the rail (0 V for the nmos, VDD for the pmos). \|VGS\| is swept from 0 to VDD in 2 mV steps at \|VDS\| = VDD/2. We use the same three lengths for both kinds, although the kit allows a pmos down to 0.4 µm.

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - temperature
     - VDD
     - \|VDS\|
   * - tt
     - mos_tt
     - 27 °C
     - 3.3 V
     - 1.65 V
   * - slow
     - mos_ss
     - 125 °C
     - 3.0 V
     - 1.5 V
   * - fast
     - mos_ff
     - −40 °C
     - 3.6 V
     - 1.8 V

Figures
-------

gm and gds are PSP's own operating-point values, and the drain current is read from the drain's voltage source. PSP reports the gate overlap capacitances apart from its intrinsic cgg, so Cgg is taken as cgg + cgsol + cgdol + the gate-bulk overlap (lp_cgbov, given for one finger). This sum equals Im(ig)/ω of an AC run at the same bias.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - figure
   * - gm_id
     - V⁻¹
     - gm/Id, the row's key
   * - density_ua_um
     - µA/µm
     - drain current per µm of drawn width
   * - ft_ghz
     - GHz
     - gm / (2π Cgg)
   * - gain
     - 1
     - gm/gds (gm·ro)
   * - vgs_v
     - V
     - \|VGS\|

The rows are at gm/Id = 5 to 20 V⁻¹ in steps of 0.5 V⁻¹. A slice stops 1 V⁻¹ short of its own peak gm/Id, because the curve flattens towards the peak, where a small step in gm/Id is a large one in density. Every slice reaches 20 V⁻¹ except at the slow corner, where the last rows are:

.. list-table::
   :header-rows: 1

   * - kind
     - L = 0.45 µm
     - L = 1 µm
     - L = 2 µm
   * - nmos
     - 19
     - 19.5
     - 19
   * - pmos
     - 17
     - 16.5
     - 16.5

Lookup
------

The sizing equations read the table through these functions. L is in µm. Between rows the density and fT are interpolated linearly in their logarithm, and gm·ro and \|VGS\| linearly. An unknown kind, L or corner, a gm/Id or density beyond the slice's rows, and a missing or garbled table each raise ``SizingError`` with a message that names the problem.

.. list-table::
   :header-rows: 1

   * - call
     - returns
   * - ``device(kind, l, corner, gm_id)``
     - a ``Device`` with gm_id, density (µA/µm), ft (GHz), gain and vgs (V)
   * - ``width(kind, l, corner, gm_id, current)``
     - the drawn width in µm that carries current (A) at gm_id
   * - ``at_density(kind, l, corner, density)``
     - the ``Device`` at a current density, for reading a sized device at another corner

Values at gm/Id = 15 V⁻¹
-------------------------

The table below is what ``python -m dholp.osc.sizing`` printed at commit 47ed458 (ngspice-45). The command is now ``python -m dholp.devices.sizing``, and the table it reads has not changed since.

.. list-table::
   :header-rows: 1

   * - kind
     - L (µm)
     - corner
     - Id/W (µA/µm)
     - fT (GHz)
     - gm·ro
     - \|VGS\| (V)
   * - nmos
     - 0.45
     - tt
     - 1.937
     - 2.70
     - 43.4
     - 0.673
   * - nmos
     - 0.45
     - slow
     - 0.7043
     - 1.10
     - 44.3
     - 0.627
   * - nmos
     - 0.45
     - fast
     - 3.707
     - 4.78
     - 43.0
     - 0.653
   * - nmos
     - 1
     - tt
     - 0.7363
     - 0.553
     - 118.8
     - 0.677
   * - nmos
     - 1
     - slow
     - 0.2638
     - 0.229
     - 130.9
     - 0.584
   * - nmos
     - 1
     - fast
     - 1.453
     - 0.995
     - 113.5
     - 0.694
   * - nmos
     - 2
     - tt
     - 0.2454
     - 0.101
     - 241.2
     - 0.654
   * - nmos
     - 2
     - slow
     - 0.09819
     - 0.0480
     - 285.6
     - 0.545
   * - nmos
     - 2
     - fast
     - 0.4042
     - 0.150
     - 224.9
     - 0.682
   * - pmos
     - 0.45
     - tt
     - 0.3327
     - 0.549
     - 155.4
     - 0.646
   * - pmos
     - 0.45
     - slow
     - 0.1197
     - 0.236
     - 154.6
     - 0.523
   * - pmos
     - 0.45
     - fast
     - 0.5474
     - 0.811
     - 156.2
     - 0.669
   * - pmos
     - 1
     - tt
     - 0.1432
     - 0.118
     - 929.9
     - 0.690
   * - pmos
     - 1
     - slow
     - 0.04298
     - 0.0433
     - 911.4
     - 0.532
   * - pmos
     - 1
     - fast
     - 0.2589
     - 0.188
     - 945.5
     - 0.735
   * - pmos
     - 2
     - tt
     - 0.06782
     - 0.0291
     - 2990.3
     - 0.702
   * - pmos
     - 2
     - slow
     - 0.01978
     - 0.0106
     - 2821.6
     - 0.537
   * - pmos
     - 2
     - fast
     - 0.1251
     - 0.0473
     - 3109.1
     - 0.752

The gm·ro of the pmos at L = 1 and 2 µm comes from a very small model gds at one fixed \|VDS\|. The VDS step of the tests confirms the model's own value, not that of silicon.

Finger width
------------

The density holds for fingers of exactly 1 µm. A wider finger carries less current per µm, most of all in the nmos at L = 1 µm, so ``width()`` gives the total width of 1 µm fingers. Several fingers of 1 µm keep the unit's density, and the nmos then has the higher fT of a smaller gate capacitance per finger. The figures are from ``python -m dholp.osc.sizing fingers`` (now ``python -m dholp.devices.sizing fingers``) at commit 47ed458, tt, gm/Id = 15 V⁻¹, as ratios to one finger of 1 µm.

.. list-table::
   :header-rows: 1

   * - kind
     - L (µm)
     - density, 1 × 4 µm
     - density, 2 × 5 µm
     - fT, 10 × 1 µm
   * - nmos
     - 0.45
     - 0.909
     - 0.855
     - 1.149
   * - nmos
     - 1
     - 0.702
     - 0.689
     - 1.075
   * - nmos
     - 2
     - 0.870
     - 0.868
     - 1.040
   * - pmos
     - 0.45
     - 0.962
     - 0.953
     - 1.000
   * - pmos
     - 1
     - 0.956
     - 0.951
     - 1.000
   * - pmos
     - 2
     - 0.957
     - 0.952
     - 1.000

Checks
------

``tests/test_sizing.py`` holds the table against second computations in ngspice for the nmos at L = 0.45 µm, tt, and the pmos at L = 1 µm, slow:

- gm/Id and the density of every row against the numerical derivative dId/dVGS of the sweep, within 1 %
- fT against the frequency where \|id/ig\| of an AC run falls to 1, within 12 %, since Cgd carries part of the gate signal to the drain and lifts that crossing above gm/(2π Cgg)
- Cgg against Im(ig)/ω of the same AC run, within 1 %, and for ten 1 µm fingers of the nmos at L = 0.45 µm
- gm·ro against gm over the gds of a ±25 mV step in \|VDS\|, within 2 %

The same file regenerates every slice and holds it to the committed rows within 0.1 %, and ``python -m dholp.devices.sizing table`` must write the committed file unchanged. The lookup must come within 1 % of the sweep (2 mV in \|VGS\|) at the quarter points between the rows of every slice. The sweep arithmetic is checked on an EKV-style device whose gm/Id is known in closed form.

Benches
=======

Every OTRA row is judged in the circuit the OTRA works in. Each bench instances the cell ``otra`` at four positions that differ only in the output load, and the post scripts in ``dholp.measure`` print each position's figure and then the worst, which the row judges. The decks and their includes are in ``benches/otra/``.

.. list-table::
   :header-rows: 1

   * - port
     - connection in every bench
   * - INP, INN
     - current inputs, held at VMID by the OTRA
   * - OUT
     - load resistor to ``next`` and 0.5 pF to VSS
   * - VMID
     - the deck's VMID buffer
   * - IBN
     - a source output of the deck's bias generator, through an ammeter
   * - IBP
     - a sink output of the same bias generator
   * - VDD
     - the corner's supply, through an ammeter
   * - VSS
     - node 0

Each deck has one bias generator and one VMID buffer, as the oscillator has (``benches/otra/bias.inc``). The four positions take the three OTRA outputs and the limiter's, and an output that no position takes is left open. The supply current of a position is its VDD ammeter and its IBN ammeter together, because the bias generator draws the IBN current from VDD for it. The shared bias generator and VMID buffer couple the positions only slightly. A copy of ``otra_loop`` with ``otra1_code0`` alone, run with ``signoff sim`` at tt, slow and fast at commit e4f0aaa and not committed, read the phase margin within 0.03°, the gain margin within 0.03 dB and the peak within 0.001 of the four-position run.

.. list-table::
   :header-rows: 1

   * - position
     - load (``benches/otra/positions.inc``)
   * - ``otra1_code0``
     - R2 at code 0, ``ladder_r2(0)`` = 178.21 kΩ
   * - ``otra1_code15``
     - R2 at code 15, ``ladder_r2(15)`` = 45.23 kΩ
   * - ``otra2``
     - 33 kΩ
   * - ``otra3``
     - 40 kΩ

Two circuits serve all benches. The servo circuit (``servo.inc``) closes OUT to INN through 1 GH, which holds the operating point and is open above 1 Hz, and drives an AC current into INP or INN. The integrator (``integrator.inc``) has 80 kΩ from the source into INP and 2 pF from OUT to INN, with the same inductor for its DC path, so its unity-gain frequency is nominally 1/(2π · 80 kΩ · 2 pF) = 994.72 kHz. Zero-valued 0 V sources read the currents into INP and through the 2 pF.

.. list-table::
   :header-rows: 1

   * - bench
     - circuit and run
     - figure
     - row and limit
   * - ``otra_dc``
     - servo, operating point and AC at 10 Hz from INP
     - ``r0_mohm``, the least \|v(OUT)/i(INP)\|
     - ``otra_r0`` ≥ 30 MΩ
   * -
     -
     - ``vin_mv``, the largest \|v(INP) − v(VMID)\| or \|v(INN) − v(VMID)\|
     - ``otra_vin`` ≤ 10 mV
   * -
     -
     - ``idd_ua``, the greatest current of the VDD pin and the IBN source
     - ``otra_idd`` ≤ 100 µA at 3.3 V, −40 °C, 27 °C and 125 °C
   * - ``otra_zin``
     - integrator, AC at 1 MHz
     - ``zin_ohm``, the greatest of v(INP)/i(INP) and v(INN)/i(2 pF)
     - ``otra_zin`` ≤ 1 kΩ
   * - ``otra_int``
     - integrator, AC from 10 kHz to 100 MHz
     - ``error_pct``, the largest \|unity-gain frequency / 994.72 kHz − 1\|
     - ``otra_int_error`` ≤ 2.5 %, ``otra_int_error_tt`` ≤ 2 % at tt
   * -
     -
     - ``lead_low_deg`` and ``lead_high_deg``, the least and greatest phase at 1 MHz plus 90°
     - ``otra_lead_low`` ≥ 0.4°, ``otra_lead_high`` ≤ 0.7°
   * - ``otra_loop``
     - integrator, loop broken at OUT, AC from 100 Hz to 10 GHz at 100 points a decade
     - ``pm_deg``, ``gm_db``, ``peak``
     - ``otra_pm`` ≥ 60°, ``otra_gm`` ≥ 10 dB, ``otra_peak`` ≤ 1.2
   * - ``otra_gain``
     - servo, AC from INP and then from INN
     - ``gain_diff_pct``, the largest magnitude of \|Zp\| / \|Zn\| − 1 at 1 MHz (``gain_diff_10hz_pct`` at 10 Hz is printed beside it)
     - ``otra_gain`` ≤ 0.5 %
   * - ``otra_thd``
     - integrator at VDD = 3.0 V, a transient at 1 MHz with every position at 0.75 V peak at OUT, then a second with ``otra1_code0`` at 0.86 V peak
     - ``thd_pct``, the greatest THD of OUT over the five cases
     - ``otra_thd`` ≤ 1 %
   * - ``otra_mc``
     - servo at ``otra2`` only, one mismatch sample a run
     - ``gain_diff_pct`` at 1 MHz and ``ios_na``, both signed
     - ``otra_gain_sigma`` ≤ 0.5 % and ``otra_ios_sigma`` ≤ 100 nA, stretch, 30 samples at tt

Every figure of a position is printed under its own name as well (``error_pct_otra2``, for example), and the post script names the position that gave the worst.

Integrator
----------

The lead is the phase of v(OUT)/v(source) at 1 MHz plus 90°, so a positive figure is a lead. A capacitor with resistance in series, which the input resistance of INN adds, and a lossy integrator (finite R0) both lead, and a pole in the transresistance lags. The tests check all three signs against the exact response of a behavioural OTRA. The unity-gain frequency is interpolated in log magnitude against log frequency, and a response that crosses unity more than once in the sweep, or never, fails the run.

Local loop
----------

We break the loop at the OTRA output with Middlebrook's double injection ("Measurement of loop gain in feedback systems"). A 0 V source Vinj sits between OUT and the load side, and a 0 A source Iinj feeds OUT, so the operating point is the one of the other benches. One AC run drives Vinj and gives the voltage loop gain Tv = −v(OUT)/v(load), and a second drives Iinj and gives the current loop gain Ti = −Iinj/i(Vinj) − 1, where i(Vinj) flows from the load side into OUT. The loop gain is

    T = (Tv Ti − 1) / (Tv + Ti + 2),

positive for negative feedback. For one active element and reciprocal passives around the break this is the return ratio, whatever the impedances on either side. The runs and the wrdata file are in ``loop_runs.inc``, which the hand-worked loops of the tests share.

The margins are read as follows.

- The phase of T is unwrapped along the sweep and taken at 100 Hz in (−225°, 135°], so a loop with positive feedback starts near −180°.
- Phase margin is the least 180° − \|phase\| over every crossing of \|T\| through 1. This loop also crosses unity upwards near 1/(2π R0 · 2 pF) with a phase near +90°, which counts like the others.
- Gain margin is the least −20 log \|T\| where the phase crosses an odd multiple of 180°, or at 100 Hz if the loop starts beyond −180°. Where the phase never reaches 180°, we print −20 log \|T\| at 10 GHz, which bounds the gain margin while \|T\| keeps falling above 10 GHz, and the post script says so.
- The peak is the greatest \|T/(1 + T)\| over the sweep.

A run fails if \|T\| is 1 or more at 10 GHz, if it never reaches 1, or if the phase moves more than 60° between two points.

The hand-worked check is the loop of ``tests/cases/otra/pole_loops.sp`` with A0 = 1000 and poles at 10 kHz and 10 MHz behind a 1 kΩ driver and a 9 kΩ load. By hand it crosses unity at 7.862 MHz with 51.90° of phase margin, and the bench reads 51.90° at 7.861 MHz. The same run reads 30.00° on the 30° loop, and −128.1° and −60.0 dB on the hand loop with its feedback inverted. These figures come from ``ngspice -b tests/cases/otra/pole_loops.sp`` and ``python3 -m dholp.measure.loop pole_loops.data --positions hand thirty positive three`` at commit 2c64356, behavioural, with no corner. The voltage loop gain alone misreads the hand loop by more than 2°, which ``tests/test_otra_benches.py`` also checks.

Note that a loop with positive feedback whose first pole lies below 100 Hz starts inside the negative-feedback branch and reads a healthy margin. The test of that case is a listed miss. The OTRA loop is far below unity at 100 Hz, so its reading does not depend on the branch.

Distortion
----------

Each drive of ``otra_thd`` rises linearly over five whole cycles, which leaves the integrator output with no offset. A sine switched on at full amplitude would offset OUT by its own amplitude, and the offset would decay only with R0 · 2 pF. An AC run at 1 MHz first sets each drive so that OUT reaches its target. The transient runs to 30 µs at 200 points a cycle, with the time step held at 5 ns, and the THD (harmonics 2 to 9) is taken over the 15 cycles from 15 µs. A record whose envelope has not settled, or whose fundamental is more than 5 % from its target, fails the run. Before both checks the post script takes out the record's midpoint, a parabola through the means of its whole cycles. The 1 GH servo resonates with the 2 pF near 3.6 kHz, and the small DC current that even-order distortion leaves at the input starts it, so the midpoint drifts, by up to 2 mV a cycle at ``otra2`` in ``signoff sim signoff/otra_quad_osc.toml otra_thd --schematic`` at tt on the netlist of commit 8c72568.

The deck runs the transient twice. The first run has every position at 0.75 V peak and writes ``otra_thd.data``. The second raises ``otra1_code0`` to 0.86 V peak, where V01 sits at code 0 when V02 is at the limiter's upper limit of 0.575 V, and writes that output alone to ``otra_thd_high.data``. The other positions run again at 0.75 V, so the bias generator carries the same load in both runs. Each case is printed under its own name (``thd_pct_otra3``, ``peak_v_otra1_code0_high``), and a case that is missing from both files, or found in both, fails the run.

.. list-table::
   :header-rows: 1

   * - case
     - load
     - peak (V)
     - THD at tt (%)
     - slow (%)
     - fast (%)
   * - ``otra1_code0``
     - 178.21 kΩ
     - 0.75
     - 0.437
     - 0.805
     - 0.254
   * - ``otra1_code15``
     - 45.23 kΩ
     - 0.75
     - 1.031
     - 1.682
     - 0.574
   * - ``otra2``
     - 33 kΩ
     - 0.75
     - 1.876
     - 2.474
     - 1.087
   * - ``otra3``
     - 40 kΩ
     - 0.75
     - 1.270
     - 1.948
     - 0.711
   * - ``otra1_code0_high``
     - 178.21 kΩ
     - 0.86
     - 0.537
     - 1.058
     - 0.308

The table is from ``signoff sim signoff/otra_quad_osc.toml otra_thd --schematic --corner tt,slow,fast -j 2`` at commit 39805ea, on the bias generator and at VDD = 3.0 V. Every fundamental lay within 0.8 % of its target. The row misses at every corner, worst with 2.47 % at slow at ``otra2``, and only ``otra1_code0`` at 0.75 V holds at all three. The THD follows the load, from 0.44 % into 178 kΩ to 1.88 % into 33 kΩ at tt, which points at the current that OUT must deliver (4.2 µA peak into 178 kΩ and 22.7 µA into 33 kΩ, beside the 9.4 µA through the 2 pF). signoff/pending lists the row with these figures.

The transient needs ``.option rshunt=1e12`` in the deck. Without it the solver stopped with a time step too small at a different node on each small change of the deck, while the same circuit without the bench's 0 V sense sources ran through.

Mismatch
--------

``otra_mc`` has one instance, so each run is one sample of one OTRA. INP carries no DC current, so the servo current into INN is the input offset current. Both figures keep their sign, because the sigma rows take the spread about the mean of the 30 samples.

Crossings
=========

The specification's corners pair the slow process with heat and the fast one with cold. We run four OTRA benches, ``otra_dc``, ``otra_int``, ``otra_loop`` and ``otra_thd``, once outside CI at the four crossings that the ranges also allow, with the bias generator's and the VMID buffer's benches beside them.

.. list-table::
   :header-rows: 1

   * - crossing
     - model section
     - temperature
     - VDD
     - resistors and capacitors
   * - ``ss_wcs_cold``
     - mos_ss
     - −40 °C
     - 3.0 V
     - wcs
   * - ``ff_bcs_hot``
     - mos_ff
     - 125 °C
     - 3.0 V
     - bcs
   * - ``ss_bcs_hot``
     - mos_ss
     - 125 °C
     - 3.0 V
     - bcs
   * - ``ff_wcs_cold``
     - mos_ff
     - −40 °C
     - 3.6 V
     - wcs

The configuration is ``benches/crossings.toml``, outside ``signoff/``, so ``make signoff`` never runs it. It holds the OTRA, the bias generator and the VMID buffer on their schematics, the OTRA's DC, integrator, loop and distortion benches, the bias and VMID benches, and every row of these benches that holds at every corner, with the specification's limits. A test holds these rows, benches and cells equal to those of the specification's configuration. signoff needs no limits file for it, because kind, kit and corners may stand in the configuration itself. It does refuse a configuration whose corners lack a typical corner and two different process extremes, so the file declares tt as well, and the make target leaves tt out.

``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --schematic --corner ss_wcs_cold,ff_bcs_hot,ss_bcs_hot,ff_wcs_cold -j 2`` for each bench and collects its output, each bench's line at every crossing and signoff's verdict on every row, in ``build/crossings/report.txt``. A missed row leaves the target running, and a run that signoff can't read stops it. The tables below are from that command on 2026-12-25 at commit 5fd791d (ngspice-45), with the OTRA on the bias generator. The integrator and loop figures are those of the same run at commit 2dfc82d, to every printed digit. Each figure is the worst over the four loads, and the lead is given from its least to its greatest value. The bias generator's own crossings are in doc/bias.rst (Crossings).

.. list-table::
   :header-rows: 1

   * - crossing
     - error (%)
     - lead (°)
     - PM (°)
     - GM (dB)
     - peak
   * - ``ss_wcs_cold``
     - 3.760
     - −3.923 to −1.987
     - 72.17
     - 11.99
     - 1.083
   * - ``ff_bcs_hot``
     - 4.312
     - −1.921 to −1.031
     - 50.39
     - 10.13
     - 1.338
   * - ``ss_bcs_hot``
     - 3.684
     - −1.753 to −0.944
     - 51.69
     - 9.912
     - 1.318
   * - ``ff_wcs_cold``
     - 4.494
     - −4.370 to −2.214
     - 71.51
     - 13.03
     - 1.090

The DC figures are taken at the crossing's own supply and temperature, and the supply current is the greatest at 3.3 V over −40 °C, 27 °C and 125 °C, as its row asks.

.. list-table::
   :header-rows: 1

   * - crossing
     - R0 (MΩ)
     - inputs against VMID (mV)
     - supply current (µA)
   * - ``ss_wcs_cold``
     - 171.5
     - 3.721
     - 85.01
   * - ``ff_bcs_hot``
     - 87.71
     - 4.815
     - 97.20
   * - ``ss_bcs_hot``
     - 97.37
     - 6.770
     - 113.2
   * - ``ff_wcs_cold``
     - 158.9
     - 1.502
     - 73.28

The THD runs at VDD = 3.0 V at every crossing, ``ff_wcs_cold`` included, because its row sets the supply.

.. list-table::
   :header-rows: 1

   * - crossing
     - ``otra1_code0`` (%)
     - ``otra1_code15`` (%)
     - ``otra2`` (%)
     - ``otra3`` (%)
     - ``otra1_code0_high`` (%)
   * - ``ss_wcs_cold``
     - 0.550
     - 1.545
     - 3.193
     - 1.986
     - 0.684
   * - ``ff_bcs_hot``
     - 0.381
     - 0.651
     - 0.895
     - 0.731
     - 0.467
   * - ``ss_bcs_hot``
     - 0.277
     - 0.500
     - 0.770
     - 0.582
     - 0.332
   * - ``ff_wcs_cold``
     - 0.738
     - 2.211
     - 3.609
     - 2.809
     - 5.727

These are the misses at the crossings:

- The integrator error and the least lead miss at every crossing, as they do at tt, slow and fast.
- The two hot crossings with best-case passives miss the phase margin and the peak, and ``ss_bcs_hot`` also the gain margin, all at ``otra1_code0``. The best-case MIM lowers the 0.4 pF and the lag-lead capacitor by 10%, and heat lowers every gm, so the crossover moves closer to the input's resonance.
- The supply current reaches 108.5 µA to 113.2 µA at ``ss_bcs_hot`` over the three temperatures, against 100 µA, because the bias generator gives 2.83 µA to 2.94 µA there (doc/bias.rst, Crossings).
- THD misses at both cold crossings, with 3.19% at ``ss_wcs_cold`` and 5.73% at ``ff_wcs_cold``. The hot crossings hold it, with 0.90% at most. The worst case at ``ss_wcs_cold`` is ``otra2``, and at ``ff_wcs_cold`` it is ``otra1_code0`` at 0.86 V, whose fundamental reads 0.869 V, 1.1% above its target.
- With ideal 2.5 µA bias sources at commit e8d225f the integrator and loop benches read within 1.8° of phase margin, 0.8 dB of gain margin and 0.03 of peak of these figures, with the same misses.

signoff/pending lists these crossings, because no corner of the specification holds them. R0, the inputs against VMID and the greatest lead hold at every crossing.

Bode plot
=========

.. image:: otra_bode.png

The plot shows T of ``otra_loop`` at tt, slow and fast. Each corner has its own colour, the load with the least phase margin is drawn bold and the other three loads are faint. A dot marks the crossover, the dotted line under it reaches from the phase there to −180°, and a square marks −GM at the frequency where the gain margin is read. ``doc/otra_bode.py`` takes T and its margins from ``double_injection`` and ``margins`` of ``dholp.measure.loop``, so the legend repeats the bench's own figures, and a missing or garbled data file fails it.

``make otra-bode`` runs ``signoff sim signoff/otra_quad_osc.toml otra_loop --schematic --corner tt,slow,fast -j 2 --out build/otra_bode`` and then ``python3 doc/otra_bode.py build/otra_bode/spec/otra_loop --corners tt,slow,fast --output doc/otra_bode.png``. The committed picture is from that command on 2026-12-25 at commit 2e83e37, with the OTRA on the bias generator (ngspice-45, matplotlib 3.11.2), and it reads as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - crossover
     - PM (°)
     - GM (dB)
     - peak
   * - tt
     - ``otra1_code0``
     - 10.9 MHz
     - 64.16
     - 12.47
     - 1.160
   * - slow
     - ``otra1_code0``
     - 7.75 MHz
     - 60.99
     - 13.89
     - 1.191
   * - fast
     - ``otra1_code0``
     - 14.58 MHz
     - 63.43
     - 11.50
     - 1.166

matplotlib is an optional dependency (``pip install .[doc]``), which CI does not install.
