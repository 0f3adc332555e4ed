.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff sim signoff/otra_quad_osc.toml osc startup loop limiter --schematic`` at commit 511d58f, on the schematic of views/otra_quad_osc.spice with views/otra.spice, views/bias.spice, views/vmid_buffer.spice and views/limiter.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - unit
     - tt
     - slow
     - fast
   * - ``startup``: start-up to 90 % of the settled V02 amplitude, worst of four starts
     - <= 200
     - us
     - 1.602
     - 1.712
     - 1.313
   * - ``phase_error``: V01 to V02 phase error
     - <= 3
     - deg
     - 3.365
     - 3.629
     - 3.168
   * - ``thd_v02``: THD of V02
     - <= 5
     - %
     - 1.022
     - 1.179
     - 0.9443
   * - ``supply_current``: supply current at 3.3 V
     - <= 400
     - uA
     - 295.1
     - 278.9
     - 311.7
   * - ``supply_sensitivity``: frequency against supply, larger half-range slope
     - <= 2
     - %/V
     - 0.3026
     - 0.254
     - 0.354
   * - ``freq_methods``: FFT frequency against the zero-crossing count
     - <= 0.5
     - %
     - 5.114e-06
     - 1.002e-05
     - 1.269e-06
   * - ``loop_crossing``: broken-loop 0 deg crossing against the formula
     - <= 3 at tt
     - %
     - 20
     - not run
     - not run
   * - ``limiter_amplitude``: settled V02 amplitude
     - >= 0.425, <= 0.575
     - V
     - 0.4943
     - 0.4938
     - 0.4875
   * - ``limiter_latch``: limiter current over G_latch \|V02 - VMID\|, greatest
     - <= 0.5
     - 
     - 0.4339
     - 0.4203
     - 0.4433
   * - ``osc_ring_lead``: inner ring's net lead at the formula frequency
     - >= 0.4, <= 1 at tt
     - deg
     - -3.831
     - not run
     - not run
   * - ``osc_ring_lead_most``: the same lead at every corner
     - <= 3
     - deg
     - -3.831
     - -4.279
     - -3.478

Supply current at 3.3 V while oscillating (µA), limit <= 400:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 292.2
     - 295.1
     - 297.2
   * - slow
     - 276
     - 278.1
     - 278.9
   * - fast
     - 311.7
     - 315.8
     - 319.3
