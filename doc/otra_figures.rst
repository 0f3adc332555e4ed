.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff run signoff/otra_quad_osc.toml`` at commit bbe859b, on the schematic of views/otra.spice, biased by views/bias.spice and views/vmid_buffer.spice.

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
     - 151.1
     - 127
     - 147.3
   * - ``otra_zin``: \|Zin\| at 1 MHz, greatest
     - <= 1000
     - Ohm
     - 756.7
     - 951.9
     - 654.2
   * - ``otra_int_error``: integrator frequency error, largest magnitude
     - <= 2.5; <= 2 at tt
     - %
     - 3.747
     - 4.866
     - 3.207
   * - ``otra_lead_low``: integrator lead at 1 MHz, least
     - >= 0.4
     - deg
     - -2.759
     - -4.483
     - -1.615
   * - ``otra_lead_high``: integrator lead at 1 MHz, greatest
     - <= 0.7
     - deg
     - -1.389
     - -2.299
     - -0.8
   * - ``otra_gain``: p to n gain difference, largest magnitude
     - <= 0.5
     - %
     - 0.07917
     - 0.175
     - 0.2704
   * - ``otra_pm``: phase margin, least
     - >= 60
     - deg
     - 64.16
     - 60.99
     - 63.43
   * - ``otra_gm``: gain margin, least
     - >= 10
     - dB
     - 12.47
     - 13.89
     - 11.5
   * - ``otra_peak``: closed-loop peak, greatest
     - <= 1.2
     - 
     - 1.16
     - 1.191
     - 1.166
   * - ``otra_thd``: THD, greatest of the five cases, VDD = 3.0 V
     - <= 1
     - %
     - 1.876
     - 2.474
     - 1.087
   * - ``otra_vin``: inputs against VMID, largest magnitude
     - <= 10
     - mV
     - 3.787
     - 5.988
     - 2.008

Supply current at 3.3 V, the VDD pin and the IBN current (µA), limit <= 100:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 88.72
     - 89.72
     - 90.5
   * - slow
     - 83.88
     - 84.6
     - 85.01
   * - fast
     - 94.6
     - 95.95
     - 97.2

Mismatch over 30 samples at tt (stretch rows):

- sigma of the p to n gain difference (``otra_gain_sigma``): 8.225 %
- sigma of the input offset current (``otra_ios_sigma``): 1987 nA
