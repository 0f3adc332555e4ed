==========
Primitives
==========

Every primitive is a Python class in ``dholp.primitives`` that renders a SPICE subcircuit from its Jinja2 template and writes the Magic Tcl that draws the same circuit. Unit devices come from the kit's Magic generators, one device to a generated cell, and the primitive places, wires, rings and labels them. The reference cells are listed in ``designs/primitives/cells.py`` and signed off by ``signoff run signoff/primitives.toml``.

All lengths are in microns. Device sizes (finger w and l, segment w and l, MIM side) are whole multiples of 10 nm, the step on which the kit's generators draw them, and everything else lies on the 5 nm grid. Every port is labelled on metal in the top cell.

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
   give D0 -0.50, D1 0.50, D2 -1.50, D3 1.50 pitch; units=2 would put every centroid on the centre,
   or arrangement="interdigitated" takes units=1 without the centroid limit

An interdigitated row is never refused for its offsets, so a 1:3 mirror with ``units=1`` is taken as BABB (D0 -0.50, D1 0.17 pitch). With ``units=2`` it is placed as ABCDDCBA with every centroid on the centre. ``Mirror("pquad", "pmos", w=2, l=1, ratios=[1, 1, 1, 1], units=2)`` and its nmos twin passed drc, lvs and pex in a ``signoff run --only drc,lvs,pex`` at commit b6b900b.

Unit finger
-----------

The least l is the kit's least channel length of a 3.3 V device, 0.45 µm for the nmos and 0.40 µm for the pmos (rules Gat.a3 and Gat.a4 of the SG13G2 layout rules, Section 5.8). The least w is 0.3 µm, the contact width (Cnt.a, 0.16 µm) plus its Activ enclosure on both sides (Cnt.c, 0.07 µm). The kit allows Activ down to 0.15 µm, but below 0.3 µm the generator widens Activ around the contacts, a shape that the finger's geometry does not describe. The generator also rounds w and l up to the next 10 nm, so a 0.305 by 2.615 pmos finger is drawn 0.31 by 2.62 and fails lvs. Sizes must therefore be multiples of 0.01 µm. ``tests/test_layout.py`` holds both habits of the generator, so that a kit update that changes them shows.

Mirrors (nmos 1:4, pmos 1:1:2) and pairs of both kinds at 2 / 0.45, at 0.3 / 0.45 for the nmos and at 0.3 / 0.4 for the pmos passed drc, lvs and pex in the same run, together with 38 mirrors, pairs and resistor arrays of random size.

Differential pair
=================

``DiffPair(name, kind, w, l, fingers=2, dummies=1)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - kind
     - ``nmos`` (sg13_hv_nmos, p+ ring to VSS) or ``pmos`` (sg13_hv_pmos, n-well ring to VDD)
   * - w, l
     - size of one unit finger in µm, at least 0.3 by 0.45 (nmos) or 0.3 by 0.4 (pmos), in steps of 0.01
   * - fingers
     - fingers on each side, even and at least 2
   * - dummies
     - dummy fingers at each end, at least 1, every terminal on the ring's supply

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - G1, G2
     - gates of sides 1 and 2
   * - D1, D2
     - drains of sides 1 and 2
   * - S
     - common source
   * - VSS or VDD
     - bodies, dummies and ring

The ports come in this order in the subcircuit. The fingers of sides 1 and 2 stand as ABBA, repeated ``fingers / 2`` times. They alternate source-drain and drain-source from the left, so each drain column has its own source on one side and the other side's drain across the gap, and the sources of two neighbours share a gap.

The two sides are wired alike, so that D1 and D2 see the same wiring capacitance, and so do G1 and G2:

- Above the row four Metal2 tracks carry S, D1, D2 and S again, and below it four carry the supply, G1, G2 and the supply. Each drain and each gate track therefore has the other side's track on one side and S or the supply on the other.
- Every Metal1 stub runs through all tracks of its side and has a via on its own net's tracks, and the signal tracks of a side span the same length. D1 crosses every D2 stub as D2 crosses every D1 stub, and the same holds for the gates.
- A Metal1 fence on the supply stands in every gap between fingers, from the gate pads down through the gate tracks. ABBA puts two gates of one side next to each other, and without the fences the outer G1 stubs, which face a dummy, pick up about 0.1 fF more than the G2 stubs.

``tests/test_pair_wiring.py`` extracts every reference pair and one odd pair (pmos 3.35 / 0.75, six fingers a side, two dummies) with Magic's ``extract all`` and ``ext2spice cthresh 0``, and holds D1 against D2 and G1 against G2 within 2 % of each net's total capacitance. The same test catches a D2 track drawn longer and the pair as it was drawn before commit bf5afda, whose D1 carried 2.30 fF against 1.02 fF on D2 in npair_w2l1. The figures below come from ``dholp.magic.extract`` and ``net_capacitance`` on the GDS that ``make cells`` builds at commit bf5afda, with Magic 8.3 and the kit's nominal coefficients.

.. list-table::
   :header-rows: 1

   * - cell
     - D1 (fF)
     - D2 (fF)
     - G1 (fF)
     - G2 (fF)
   * - npair_w2l1
     - 4.26
     - 4.26
     - 4.47
     - 4.46
   * - npair_w4l1
     - 9.60
     - 9.61
     - 10.71
     - 10.71
   * - ppair_w2l1
     - 4.26
     - 4.26
     - 4.49
     - 4.48
   * - ppair_w5l1
     - 10.07
     - 10.08
     - 11.37
     - 11.37

The balance costs wire. The extra tracks, the stubs across them and the fences raise the total wiring capacitance of npair_w2l1 from 7.2 fF to 15.7 fF, as the pex check of ``signoff run signoff/primitives.toml`` prints it (commits b768236 and bf5afda).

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

The ports of the subcircuit are NAMEA and NAMEB of every resistor, in the order of ``resistors``, and then VSS, which is the substrate and the p+ ring. The segments stand in one row, in the mirror's common centroid order, with the odd segments in the middle. Counts that put a centroid half a pitch or more from the centre are refused, and the refusal names the doubled counts at half the segment length. That keeps each resistor's body length and every ratio, because each resistor gains one pair of heads for every segment it had. A 3:5 array is taken (BABABBAB, offsets -0.17 and 0.10 pitch), and a 1:1 array of 10 µm segments is refused with::

   common centroid needs every centroid less than 0.5 pitch from the row centre, and these counts
   give RA -0.50, RB 0.50 pitch; counts RA 2, RB 2 (each doubled) at l = 5 um, half of 10 um, would
   keep each resistor's body length and put every centroid on the centre

Where the half length is off the 10 nm step (61.775 µm for 123.55 µm segments) or below the least segment length of 0.5 µm, the refusal still names the doubled counts and says which of the two the half length misses.

Each resistor runs left to right and turns at alternate ends, so every link joins two heads on the same side. Metal1 stubs rise from the heads to Metal2 tracks above and below the row, and nets whose spans keep a space between them share a track. The netlist header gives the centroid offset of every resistor.

The generator draws rppd and rhigh bodies in 10 nm steps, like the MOS fingers, so segment w and l must be multiples of 10 nm. A length between steps would be drawn longer than the netlist says, and LVS does not compare resistor bodies, so it would pass unseen. ``tests/test_arrays.py`` holds the drawn body of a 123.55 µm segment to its netlist length.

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

R3:R6 is the worst ratio of the oscillator, and reaches the limit at 0.75 % per pitch, or 0.23 % per µm. The resistor_ratio bench judges these same three ratios. The row is judged on mismatch alone, and its samples hold no gradient, so a gradient's shift adds to the -0.296 % to 0.29989 % that the row measured at commit d3d2588 (Matching, below), which leaves no room for one. The kit's process specification (SG13G2 Process Specification, Rev. 1.2, appendix A.ac) gives resistor matching as a coefficient of random mismatch over area, and neither it nor the layout rules give a gradient, so we quote no share of the limit at a particular gradient.

Magic writes the segment cells without EXTBlock (111/0), and the rhigh cells also without nSD (7/0), which leaves LVS with no resistor at all. ``dholp.gdsfix`` therefore copies each segment cell's pSD outline to EXTBlock, and to nSD for rhigh, after Magic has written the GDS. The layer test in ``tests/test_layout.py`` reads both layers back over every body of every resistor cell, and a second test holds that Magic alone still leaves them out.

Capacitor array
===============

``CapArray(name, side, capacitors, rows)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - side
     - MIM side of one square unit, 6 to 30 in steps of 10 nm
   * - capacitors
     - ``(name, count)`` pairs, each capacitor being ``count`` units in parallel, ``count`` at least 1
   * - rows
     - rows of active units, at least 1, which must divide the total count

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - NAMET
     - top plate (TopMetal1) of capacitor NAME
   * - NAMEB
     - bottom plate (Metal5) of capacitor NAME
   * - VSS
     - dummy units and ring

The subcircuit lists NAMET and NAMEB of each capacitor in the order given, then VSS, and the top plate comes first in each unit's line. The active units fill a grid that is point-symmetric about its centre, so every capacitor has its centroid there, and one ring of dummy units surrounds them with both plates on VSS. Bottom plates reach down and top plates up into the channel between two rows, through TopVia1 and Metal5 for the top plates, to Metal4 lines that end on Metal3 straps at the left edge. The top plate is the one with less parasitic capacitance to the substrate, so it should face the node that must stay quiet (a virtual ground in the oscillator).

Every tab, line and TopVia1 landing is centred on the 5 nm grid before its edges are drawn. The tabs sit a quarter of the side from the unit's centre, which is off the grid for most sides, and a 1.64 µm TopMetal1 tab centred there came out 1.635 µm wide once both edges were snapped (TM1.a at side 11.45 before commit d78fef3). ``tests/test_arrays.py`` reads the Tcl of 58 sides from 6 to 30 and holds every TopMetal1, Metal5 and TopVia1 rectangle at a width the array draws, and no narrower than 1.64 for TopMetal1 or 0.2 for Metal5.

Guard ring
==========

``GuardRing(name, kind, inner, width=1.0, rows=2, net=None)`` is a closed band of diffusion under Metal1 around the box ``inner``, with ``rows`` rows of contacts at 0.34 pitch along every side. Kind ``p`` is p+ in the substrate, tied to VSS, and kind ``n`` is n+ in an NWell that reaches 0.62 beyond the band, tied to VDD. ``net`` names another supply. ``rows`` is at least 1, and ``width`` must hold the contact rows with 0.1 to spare on each side, which is 0.7 for two rows. The ring's subcircuit has the one port ``net`` and no devices.

Reference cells
===============

Each primitive is signed off on two sizes at least. The areas are those that ``make signoff`` printed at commit d3d2588, ring included.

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
     - 221.0
   * - npair_w4l1
     - differential pair
     - hv nmos 4 / 1
     - 4 a side
     - 388.8
   * - ppair_w2l1
     - differential pair
     - hv pmos 2 / 1
     - 2 a side
     - 259.0
   * - ppair_w5l1
     - differential pair
     - hv pmos 5 / 1
     - 4 a side
     - 465.8
   * - osc_rarray
     - resistor array
     - rppd 2 / 123.55, 16.0 kΩ
     - R1, R3, R6 5, R4 7, R5 10
     - 15397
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

The mirror bench prints the systematic error of every output. Its row, mirror_ratio (at most 0.5 %), is met at 0.0091 %, the largest error being that of nmirror_1to4_w4l2 at fast.

Mismatch rows
-------------

A mismatch bench runs one sample in each ngspice run. It prints every part (an output, a pair or a ratio) and then the signed error of the part that is furthest off in that sample. signoff takes the mean plus and minus three standard deviations of these 30 worst values at tt. A row's 3σ figure is therefore the spread of the worst part of each sample, and it is not the 3σ of any one ratio. signoff judges the upper end alone, so the table gives both ends.

.. list-table::
   :header-rows: 1

   * - row
     - goal
     - parts
     - lower end
     - upper end (judged)
     - result
   * - resistor_ratio
     - at most 0.3 %
     - osc_rarray R4:R5, R1:R6, R3:R6
     - -0.296 %
     - 0.29989 %
     - met
   * - capacitor_ratio
     - at most 0.3 %
     - cap_array_3x2p C1:C2, C2:C3, cap_ratio_1to4 C2:C1
     - -0.181 %
     - 0.222 %
     - met
   * - mirror_mismatch
     - at most 1 % (stretch)
     - every output of the four mirrors
     - -11.67 %
     - 12.34 %
     - missed
   * - pair_offset
     - at most 5 mV (stretch)
     - the four pairs
     - -16.86 mV
     - 16.01 mV
     - missed

These figures and the mirror_ratio figure come from ``make signoff`` at commit d3d2588, with mirror_ratio at tt, slow and fast and the mismatch rows at tt.

The parts of osc_rarray are the ratios that matter in the oscillator. R4:R5 sets the margin of g4 = g5 and is read as (R4/R5)/(7/10) - 1, and R1 and R3 are each held to R6. Up to commit b768236 the bench took R5:R4, R1:R3 and R1:R6, and the row then read -0.299 % to 0.234 % (``signoff run signoff/primitives.toml``, tt, commit b768236). The rhigh array is read in the same runs, and its ratio is printed as ``rhigh_r2_r1_pct`` but kept out of the figure, because no row judges it.

Statistics of each part
-----------------------

Since each run holds one sample, the mean and σ of a single part come from the run logs. Every mismatch bench names its parts in the log (``parts of ratio_error_pct: ...``), and ``benches/primitives/part_stats.py`` reads them from ``build/signoff/primitives/spec/<bench>/tt_sample_<n>/run.log`` after a sign-off and prints one line a part. ``make signoff`` runs it after the sign-off runs, and a failure of the script fails the target. The script fails on a missing folder or run log, a sample that lacks a part that another sample has, a value that is not a finite number, a part printed twice, and a sample count other than the 30 that the specification's rows ask for.

The table gives what it printed for the run above (``python3 benches/primitives/part_stats.py signoff/primitives.toml`` within ``make signoff``, tt, commit d3d2588), beside the σ that the hand calculations of ``tests/test_matching_benches.py`` give at commit a9f61cc, whose netlists differ only by 5 nm in the rppd segment length.

.. list-table::
   :header-rows: 1

   * - cell
     - part
     - mean
     - σ, 30 samples
     - σ, hand calculation
     - ratio
   * - osc_rarray
     - r4_r5_pct
     - -0.0067 %
     - 0.0407 %
     - 0.0520 %
     - 0.78
   * - osc_rarray
     - r1_r6_pct
     - +0.0087 %
     - 0.0785 %
     - 0.0667 %
     - 1.18
   * - osc_rarray
     - r3_r6_pct
     - +0.0006 %
     - 0.0764 %
     - 0.0667 %
     - 1.15
   * - cap_array_3x2p
     - c1_c2_pct
     - +0.0145 %
     - 0.0345 %
     - 0.0389 %
     - 0.89
   * - cap_array_3x2p
     - c2_c3_pct
     - +0.0026 %
     - 0.0392 %
     - 0.0389 %
     - 1.01
   * - cap_ratio_1to4
     - c2_c1_pct
     - +0.0182 %
     - 0.0577 %
     - 0.0659 %
     - 0.88
   * - nmirror_1to4_w2l1
     - D1 against 4 × D0
     - +0.7287 %
     - 3.8502 %
     - 3.5859 %
     - 1.07
   * - nmirror_1to4_w4l2
     - D1 against 4 × D0
     - -0.1151 %
     - 1.6295 %
     - 1.6706 %
     - 0.98
   * - pmirror_1to1to2_w2l1
     - D1
     - +0.0761 %
     - 0.8684 %
     - 1.1732 %
     - 0.74
   * - pmirror_1to1to2_w2l1
     - D2
     - +0.1868 %
     - 0.8612 %
     - 1.0160 %
     - 0.85
   * - pmirror_1to1to2_w5l2
     - D1
     - -0.1425 %
     - 0.7189 %
     - 0.7911 %
     - 0.91
   * - pmirror_1to1to2_w5l2
     - D2
     - -0.0155 %
     - 0.6710 %
     - 0.6851 %
     - 0.98
   * - npair_w2l1
     - input offset
     - -1.0609 mV
     - 4.9293 mV
     - 5.0079 mV
     - 0.98
   * - npair_w4l1
     - input offset
     - -0.4313 mV
     - 1.8209 mV
     - 2.4977 mV
     - 0.73
   * - ppair_w2l1
     - input offset
     - +0.1958 mV
     - 2.8017 mV
     - 3.4310 mV
     - 0.82
   * - ppair_w5l1
     - input offset
     - +0.2184 mV
     - 1.5968 mV
     - 1.5014 mV
     - 1.06

Every σ lies within 0.7 to 1.4 times its hand figure, the band that the tests use. The lowest are npair_w4l1 (0.73) and D1 of pmirror_1to1to2_w2l1 (0.74), both close to the lower edge. The tests themselves run the same decks on the committed schematics with 40 seeds of their own, and this comparison was made once, on the extracted netlists and the 30 seeds of the sign-off.

For a MOS unit the hand calculation is Pelgrom's law with the threshold term times gm/Id (read from two operating points of one unit), the current-factor term and the width and length terms. For resistors it is the sheet term over the body area with the width and length terms, and for cap_cmim the area coefficient over the root of the unit area. Each ratio of an a-unit part to a b-unit part takes the unit's σ times the root of 1/a + 1/b. ``tests/test_matching_benches.py`` also holds each rppd and rhigh unit within 0.2 % of the sheet resistance over the widened body plus two heads, and each cap_cmim unit within 0.2 % of its area and perimeter capacitance.

Rows that miss
--------------

The mirror and pair rows are set by the smallest nmos cells. The kit gives the hv nmos a threshold coefficient of 7 mV µm against 4.5 mV µm for the hv pmos, and at 10 µA a 2 / 1 nmos unit runs at a gm/Id of 6.4 V⁻¹ against 3.4 V⁻¹ for the pmos (operating points that ``gm_over_id`` in tests/test_matching_benches.py simulates at tt, commit a9f61cc), so the threshold term dominates the nmos cells. σ falls as the root of the unit area at a fixed gm/Id, so a unit must grow by about (σ / goal σ)² to meet its row. For the mirror that is about 130 times for nmirror_1to4_w2l1 and 5 times for the best cell, pmirror_1to1to2_w5l2. Of the pairs, ppair_w5l1 alone would meet 5 mV (3σ of 4.8 mV), and npair_w4l1 misses at 5.5 mV. These multiples and 3σ figures are taken from the σ of each part in the table above. We keep the reference cells at these sizes and leave both rows printed as missed. A block that needs better matching takes a larger unit from the same primitive, and its own bench judges it.

The rppd row is met with almost no margin. At 30 samples it reads -0.296 % to 0.29989 % at commit d3d2588, against -0.270 % to 0.272 % at commit a9f61cc, and 200 samples of the same bench give -0.268 % to 0.279 % (``signoff sim signoff/primitives.toml resarray_mc --samples 200``, tt, commit d3d2588). The two 30-sample figures come from one distribution. Moving the segment length from 123.545 µm to 123.55 µm shifted the tracks by 2.5 nm, Magic then extracted the segments in another order, and each seed fell on another segment. Any change to the layout of osc_rarray can therefore move the 30-sample figure by a few hundredths of a percent either way, and past the limit. Doubling the unit width would halve the mismatch but quadruple the body capacitance of each resistor, now about 29 fF a unit by the kit's area and perimeter coefficients, which adds phase lag in the oscillator.

The mirror's systematic error is zero on the schematic, because the units are identical and see equal voltages. After extraction it comes only from wire resistance in the source and drain buses.
