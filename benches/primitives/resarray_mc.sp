* resarray_mc: ratio error of the oscillator's rppd array at one mismatch sample

* The rhigh array is read in the same runs. Its ratio is printed under its own names and kept out
* of the figure, which the specification gives to the rppd array.

* 100 mV across every resistor, centred on mid-supply as in the oscillator
.param vacross=0.1

* SUPPLY AND RESISTORS
* Each end of a resistor has its own source, and the current is read at the B end.
Vmid mid 0 {vdd/2}
Xr r1a r1b r3a r3b r4a r4b r5a r5b r6a r6b 0 osc_rarray
Vr1a r1a mid {vacross/2}
Vr1b r1b mid {-vacross/2}
Vr3a r3a mid {vacross/2}
Vr3b r3b mid {-vacross/2}
Vr4a r4a mid {vacross/2}
Vr4b r4b mid {-vacross/2}
Vr5a r5a mid {vacross/2}
Vr5b r5b mid {-vacross/2}
Vr6a r6a mid {vacross/2}
Vr6b r6b mid {-vacross/2}

Xh h1a h1b h2a h2b 0 rhigh_ratio
Vh1a h1a mid {vacross/2}
Vh1b h1b mid {-vacross/2}
Vh2a h2a mid {vacross/2}
Vh2b h2b mid {-vacross/2}

* RATIOS
.control
op
let across = v(r1a) - v(r1b)
let r1 = across / i(vr1b)
let r3 = across / i(vr3b)
let r4 = across / i(vr4b)
let r5 = across / i(vr5b)
let r6 = across / i(vr6b)
print r1 r3 r4 r5 r6
* The ratios that matter in the oscillator: R4:R5 sets the margin of g4 = g5, and R1 and R3 are
* held to R6.
let r4_r5_pct = 100 * ((r4 / r5) / (7 / 10) - 1)
let r1_r6_pct = 100 * (r1 / r6 - 1)
let r3_r6_pct = 100 * (r3 / r6 - 1)
let rhigh_r1 = across / i(vh1b)
let rhigh_r2 = across / i(vh2b)
let rhigh_r2_r1_pct = 100 * ((rhigh_r2 / rhigh_r1) / 2 - 1)
print rhigh_r1 rhigh_r2 rhigh_r2_r1_pct
.endc

* One value a sample: the signed error of the ratio that is furthest off in that sample. The
* 3-sigma row is the spread of these worst values, not of any one ratio. The sign is kept,
* because the statistic is taken about the mean of the samples.
.control
set parts = ( r4_r5_pct r1_r6_pct r3_r6_pct )
set figure = ratio_error_pct
.endc
.include signed_worst.inc

.end
