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
     - a ring that is open, not around every device, short of contact rows or pitch, not under one piece of Metal1, or without its supply label
   * - ``make check-rules``
     - ``dholp.checks.latchup``
     - N+ Activ outside NWell farther than 20 µm from a substrate tie (LU.b)
   * - ``make check-rules``
     - ``dholp.checks.wide_metal``
     - a space under the wide-line limit of Metal1 to Metal5 or TopMetal2

Each command prints a PASS line with its tightest figure for every clean cell and one line for every fault, and exits non-zero if any file fails. A missing, empty or unreadable GDS fails, and so does an empty ``build/gds``.

Guard rings
===========

A p ring is Activ inside pSD and outside NWell, and an n ring is Activ inside NWell and outside pSD. Each must be one closed band with one hole, and every gate, resistor body and MIM plate of the cell must lie in the hole of a ring. Every side must carry two rows of contacts that reach within 0.34 µm of both inner corners, with a centre pitch of at most 0.34 µm, and every contact must sit under one piece of Metal1 that covers the whole band. The band's Metal1 must carry VSS for a p ring and VDD for an n ring in the top cell.

Where a side has several faults, the line gives the worst (the largest pitch, the widest gap). The planted fault ``tests/faults/ring_contact_row.patch`` drops the inner row of the bottom side in the generator, and both sign-off configurations run it as ``ring_contact_row``.

LU.b
====

N+ is Activ not covered by pSD and outside NWell. A substrate tie is Activ inside pSD and outside NWell that carries a contact. The check finds, for each N+ area, the point farthest from every tie and reports its distance to the nearest one, which must be at most 20 µm. A cell with N+ and no tie fails.

The kit's deck flags only N+ that lies wholly out of reach and counts p+ Activ without a contact as a tie. Our check asks that every part of the N+ be within reach of a contacted tie, so it fails cases that the deck passes (the cases ``lub_over``, ``lub_corner_over``, ``lub_ring_over`` and ``lub_tie_no_contact`` in ``tests/cases/rule_cases.txt``).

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

The wide parts of a layer are found by shrinking it by half the width threshold and growing it back. Spaces come from a projection space check of the whole layer, so notches count as well as separate shapes. The run is the length of a facing edge pair that lies on the edge of a wide part.

The kit's deck agrees with our check on every under, at, narrow and short case, and on both cases with two violations. It gives no marker where both facing edges belong to wide lines (``m1e_both_wide``) or on a notch (``m1e_notch``), which our check flags. The deck was run by ``klayout -b -r`` on each case with one thread, and the command is in ``tests/test_rule_checks.py``.

Known misses
============

These cases stay in the tests as expected failures, and signoff/pending keeps the check's row open for them.

- ``m1e_jogged``: a neighbour that jogs by 5 nm splits a 1.2 µm run into two runs of 0.6 µm, so a 0.21 µm space passes. The run is measured per facing edge pair. The kit's deck misses it too.
- ``corner_gap``: a ring cut diagonally through a corner fails, but as an open band with no hole rather than as a gap on a side, because the gap search grows and shrinks the band with square steps.

Other limits of the checks, with no case yet:

- A ring that is not a rectangular band fails without its sides being checked, and the contacts, Metal1 and label of an open ring are checked only once it closes.
- A plain substrate tap strip that is not a loop fails as an open band. No cell has one.
- Contacts in the corner squares of a ring are not checked, and contacts share a row only if their centres lie within 0.08 µm across the side.
- The ring check does not ask that the ring kind suit the devices, nor checks the NWell enclosure of an n ring or the band width.
- LU.b ignores PWell block and nSD block layers, and the wide-line check does not leave out inductor regions from TM2.bR, so it is stricter there.
