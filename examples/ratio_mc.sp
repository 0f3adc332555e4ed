* ratio_mc: divider ratio error at one mismatch sample

Vmid mid 0 {vdd/2}
Xdiv ta tb ba bb 0 ex_divider
Vta ta mid 50m
Vtb tb mid -50m
Vba ba mid 50m
Vbb bb mid -50m

* signed, because the 3-sigma statistic is taken about the mean of the samples
.control
op
let divider_error_pct = 100 * (i(vtb) / (3 * i(vbb)) - 1)
print divider_error_pct
.endc

.end
