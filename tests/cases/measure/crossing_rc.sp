* crossing_rc: an RC band-pass whose phase crosses 0 deg at 1/(2 pi R C), and two series RC branches of known lead

* Vtest drives R and C in series into R and C in parallel, so T = 1/(3 + j(w R C - 1/(w R C))).
* With R = 80 kOhm and C = 2 pF the phase falls through 0 deg at 994.718 kHz.
Vtest t 0 dc 0 ac 1
Rseries t m 80k
Cseries m x 2p
Rshunt x 0 80k
Cshunt x 0 2p

* OTRA1's place: the lead of V01 over Iir1 - Iir6, which is the current of Rz1 and C1, is atan(w Rz1 C1).
V01 v01 0 dc 0 ac 1
Vir1 v01 n1 0
Rz1 n1 c1 1k
C1 c1 0 2p
Vir6 n1 r6 0
R6 r6 0 80k

* OTRA2's place: the lead of V02 over Iir2 is atan(w Rz2 C2).
V02 v02 0 dc 0 ac 1
Vir2 v02 n2 0
Rz2 n2 c2 2k
C2 c2 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 1000 500k 2meg
let loop = v(x)/v(t)
wrdata crossing_rc.data loop v(v01) v(v02) i(vir1) i(vir6) i(vir2)
.endc

.end
