* mirror_mc: output current error of the reference mirrors at one mismatch sample

.include mirror_circuit.inc
.include mirror_errors.inc

* One value a sample: the signed error of the output that is furthest off. It keeps its sign,
* because the 3-sigma statistic is taken about the mean of the samples.
.control
set parts = ( $outputs )
set figure = ratio_error_pct
.endc
.include signed_worst.inc

.end
