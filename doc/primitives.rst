==========
Primitives
==========

Every primitive is a Python class in ``dholp.primitives`` that renders a SPICE subcircuit from its Jinja2 template and writes the Magic Tcl that draws the same circuit. Unit devices come from the kit's Magic generators, one device to a generated cell, and the primitive places, wires, rings and labels them. The reference cells are listed in ``designs/primitives/cells.py`` and signed off by ``signoff run signoff/primitives.toml``.

All lengths are in microns on the 5 nm grid. Every port is labelled on metal in the top cell.

Matched mirror
==============

``Mirror(name, kind, w, l, ratios, units=1, arrangement="common_centroid", dummies=1)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - kind
     - ``nmos`` (sg13_hv_nmos, p+ ring to VSS) or ``pmos`` (sg13_hv_pmos, n-well ring to VDD)
   * - w, l
     - size of one unit finger in µm, at least 0.3 by 0.45 (nmos) or 0.3 by 0.4 (pmos), in steps of 0.01
   * - ratios
     - whole numbers, two or more, the first being the diode-connected input
   * - units
     - unit fingers for each step of the ratio, 1 or more
   * - arrangement
     - ``common_centroid`` (symmetric about the centre, described below) or ``interdigitated`` (units of every output spread evenly)
   * - dummies
     - dummy fingers at each end, 1 or more, every terminal on the ring's supply

The ports of the subcircuit come in this order:

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - D0
     - input, drain and gate of the reference fingers
   * - D1, D2, ...
     - outputs
   * - VSS or VDD
     - sources, bodies, dummies and ring

Fingers are single-finger devices on separate Activ islands, 0.6 apart. Sources face outward and drains toward the centre. Gates are bused in Metal2 below the row and drains and sources in Metal2 above it, and the source bus lands on the ring at both ends. A Metal3 jumper over the gap nearest the centre ties the gate bus to D0.

In ``common_centroid`` the units of every output are placed in symmetric pairs about the centre of the row, and the odd units of all outputs stand in the middle, the one of the output with fewest units nearest the centre. An output with an odd count then has its centroid off the centre when another output has an odd count too. The offset of every output's centroid from the centre is computed in finger pitches, and counts that put any centroid half a pitch or more from the centre are refused. The limit itself is refused because a lone unit beside the centre (AB) sits exactly half a pitch off, which is no common centroid. The resistor array uses the same rule. Only an odd ``units`` can be refused, so the refusal names ``units + 1``, which makes every count even. The netlist header gives the offset of every output, in interdigitated rows too::

   * centroid offsets in pitches: D0 -0.50 D1 0.50 D2 0.00

A 1:1:1:1 mirror with ``units=1`` would stand as ABCD with offsets up to 1.5 pitch, and is refused with::

   common centroid needs every centroid less than 0.5 pitch from the row centre, and these counts
   give D0 -0.50, D1 0.50, D2 -1.50, D3 1.50 pitch; units=2 would put every centroid on the centre

With ``units=2`` it is placed as ABCDDCBA with every centroid on the centre. ``Mirror("pquad", "pmos", w=2, l=1, ratios=[1, 1, 1, 1], units=2)`` and its nmos twin passed drc, lvs and pex in a ``signoff run --only drc,lvs,pex`` at commit b6b900b.

Unit finger
-----------

The least l is the kit's least channel length of a 3.3 V device, 0.45 µm for the nmos and 0.40 µm for the pmos (rules Gat.a3 and Gat.a4 of the SG13G2 layout rules, Section 5.8). The least w is 0.3 µm, the contact width (Cnt.a, 0.16 µm) plus its Activ enclosure on both sides (Cnt.c, 0.07 µm). The kit allows Activ down to 0.15 µm, but below 0.3 µm the generator widens Activ around the contacts, a shape that the finger's geometry does not describe. The generator also rounds w and l up to the next 10 nm, so a 0.305 by 2.615 pmos finger is drawn 0.31 by 2.62 and fails lvs. Sizes must therefore be multiples of 0.01 µm. ``tests/test_layout.py`` holds both habits of the generator, so that a kit update that changes them shows.

Mirrors (nmos 1:4, pmos 1:1:2) and pairs of both kinds at 2 / 0.45, at 0.3 / 0.45 for the nmos and at 0.3 / 0.4 for the pmos passed drc, lvs and pex in the same run, together with 38 mirrors, pairs and resistor arrays of random size.

Differential pair
=================

``DiffPair(name, kind, w, l, fingers=2, dummies=1)`` places the fingers of sides 1 and 2 as ABBA, repeated ``fingers / 2`` times, so ``fingers`` must be even. Its ports are G1, G2, D1, D2, the common source S and the ring's supply, which is also the body.

Resistor ratio array
====================

``ResistorArray(name, kind, w, l, resistors, dummies=1)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - kind
     - ``rppd`` or ``rhigh``, drawn straight with ``bar 0``
   * - w, l
     - body of one segment in µm, each at least 0.5 (Rppd.a and Rppd.e, Rhi.a and Rhi.f)
   * - resistors
     - ``(name, count)`` pairs, each resistor being ``count`` segments in series, 1 or more
   * - dummies
     - dummy segments at each end, 1 or more, both heads on VSS

The ports of the subcircuit are NAMEA and NAMEB of every resistor, in the order of ``resistors``, and then VSS, which is the substrate and the p+ ring. The segments stand in one row, in the mirror's common centroid order, with the odd segments in the middle. Counts that put a centroid half a pitch or more from the centre are refused, and the refusal names the doubled counts, which keep every ratio at half the segment length. A 3:5 array is taken (BABABBAB, offsets -0.17 and 0.10 pitch), and a 1:1 array is refused with::

   common centroid needs every centroid less than 0.5 pitch from the row centre, and these counts
   give RA -0.50, RB 0.50 pitch; counts RA 2, RB 2 (each doubled) would put every centroid on the centre

Each resistor runs left to right and turns at alternate ends, so every link joins two heads on the same side. Metal1 stubs rise from the heads to Metal2 tracks above and below the row, and nets whose spans keep a space between them share a track. The netlist header gives the centroid offset of every resistor.

The generator draws rppd and rhigh bodies in 10 nm steps, like the MOS fingers. A length of 123.545 µm, that of osc_rarray, is drawn 123.55 µm long. LVS does not compare resistor bodies, and every segment grows alike, so the ratios are kept, but the netlist is 0.004 % short of the layout. This is a listed miss in ``tests/test_arrays.py``.

Gradients
---------

A linear gradient g of sheet resistance along the row, in percent per pitch, changes every segment by g times its offset from the centre, and so a resistor by g times its centroid offset. A ratio of two resistors then shifts by about g times the difference of their centroid offsets. osc_rarray has a pitch of 3.2 µm (the 2 µm body, 0.2 µm of cell outline on each side and a 0.8 µm gap), and its netlist header gives these offsets in pitches: R1 -0.10, R3 0.10, R4 0.21 (3/14), R5 0.00 and R6 -0.30 (``make views`` at commit 7455b1e). The table gives the gradient at which each ratio shifts by 0.3 %, the limit of the resistor_ratio row.

.. list-table::
   :header-rows: 1

   * - ratio
     - centroid difference (pitch)
     - gradient for 0.3 % (% per pitch)
     - gradient for 0.3 % (% per µm)
   * - R4:R5
     - 0.21
     - 1.40
     - 0.44
   * - R1:R6
     - 0.20
     - 1.50
     - 0.47
   * - R3:R6
     - 0.40
     - 0.75
     - 0.23
   * - R1:R3
     - 0.20
     - 1.50
     - 0.47

R3:R6 is the worst ratio of the oscillator, and reaches the limit at 0.75 % per pitch, or 0.23 % per µm. Of the ratios that the resistor_ratio bench judges (R5:R4, R1:R3 and R1:R6), R5:R4 is the worst, at 0.44 % per µm. The row is judged on mismatch alone, and its samples hold no gradient, so a gradient's shift adds to the -0.299 % that the row measured at its lower end at commit 40b8565 (Matching, below). The kit's process specification (SG13G2 Process Specification, Rev. 1.2, appendix A.ac) gives resistor matching as a coefficient of random mismatch over area, and neither it nor the layout rules give a gradient, so we quote no share of the limit at a particular gradient.

Magic writes the segment cells without EXTBlock (111/0), and the rhigh cells also without nSD (7/0), which leaves LVS with no resistor at all. ``dholp.gdsfix`` therefore copies each segment cell's pSD outline to EXTBlock, and to nSD for rhigh, after Magic has written the GDS. The layer test in ``tests/test_layout.py`` reads both layers back over every body of every resistor cell, and a second test holds that Magic alone still leaves them out.

Capacitor array
===============

``CapArray(name, side, capacitors, rows)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - side
     - MIM side of one square unit, 6 to 30
   * - capacitors
     - ``(name, count)`` pairs, each capacitor being ``count`` units in parallel
   * - rows
     - rows of active units, which must divide the total count

Each capacitor has the ports NAMET (top plate, TopMetal1) and NAMEB (bottom plate, Metal5), and the top plate comes first in the netlist. The active units fill a grid that is point-symmetric about its centre, so every capacitor has its centroid there, and one ring of dummy units surrounds them with both plates on VSS. Bottom plates reach down and top plates up into the channel between two rows, through TopVia1 and Metal5 for the top plates, to Metal4 lines that end on Metal3 straps at the left edge. The top plate is the one with less parasitic capacitance to the substrate, so it should face the node that must stay quiet (a virtual ground in the oscillator).

Guard ring
==========

``GuardRing(name, kind, inner, width=1.0, rows=2, net=None)`` is a closed band of diffusion under Metal1 around the box ``inner``, with ``rows`` rows of contacts at 0.34 pitch along every side. Kind ``p`` is p+ in the substrate, tied to VSS, and kind ``n`` is n+ in an NWell that reaches 0.62 beyond the band, tied to VDD.

Reference cells
===============

Each primitive is signed off on two sizes at least. The areas are those that ``signoff run signoff/primitives.toml`` printed at commit 40b8565, ring included.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - unit
     - units
     - area (µm²)
   * - nmirror_1to4_w2l1
     - mirror, common centroid
     - hv nmos 2 / 1
     - D0 1, D1 4
     - 193.8
   * - nmirror_1to4_w4l2
     - mirror, interdigitated
     - hv nmos 4 / 2
     - D0 1, D1 4
     - 315.8
   * - pmirror_1to1to2_w2l1
     - mirror, common centroid
     - hv pmos 2 / 1
     - D0 2, D1 2, D2 4
     - 319.5
   * - pmirror_1to1to2_w5l2
     - mirror, interdigitated
     - hv pmos 5 / 2
     - D0 1, D1 1, D2 2
     - 361.4
   * - npair_w2l1
     - differential pair
     - hv nmos 2 / 1
     - 2 a side
     - 184.0
   * - npair_w4l1
     - differential pair
     - hv nmos 4 / 1
     - 4 a side
     - 332.7
   * - ppair_w2l1
     - differential pair
     - hv pmos 2 / 1
     - 2 a side
     - 217.9
   * - ppair_w5l1
     - differential pair
     - hv pmos 5 / 1
     - 4 a side
     - 405.5
   * - osc_rarray
     - resistor array
     - rppd 2 / 123.545, 16.0 kΩ
     - R1, R3, R6 5, R4 7, R5 10
     - 15395
   * - rhigh_ratio
     - resistor array
     - rhigh 1 / 13.42, 20.0 kΩ
     - R1 4, R2 8
     - 755.7
   * - cap_array_3x2p
     - capacitor array
     - cap_cmim 18.2 square, 0.50 pF
     - C1, C2, C3 4
     - 17354
   * - cap_ratio_1to4
     - capacitor array
     - cap_cmim 12 square, 0.22 pF
     - C1 2, C2 8
     - 8410

Matching
========

The benches in ``benches/primitives`` run on the extracted netlists with wire resistance (``parasitics = "rc"``). Mirrors and pairs carry 10 µA in every unit finger. The mirror bench holds each output at the voltage of its input with a controlled source, and the pair bench holds both drains at one voltage and finds the input at which the drain currents are equal. Resistors see 100 mV about mid-supply, and each capacitor is read alone by an AC drive on its top plate and the current out of its bottom plate.

A mismatch bench prints one value a sample, the signed error of the output, pair or ratio that is furthest off in that sample. signoff takes the mean plus and minus three standard deviations of 30 samples at tt. The table gives both ends, because the figure that signoff prints is the upper end.

.. list-table::
   :header-rows: 1

   * - row
     - goal
     - measured
     - result
   * - mirror_ratio
     - at most 0.5 %
     - 0.0091 % (fast, nmirror_1to4_w4l2)
     - met
   * - mirror_mismatch
     - at most 1 %
     - -11.67 % to 12.34 %
     - missed
   * - pair_offset
     - at most 5 mV
     - -16.86 mV to 16.01 mV
     - missed
   * - resistor_ratio
     - at most 0.3 %
     - -0.299 % to 0.234 %
     - met
   * - capacitor_ratio
     - at most 0.3 %
     - -0.181 % to 0.222 %
     - met

The figures come from ``signoff run signoff/primitives.toml`` at commit 40b8565, with the mirror row at tt, slow and fast and the others at tt. The standard deviations of each part below come from ``signoff sim signoff/primitives.toml mirror_mc pair_mc resarray_mc caparray_mc --samples 30`` at tt on the same commit, which repeats the sign-off's seeds.

.. list-table::
   :header-rows: 1

   * - cell
     - figure
     - σ, 30 samples
   * - nmirror_1to4_w2l1
     - D1 against 4 × D0
     - 3.85 %
   * - nmirror_1to4_w4l2
     - D1 against 4 × D0
     - 1.63 %
   * - pmirror_1to1to2_w2l1
     - D1, D2
     - 0.87 %, 0.86 %
   * - pmirror_1to1to2_w5l2
     - D1, D2
     - 0.72 %, 0.67 %
   * - npair_w2l1
     - input offset
     - 4.93 mV
   * - npair_w4l1
     - input offset
     - 1.82 mV
   * - ppair_w2l1
     - input offset
     - 2.80 mV
   * - ppair_w5l1
     - input offset
     - 1.60 mV
   * - osc_rarray
     - R5:R4, R1:R3, R1:R6
     - 0.050 %, 0.077 %, 0.063 %
   * - rhigh_ratio
     - R2:R1 (printed, judged by no row)
     - 0.98 %
   * - cap_array_3x2p
     - C1:C2, C2:C3
     - 0.035 %, 0.039 %
   * - cap_ratio_1to4
     - C2:C1
     - 0.058 %

``tests/test_matching_benches.py`` runs the same decks on the committed schematics with 40 seeds of its own and holds every standard deviation above within 0.7 to 1.4 times a hand calculation from the kit's mismatch parameters. For a MOS unit it is Pelgrom's law with the threshold term times gm/Id (read from two operating points of one unit), the current-factor term and the width and length terms. For resistors it is the sheet term over the body area with the width and length terms, and for cap_cmim the area coefficient over the root of the unit area. Each ratio of an a-unit part to a b-unit part takes the unit's σ times the root of 1/a + 1/b. The same file holds each rppd and rhigh unit within 0.2 % of the sheet resistance over the widened body plus two heads, and each cap_cmim unit within 0.2 % of its area and perimeter capacitance.

Rows that miss
--------------

The mirror and pair rows are set by the smallest nmos cells. The kit gives the hv nmos a threshold coefficient of 7 mV µm against 4.5 mV µm for the hv pmos, and at 10 µA a 2 / 1 nmos unit runs at a gm/Id of 6.4 V⁻¹ against 3.4 V⁻¹ for the pmos (operating points that ``gm_over_id`` in tests/test_matching_benches.py simulates at tt, commit 40b8565), so the threshold term dominates the nmos cells. σ falls as the root of the unit area at a fixed gm/Id, so a unit must grow by about (σ / goal σ)² to meet its row. For the mirror that is about 130 times for nmirror_1to4_w2l1 and 5 times for the best cell, pmirror_1to1to2_w5l2. Of the pairs, ppair_w5l1 alone would meet 5 mV (3σ of 4.8 mV), and npair_w4l1 misses at 5.5 mV. We keep the reference cells at these sizes and leave both rows printed as missed. A block that needs better matching takes a larger unit from the same primitive, and its own bench judges it.

The rppd row is met with little margin. Its lower end is -0.299 % at 30 samples, and 200 samples of the same bench give -0.280 % to 0.282 % (``signoff sim signoff/primitives.toml resarray_mc --samples 200``, tt, commit 40b8565). Doubling the unit width would halve the mismatch but quadruple the body capacitance of each resistor, now about 29 fF a unit by the kit's area and perimeter coefficients, which adds phase lag in the oscillator.

The mirror's systematic error is zero on the schematic, because the units are identical and see equal voltages. After extraction it comes only from wire resistance in the source and drain buses.
