.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff sim signoff/otra_quad_osc.toml osc startup loop limiter otra_dc otra_zin otra_int otra_loop otra_gain otra_thd otra_mc bias vmid --schematic`` at commit 511d58f, on the schematic of views/otra.spice, biased by views/bias.spice and views/vmid_buffer.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - unit
     - tt
     - slow
     - fast
   * - ``otra_r0``: R0, least over the loads
     - >= 30
     - MOhm
     - 187.2
     - 165.6
     - 171.5
   * - ``otra_zin``: \|Zin\| at 1 MHz, greatest
     - <= 1000
     - Ohm
     - 625.4
     - 841.2
     - 515.2
   * - ``otra_int_error``: integrator frequency error, largest magnitude
     - <= 2.5; <= 2 at tt
     - %
     - 3.248
     - 4.18
     - 2.814
   * - ``otra_lead_low``: integrator lead at 1 MHz, least
     - >= 0.4
     - deg
     - -2.779
     - -4.567
     - -1.642
   * - ``otra_lead_high``: integrator lead at 1 MHz, greatest
     - <= 0.7
     - deg
     - -1.406
     - -2.33
     - -0.8282
   * - ``otra_gain``: p to n gain difference, largest magnitude
     - <= 0.5
     - %
     - 0.04852
     - 0.2308
     - 0.2608
   * - ``otra_pm``: phase margin, least
     - >= 60
     - deg
     - 64.17
     - 60.63
     - 63.68
   * - ``otra_gm``: gain margin, least
     - >= 10
     - dB
     - 11.1
     - 12.4
     - 10.1
   * - ``otra_peak``: closed-loop peak, greatest
     - <= 1.2
     - 
     - 1.16
     - 1.198
     - 1.165
   * - ``otra_thd``: THD, greatest of the five cases, VDD = 3.0 V
     - <= 1
     - %
     - 1.492
     - 2.281
     - 0.8432
   * - ``otra_vin``: inputs against VMID, largest magnitude
     - <= 10
     - mV
     - 1.613
     - 2.402
     - 1.035

Supply current at 3.3 V, the VDD pin and the IBN current (µA), limit <= 100:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 89.48
     - 90.58
     - 91.46
   * - slow
     - 84.53
     - 85.36
     - 85.86
   * - fast
     - 95.47
     - 96.92
     - 98.28

Mismatch over 30 samples at tt (stretch rows):

- sigma of the p to n gain difference (``otra_gain_sigma``): 3.674 %
- sigma of the input offset current (``otra_ios_sigma``): 857 nA
