* growth_7to8: the 2 pF loop at R4:R5 = 7:8 and code 8 with linear OTRAs of R0 = 10 MOhm and Rin = 2 kOhm

* The OTRA model is the one of the loop analysis with Cp = 0 and no pole, so the growth rate of
* this run is comparable with the analysis root. The outputs stay under 25 mV and nothing limits.

.include otra_linear.inc

.param r0=10meg rin=2k
.param c=2p r1=80k r2=80k r3=80k r4=112k r5=128k r6=80k

* OTRA1: R1 from V03 into p, R6 from V02 and C1 from V01 into n
X1 p1 n1 v01 0 otra_linear r0={r0} rin={rin}
R1 v03 p1 {r1}
R6 v02 n1 {r6}
C1 v01 n1 {c}

* OTRA2: R2 from V01 into p, C2 from V02 into n
X2 p2 n2 v02 0 otra_linear r0={r0} rin={rin}
R2 v01 p2 {r2}
C2 v02 n2 {c}

* OTRA3: R5 from V02 into p, R4 from V02 and R3 and C3 from V03 into n
X3 p3 n3 v03 0 otra_linear r0={r0} rin={rin}
R5 v02 p3 {r5}
R4 v02 n3 {r4}
R3 v03 n3 {r3}
C3 v03 n3 {c}

* START
.ic v(v02)=1m

* 100 steps a cycle over 2020 cycles of about 1 us, of which the first 5 are left out
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10n 2.02m 0 10n uic
wrdata growth_7to8.data v(v02)
.endc

.end
