* mirror_mc: output current error of the reference mirrors at one mismatch sample

.include mirror_circuit.inc
.include mirror_errors.inc

* One value a sample: the signed error of the output that is furthest off in that sample. The
* 3-sigma row is the spread of these worst values, not of any one output. The sign is kept,
* because the statistic is taken about the mean of the samples.
.control
set parts = ( $outputs )
set figure = ratio_error_pct
.endc
.include signed_worst.inc

.end
