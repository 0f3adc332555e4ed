* worked_example: the three-OTRA oscillator of Section 3.5 with behavioural OTRAs

* Section 3.5 of "Implementation of Third Order Quadrature Sinusoidal Oscillator Employing OTRAs":
* C1 = C2 = C3 = 0.1 nF, R1 = R2 = R3 = R6 = 5 kOhm, R4 = 7 kOhm, R5 = 8 kOhm, supplies of +-2.5 V.
* The OTRA model (R0, Cp, Rin, non-dominant pole) is the one the analysis uses, so its poles are
* comparable with the small-signal phase of this run.

.include otra_behavioural.inc

.param r0=10meg cp=0.1p rin=50 fp=100meg vlimit=2.2
.param c=0.1n r1=5k r2=5k r3=5k r4=7k r5=8k r6=5k

* OTRA1: R1 from V03 into p, R6 from V02 and C1 from V01 into n
X1 p1 n1 v01 0 otra_behavioural r0={r0} cp={cp} rin={rin} fp={fp} vlimit={vlimit}
R1 v03 p1 {r1}
R6 v02 n1 {r6}
C1 v01 n1 {c}

* OTRA2: R2 from V01 into p, C2 from V02 into n
X2 p2 n2 v02 0 otra_behavioural r0={r0} cp={cp} rin={rin} fp={fp} vlimit={vlimit}
R2 v01 p2 {r2}
C2 v02 n2 {c}

* OTRA3: R5 from V02 into p, R4 from V02 and R3 and C3 from V03 into n
X3 p3 n3 v03 0 otra_behavioural r0={r0} cp={cp} rin={rin} fp={fp} vlimit={vlimit}
R5 v02 p3 {r5}
R4 v02 n3 {r4}
R3 v03 n3 {r3}
C3 v03 n3 {c}

* START
* 1 mV on C2 starts the growth from well inside the small-signal range.
.ic v(v02)=1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5n 0.6m 0 5n uic
wrdata worked_example.data v(v01) v(v02) v(v03)
.endc

.end
