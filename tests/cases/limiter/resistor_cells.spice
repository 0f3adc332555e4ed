* The bias outputs only need a path to ground.
.subckt bias IBN1 IBN2 IBN3 IBNL IBNV IBP1 IBP2 IBP3 IBPL VDD VSS
R1 IBN1 VSS 1meg
R2 IBN2 VSS 1meg
R3 IBN3 VSS 1meg
R4 IBNL VSS 1meg
R5 IBNV VSS 1meg
R6 IBP1 VSS 1meg
R7 IBP2 VSS 1meg
R8 IBP3 VSS 1meg
R9 IBPL VSS 1meg
.ends bias

* VMID is exactly VDD/2, since nothing draws from the divider.
.subckt vmid_buffer VMID IBN VDD VSS
Rtop VDD VMID 100k
Rbottom VMID VSS 100k
Rbias IBN VSS 1meg
.ends vmid_buffer

* 400 kOhm from IN to OUT, and 200 kOhm more once hold is pulled from VDD to 0 V. The stand-in
* detector pulls hold down while IN is 0.35 V over the mean, which follows IN unless a bench holds it.
.subckt limiter IN OUT VMID IBN IBP VDD VSS
Rfree IN OUT 400k
Rmean IN mean 1e12
Rpull VDD hold 1meg
Sfiring hold VSS IN mean firing
Ssaturated IN mid VDD hold saturating
Rsaturated mid OUT 200k
.model firing sw vt=0.35 vh=0.01 ron=1m roff=1e15
.model saturating sw vt=1 vh=0.1 ron=1m roff=1e15
.ends limiter

* R1 = R3 = R6 = 80 kOhm, R4 = 112 kOhm and R5 = 160 kOhm, so g3 g6/g1 + g4 - g5 = 15.178571 uS
.subckt osc_rarray R1A R1B R3A R3B R4A R4B R5A R5B R6A R6B VSS
R1 R1A R1B 80k
R3 R3A R3B 80k
R4 R4A R4B 112k
R5 R5A R5B 160k
R6 R6A R6B 80k
.ends osc_rarray
