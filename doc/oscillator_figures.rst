.. Written by doc/figures.py from signoff's values.csv; do not edit.

Every figure below comes from ``signoff run signoff/otra_quad_osc.toml`` at commit 7419b6d, on the schematic of views/otra_quad_osc.spice with views/otra.spice, views/bias.spice, views/vmid_buffer.spice and views/limiter.spice.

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
     - 1.3
     - 2.035
     - 1.465
   * - ``phase_error``: V01 to V02 phase error
     - <= 3
     - deg
     - 3.329
     - 3.524
     - 3.142
   * - ``thd_v02``: THD of V02
     - <= 5
     - %
     - 1.061
     - 1.206
     - 0.97
   * - ``supply_current``: supply current at 3.3 V
     - <= 400
     - uA
     - 292.5
     - 276.5
     - 308.9
   * - ``supply_sensitivity``: frequency against supply, larger half-range slope
     - <= 2
     - %/V
     - 0.4109
     - 0.3829
     - 0.4448
   * - ``freq_methods``: FFT frequency against the zero-crossing count
     - <= 0.5
     - %
     - 1.155e-07
     - 6.889e-06
     - 3.033e-06
   * - ``loop_crossing``: broken-loop 0 deg crossing against the formula
     - <= 3 at tt
     - %
     - 20
     - not run
     - not run
   * - ``limiter_amplitude``: settled V02 amplitude
     - >= 0.425, <= 0.575
     - V
     - 0.4693
     - 0.4701
     - 0.4641
   * - ``limiter_latch``: limiter current over G_latch \|V02 - VMID\|, greatest
     - <= 0.5
     - 
     - 0.4339
     - 0.4203
     - 0.4433
   * - ``osc_ring_lead``: inner ring's net lead at the formula frequency
     - >= 0.4, <= 1 at tt
     - deg
     - -3.862
     - not run
     - not run
   * - ``osc_ring_lead_most``: the same lead at every corner
     - <= 3
     - deg
     - -3.862
     - -4.264
     - -3.493

Supply current at 3.3 V while oscillating (µA), limit <= 400:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 289.5
     - 292.5
     - 294.2
   * - slow
     - 273.8
     - 275.6
     - 276.5
   * - fast
     - 308.9
     - 312.8
     - 316
