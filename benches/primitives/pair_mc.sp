* pair_mc: input offset of the reference differential pairs at one mismatch sample

* 10 uA in every unit finger at balance, so each tail carries twice the fingers of one side
.param iunit=10u

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vid id 0 0
Eg1 g1 cm id 0 0.5
Eg2 g2 cm id 0 -0.5

* NMOS PAIRS
* Both drains of a pair sit at one fixed voltage, and a 0 V source in each reads its current.
Vnd nd 0 {vdd/2+0.5}
Xna g1 g2 na1 na2 nas 0 npair_w2l1
Ina nas 0 {4*iunit}
Vna1 nd na1 0
Vna2 nd na2 0

Xnb g1 g2 nb1 nb2 nbs 0 npair_w4l1
Inb nbs 0 {8*iunit}
Vnb1 nd nb1 0
Vnb2 nd nb2 0

* PMOS PAIRS
Vpd pd 0 {vdd/2-0.5}
Xpa g1 g2 pa1 pa2 pas vdd ppair_w2l1
Ipa vdd pas {4*iunit}
Vpa1 pa1 pd 0
Vpa2 pa2 pd 0

Xpb g1 g2 pb1 pb2 pbs vdd ppair_w5l1
Ipb vdd pbs {8*iunit}
Vpb1 pb1 pd 0
Vpb2 pb2 pd 0

* OFFSET
* The offset is the input V(G1) - V(G2) at which both drain currents are equal. A 0.25 mV
* step is fine enough, because the current difference is linear within a step.
.control
dc vid -100m 100m 0.25m
let npair_w2l1_difference = i(vna1) - i(vna2)
let npair_w4l1_difference = i(vnb1) - i(vnb2)
let ppair_w2l1_difference = i(vpa1) - i(vpa2)
let ppair_w5l1_difference = i(vpb1) - i(vpb2)
meas dc npair_w2l1_balance when npair_w2l1_difference=0
meas dc npair_w4l1_balance when npair_w4l1_difference=0
meas dc ppair_w2l1_balance when ppair_w2l1_difference=0
meas dc ppair_w5l1_balance when ppair_w5l1_difference=0
let npair_w2l1_mv = 1000 * npair_w2l1_balance
let npair_w4l1_mv = 1000 * npair_w4l1_balance
let ppair_w2l1_mv = 1000 * ppair_w2l1_balance
let ppair_w5l1_mv = 1000 * ppair_w5l1_balance
.endc

* One value a sample: the signed offset of the pair that is furthest off in that sample. The
* 3-sigma row is the spread of these worst values, not of any one pair. The sign is kept,
* because the statistic is taken about the mean of the samples.
.control
set parts = ( npair_w2l1_mv npair_w4l1_mv ppair_w2l1_mv ppair_w5l1_mv )
set figure = offset_mv
.endc
.include signed_worst.inc

.end
