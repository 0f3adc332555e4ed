.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff run signoff/otra_quad_osc.toml`` at commit ebca688, on the schematic of views/otra_quad_osc.spice with views/otra.spice, views/bias.spice, views/vmid_buffer.spice and views/limiter.spice.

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
     - 1.66
     - 1.695
     - 1.659
   * - ``phase_error``: V01 to V02 phase error
     - <= 3
     - deg
     - 3.497
     - 3.683
     - 3.495
   * - ``thd_v02``: THD of V02
     - <= 5
     - %
     - 1.507
     - 1.328
     - 2.389
   * - ``supply_current``: supply current at 3.3 V
     - <= 400
     - uA
     - 294.3
     - 278.2
     - 310.8
   * - ``supply_sensitivity``: frequency against supply, larger half-range slope
     - <= 2
     - %/V
     - 0.9516
     - 0.5363
     - 1.626
   * - ``freq_methods``: FFT frequency against the zero-crossing count
     - <= 0.5
     - %
     - 2.766e-08
     - 7.979e-06
     - 3.351e-06
   * - ``loop_crossing``: broken-loop 0 deg crossing against the formula
     - <= 3 at tt
     - %
     - 20
     - not run
     - not run
   * - ``limiter_amplitude``: settled V02 amplitude
     - >= 0.425, <= 0.575
     - V
     - 0.495
     - 0.4941
     - 0.4889
   * - ``limiter_latch``: limiter current over G_latch \|V02 - VMID\|, greatest
     - <= 0.5
     - 
     - 0.4339
     - 0.4203
     - 0.4433
   * - ``osc_ring_lead``: inner ring's net lead at the formula frequency
     - >= 0.4, <= 1 at tt
     - deg
     - -3.902
     - not run
     - not run
   * - ``osc_ring_lead_most``: the same lead at every corner
     - <= 3
     - deg
     - -3.902
     - -4.318
     - -3.626

Supply current at 3.3 V while oscillating (µA), limit <= 400:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 291.3
     - 294.3
     - 296.4
   * - slow
     - 274.9
     - 277.3
     - 278.2
   * - fast
     - 310.8
     - 315
     - 318.7
