* caparray_mc: ratio error of the reference cap_cmim arrays at one mismatch sample

* Each capacitor is read on its own. Its top plate takes a 1 V AC drive while every other net
* stays at AC ground, and a 0 V source at its bottom plate reads the current that crosses it,
* so capacitance from the plates to the substrate and to the other capacitors is left out.

* SUPPLY AND CAPACITORS
Vmid mid 0 {vdd/2}
Xa a1t a1b a2t a2b a3t a3b 0 cap_array_3x2p
Va1t a1t mid dc 0 ac 0
Va1b a1b 0 0
Va2t a2t mid dc 0 ac 0
Va2b a2b 0 0
Va3t a3t mid dc 0 ac 0
Va3b a3b 0 0

Xb b1t b1b b2t b2b 0 cap_ratio_1to4
Vb1t b1t mid dc 0 ac 0
Vb1b b1b 0 0
Vb2t b2t mid dc 0 ac 0
Vb2b b2b 0 0

* CAPACITANCES
* Every AC run opens a plot of its own, so each capacitance is read back from its plot by name.
.control
foreach capacitor a1 a2 a3 b1 b2
  alter v{$capacitor}t acmag=1
  ac lin 1 1meg 1meg
  let capacitance = imag(i(v{$capacitor}b)) / (2 * pi * real(frequency))
  set plot_{$capacitor} = $curplot
  alter v{$capacitor}t acmag=0
end
setplot const
let cap_array_3x2p_c1 = {$plot_a1}.capacitance
let cap_array_3x2p_c2 = {$plot_a2}.capacitance
let cap_array_3x2p_c3 = {$plot_a3}.capacitance
let cap_ratio_1to4_c1 = {$plot_b1}.capacitance
let cap_ratio_1to4_c2 = {$plot_b2}.capacitance
print cap_array_3x2p_c1 cap_array_3x2p_c2 cap_array_3x2p_c3 cap_ratio_1to4_c1 cap_ratio_1to4_c2
let c1_c2_pct = 100 * (cap_array_3x2p_c1 / cap_array_3x2p_c2 - 1)
let c2_c3_pct = 100 * (cap_array_3x2p_c2 / cap_array_3x2p_c3 - 1)
let c2_c1_pct = 100 * (cap_ratio_1to4_c2 / cap_ratio_1to4_c1 / 4 - 1)
.endc

* One value a sample: the signed error of the ratio that is furthest off in that sample. The
* 3-sigma row is the spread of these worst values, not of any one ratio. The sign is kept,
* because the statistic is taken about the mean of the samples.
.control
set parts = ( c1_c2_pct c2_c3_pct c2_c1_pct )
set figure = ratio_error_pct
.endc
.include signed_worst.inc

.end
