.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff run signoff/otra_quad_osc.toml`` at commit ebca688, on the schematic of views/otra.spice, biased by views/bias.spice and views/vmid_buffer.spice.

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
     - 178.2
     - 161.2
     - 157.6
   * - ``otra_zin``: \|Zin\| at 1 MHz, greatest
     - <= 1000
     - Ohm
     - 625.4
     - 841.2
     - 515.2
   * - ``otra_int_error``: integrator frequency error, largest magnitude
     - <= 2.5; <= 2 at tt
     - %
     - 3.371
     - 4.243
     - 3.03
   * - ``otra_lead_low``: integrator lead at 1 MHz, least
     - >= 0.4
     - deg
     - -2.802
     - -4.587
     - -1.68
   * - ``otra_lead_high``: integrator lead at 1 MHz, greatest
     - <= 0.7
     - deg
     - -1.431
     - -2.347
     - -0.8699
   * - ``otra_gain``: p to n gain difference, largest magnitude
     - <= 0.5
     - %
     - 0.06991
     - 0.2206
     - 0.2978
   * - ``otra_pm``: phase margin, least
     - >= 60
     - deg
     - 64.14
     - 60.56
     - 63.76
   * - ``otra_gm``: gain margin, least
     - >= 10
     - dB
     - 11.13
     - 12.41
     - 10.17
   * - ``otra_peak``: closed-loop peak, greatest
     - <= 1.2
     - 
     - 1.159
     - 1.198
     - 1.162
   * - ``otra_thd``: THD, greatest of the five cases, VDD = 3.0 V
     - <= 1
     - %
     - 1.662
     - 2.292
     - 1.121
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
     - 89.19
     - 90.33
     - 91.25
   * - slow
     - 84.25
     - 85.12
     - 85.66
   * - fast
     - 95.16
     - 96.66
     - 98.06

Mismatch over 30 samples at tt (stretch rows):

- sigma of the p to n gain difference (``otra_gain_sigma``): 4.289 %
- sigma of the input offset current (``otra_ios_sigma``): 895.8 nA
