Latch bench
===========

The latch bench (``benches/osc/limiter.sp``) holds the limiter to the latch rule (dholp architecture, Amplitude) at each corner. The limiter is fed as in the oscillator, from IBNL and IBPL of the bias generator and from the VMID buffer. Its OUT is held at VMID by a copy of VMID, an ideal element of the bench that stands for OTRA3's p input and takes the limiter's current. A DC source sweeps V02 from 0 V to VDD in 10 mV steps. The sweep is made on two copies at once, one with the detector free and one whose hold node is tied to 0 V by a bench source, so that its MOS resistor is fully on at every point. R1, R3, R4, R5 and R6 are read from an instance of ``osc_rarray`` with 0.1 V across each resistor near mid-rail, and they give G_latch = g3 g6/g1 + g4 − g5 at the corner.

``dholp.measure.limiter`` divides the magnitude of the current into OUT by G_latch |V02 − VMID| at every point at least 20 mV from VMID, where the ratio is no longer 0/0. ``limiter.latch_ratio`` is the greatest over both sweeps, and the specification's row ``limiter_latch`` allows at most 0.5. The current that the threshold string draws from IN returns to VSS and only loads OTRA2's output, so it does not enter the figure.

.. list-table::
   :header-rows: 1

   * - corner
     - G_latch
     - ratio, detector free
     - ratio, hold at 0 V
     - worst V02
   * - tt
     - 15.18 µS
     - 0.3785
     - 0.3787
     - 3.3 V
   * - slow
     - 13.53 µS
     - 0.3537
     - 0.3541
     - 3.0 V
   * - fast
     - 17.02 µS
     - 0.3965
     - 0.3966
     - 3.6 V

The figures come from ``signoff sim signoff/otra_quad_osc.toml limiter --schematic --corner tt,slow,fast -j 2`` at commit 9f2e80f. The row is met at every corner, with 0.103 to spare at the fast corner. The worst point is the upper rail with the hold node at 0 V. Above the detector's threshold the free detector pulls hold low by itself, so the two sweeps agree there, and below VMID it leaves the resistor off.
