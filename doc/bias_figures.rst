.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff run signoff/otra_quad_osc.toml`` at commit bbe859b, on the schematic of views/bias.spice and views/vmid_buffer.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - unit
     - tt
     - slow
     - fast
   * - ``bias_supply``: output current against supply, steepest half-range slope
     - <= 2
     - %/V
     - 0.7092
     - 0.7787
     - 0.6699
   * - ``bias_startup``: 1 when every start-up case starts from off and settles
     - >= 1
     - 
     - 1
     - 1
     - 1
   * - ``vmid_error``: VMID against VDD/2, largest magnitude
     - <= 10
     - mV
     - 1.177
     - 0.8504
     - 1.188
   * - ``vmid_pm``: VMID buffer phase margin
     - >= 60
     - deg
     - 86.63
     - 87.26
     - 86.03

Least output current (µA), limit >= 2.1:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 2.341
     - 2.352
     - 2.361
   * - slow
     - 2.201
     - 2.207
     - 2.208
   * - fast
     - 2.508
     - 2.525
     - 2.547

Greatest output current (µA), limit <= 2.6:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 2.348
     - 2.358
     - 2.367
   * - slow
     - 2.211
     - 2.216
     - 2.216
   * - fast
     - 2.513
     - 2.53
     - 2.551

Supply current of the bias generator and VMID buffer at 3.3 V (µA), limit <= 40:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 22.88
     - 22.97
     - 23.04
   * - slow
     - 21.43
     - 21.48
     - 21.49
   * - fast
     - 24.67
     - 24.79
     - 24.93
