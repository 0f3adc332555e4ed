=============
Layout checks
=============

Three checks of our own run on every built GDS beside the kit's DRC deck. RC extraction can't see a guard ring that is open or short of contacts, so the rings have a check of their own, and two of the kit's rules are measured again in scripts that report the figure and its place.

.. list-table::
   :header-rows: 1

   * - command
     - module
     - what fails
   * - ``make check-rings``
     - ``dholp.checks.rings``
     - a ring that is open, not around every device or of the wrong kind for one, short of contact rows or pitch on a side or corner, not under one piece of Metal1, short of NWell enclosure, or without its supply label
   * - ``make check-rules``
     - ``dholp.checks.latchup``
     - N+ Activ outside NWell farther than 20 µm from a substrate tie (LU.b)
   * - ``make check-rules``
     - ``dholp.checks.wide_metal``
     - a space under the wide-line limit of Metal1 to Metal5 or TopMetal2

Each command prints a PASS line with its tightest figure for every clean cell and one line for every fault, and exits non-zero if any file fails. A missing, empty or unreadable GDS fails, and so does an empty ``build/gds``. A check that finds none of the layers it reads fails with a line that names them with their GDS layer and datatype, and adds any shapes it found on other datatypes of those layers (a drawing on the pin datatype, for example). LU.b reads Activ (1/0), and the wide-line check reads Metal1 to Metal5 and TopMetal2.

Guard rings
===========

A p ring is Activ inside pSD and outside NWell, and an n ring is Activ inside NWell and outside pSD. Each must be one closed band with one hole. Every device of the cell must lie in the hole of a ring, and the innermost ring around it must be of the kind in the table below, so a p ring inside an n ring may hold nmos gates but an n ring inside a p ring may not.

.. list-table::
   :header-rows: 1

   * - device
     - found as
     - ring
   * - nmos gate
     - GatPoly over Activ outside NWell
     - p
   * - pmos gate
     - GatPoly over Activ inside NWell
     - n
   * - resistor body
     - PolyRes marker
     - p
   * - MIM capacitor
     - MIM
     - p

Every side must carry two rows of contacts that reach within 0.34 µm of both inner corners, with a centre pitch of at most 0.34 µm. Each corner square must carry both rows of one of the two sides that meet there. Those rows run on from the side into the square at the same pitch, and each must end at most 0.49 µm from the outer edge of the ring, measured to the centre of its last contact. Beyond that, one more contact at the pitch would fit inside the 0.07 µm Activ enclosure of Cont (Cnt.c). The corner belongs to the side whose rows step into it at the smaller pitch, and a step into the corner is reported as that side's pitch. Our generator runs the left and right rows through the corners and stops the bottom and top rows 0.3 µm short of them.

Every contact must sit under one piece of Metal1 that covers the whole band, so a Metal1 band even 5 nm narrower than the diffusion fails. The NWell must enclose the band of an n ring by 0.62 µm inside ThickGateOx (NW.e1) and by 0.24 µm outside it (NW.e), on the outer edges and, where the well has a hole, on the inner ones. The band's Metal1 must carry VSS for a p ring and VDD for an n ring in the top cell.

Where a side has several faults, the line gives the worst (the largest pitch, the widest gap, the largest bare piece of band, the least enclosure). The planted fault ``tests/faults/ring_contact_row.patch`` drops the inner row of the bottom side in the generator, and the primitives' sign-off configuration runs it as ``ring_contact_row``.

LU.b
====

N+ is Activ not covered by pSD and outside NWell. A substrate tie is Activ inside pSD and outside NWell that carries a contact, so p+ Activ without a contact does not count. The check finds, for each N+ area, the point farthest from every tie and reports its distance to the nearest one, which must be at most 20 µm. Every part of the N+ must be within reach, not just some of it. A cell with N+ and no tie fails, and so does a cell with no Activ at all.

Wide-line spacing
=================

.. list-table::
   :header-rows: 1

   * - rule
     - layers
     - line wider than
     - parallel run above
     - space at least
   * - M1.e
     - Metal1
     - 0.3 µm
     - 1 µm
     - 0.22 µm
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 µm
     - 1 µm
     - 0.24 µm
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10 µm
     - 10 µm
     - 0.6 µm
   * - TM2.bR
     - TopMetal2
     - 5 µm
     - 50 µm
     - 5 µm

The wide parts of a layer are found by shrinking it by half the width threshold and growing it back. Spaces come from a projection space check of the whole layer, so notches count as well as separate shapes, and a space between two wide lines counts like any other (the cases ``m1e_notch`` and ``m1e_both_wide``). The run is the length of a facing edge pair that lies on the edge of a wide part. A cell with no shapes on any of the six layers fails.

Known misses
============

These cases stay in the tests as expected failures, and signoff/pending keeps the check's row open for them.

- ``m1e_jogged``: a neighbour that jogs by 5 nm splits a 1.2 µm run into two runs of 0.6 µm, so a 0.21 µm space passes. The run is measured per facing edge pair.
- ``corner_gap``: a ring cut diagonally through a corner fails, but as an open band with no hole rather than as a gap on a side, because the gap search grows and shrinks the band with square steps.

Other limits of the checks, with no case yet:

- A ring that is not a rectangular band fails without its sides being checked, and the contacts, Metal1, NWell and label of an open ring are checked only once it closes.
- A plain substrate tap strip that is not a loop fails as an open band. No cell has one.
- Contacts share a row only if their centres lie within 0.08 µm across the side.
- Neither the width of the band nor the pSD enclosure of a p ring is checked.
- Only nmos and pmos gates, resistor bodies and MIM plates are matched to a ring kind. A device inside two rings is judged by the inner one alone.
- LU.b ignores PWell block and nSD block layers, and the wide-line check does not leave out inductor regions from TM2.bR, so it is stricter there.
