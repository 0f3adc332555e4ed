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
     - size of one unit finger, at least 1.0 by 0.5
   * - ratios
     - whole numbers, two or more, the first being the diode-connected input
   * - units
     - unit fingers for each step of the ratio
   * - arrangement
     - ``common_centroid`` (symmetric about the centre, at most one odd unit count) or ``interdigitated``
   * - dummies
     - dummy fingers at each end, every terminal on the ring's supply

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
     - size of one unit finger, at least 1.0 by 0.5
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
     - body of one segment
   * - resistors
     - ``(name, count)`` pairs, each resistor being ``count`` segments in series
   * - dummies
     - dummy segments at each end, both heads on VSS

Each resistor has the ports NAMEA and NAMEB, and VSS is the substrate and the p+ ring. The segments stand in one row. Their order is symmetric about the centre, with the odd segment of each resistor in the middle and the one of the resistor with fewest segments nearest the centre. Each resistor runs left to right and turns at alternate ends, so every link joins two heads on the same side. Metal1 stubs rise from the heads to Metal2 tracks above and below the row, and nets whose spans keep a space between them share a track.

Magic writes the segment cells without EXTBlock (111/0), and the rhigh cells also without nSD (7/0), which leaves LVS with no resistor at all. ``dholp.gdsfix`` therefore copies each segment cell's pSD outline to EXTBlock, and to nSD for rhigh, after Magic has written the GDS. The layer test in ``tests/test_layout.py`` reads both layers back over every body of every resistor cell, and a second test holds that Magic alone still leaves them out.

Capacitor array
===============

``CapArray(name, side, capacitors, rows)``

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - side
     - MIM side of one square unit, 6 to 30 on the 5 nm grid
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

Every tab, line and TopVia1 landing is centred on the 5 nm grid before its edges are drawn. The tabs sit a quarter of the side from the unit's centre, which is off the grid for most sides, and a 1.64 µm TopMetal1 tab centred there came out 1.635 µm wide once both edges were snapped (TM1.a at side 11.45 before commit d78fef3). ``tests/test_arrays.py`` reads the Tcl of 59 sides from 6 to 30 and holds every TopMetal1, Metal5 and TopVia1 rectangle at a width the array draws, and no narrower than 1.64 for TopMetal1 or 0.2 for Metal5.

Guard ring
==========

``GuardRing(name, kind, inner, width=1.0, rows=2, net=None)`` is a closed band of diffusion under Metal1 around the box ``inner``, with ``rows`` rows of contacts at 0.34 pitch along every side. Kind ``p`` is p+ in the substrate, tied to VSS, and kind ``n`` is n+ in an NWell that reaches 0.62 beyond the band, tied to VDD. ``net`` names another supply. ``rows`` is at least 1, and ``width`` must hold the contact rows with 0.1 to spare on each side, which is 0.7 for two rows. The ring's subcircuit has the one port ``net`` and no devices.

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
