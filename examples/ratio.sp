* ratio: systematic ratio errors of the example divider and mirror

Vdd vdd 0 {vdd}

* DIVIDER
* 100 mV across each resistor about mid-supply, current read at the B end
Vmid mid 0 {vdd/2}
Xdiv ta tb ba bb 0 ex_divider
Vta ta mid 50m
Vtb tb mid -50m
Vba ba mid 50m
Vbb bb mid -50m

* MIRROR
* 10 uA into the input, and the output held at the input voltage
Iin vdd d0 10u
Xmir d0 d1 0 ex_mirror
Ecopy d1h 0 d0 0 1
Vout d1h d1 0

.control
op
let rtop = 0.1 / i(vtb)
let rbot = 0.1 / i(vbb)
let divider_error_pct = abs(100 * (rbot / (3 * rtop) - 1))
let mirror_error_pct = abs(100 * (i(vout) / 20u - 1))
print rtop rbot divider_error_pct mirror_error_pct
.endc

.end
