* otra_quad_osc: written by dholp.cells.osc; do not edit
* three-OTRA quadrature oscillator at the nominal code, with its bias, mid-rail buffer and amplitude
* limiter; R2 and the series lead resistors from python -m dholp.cells.osc sizes

* osc_rarray: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=2u l=123.55u, R1 of 5, R3 of 5, R4 of 7, R5 of 10, R6 of 5
* centroid offsets in pitches: R1 -0.10 R3 0.10 R4 0.21 R5 0.00 R6 -0.30
.subckt osc_rarray R1A R1B R3A R3B R4A R4B R5A R5B R6A R6B VSS
XDL0 VSS VSS VSS rppd w=2u l=123.55u b=0
XR5_0 R5A R5_n1 VSS rppd w=2u l=123.55u b=0
XR4_0 R4A R4_n1 VSS rppd w=2u l=123.55u b=0
XR1_0 R1A R1_n1 VSS rppd w=2u l=123.55u b=0
XR3_0 R3A R3_n1 VSS rppd w=2u l=123.55u b=0
XR6_0 R6A R6_n1 VSS rppd w=2u l=123.55u b=0
XR5_1 R5_n1 R5_n2 VSS rppd w=2u l=123.55u b=0
XR4_1 R4_n1 R4_n2 VSS rppd w=2u l=123.55u b=0
XR5_2 R5_n2 R5_n3 VSS rppd w=2u l=123.55u b=0
XR5_3 R5_n3 R5_n4 VSS rppd w=2u l=123.55u b=0
XR1_1 R1_n1 R1_n2 VSS rppd w=2u l=123.55u b=0
XR3_1 R3_n1 R3_n2 VSS rppd w=2u l=123.55u b=0
XR6_1 R6_n1 R6_n2 VSS rppd w=2u l=123.55u b=0
XR4_2 R4_n2 R4_n3 VSS rppd w=2u l=123.55u b=0
XR5_4 R5_n4 R5_n5 VSS rppd w=2u l=123.55u b=0
XR6_2 R6_n2 R6_n3 VSS rppd w=2u l=123.55u b=0
XR1_2 R1_n2 R1_n3 VSS rppd w=2u l=123.55u b=0
XR3_2 R3_n2 R3_n3 VSS rppd w=2u l=123.55u b=0
XR4_3 R4_n3 R4_n4 VSS rppd w=2u l=123.55u b=0
XR5_5 R5_n5 R5_n6 VSS rppd w=2u l=123.55u b=0
XR4_4 R4_n4 R4_n5 VSS rppd w=2u l=123.55u b=0
XR6_3 R6_n3 R6_n4 VSS rppd w=2u l=123.55u b=0
XR3_3 R3_n3 R3_n4 VSS rppd w=2u l=123.55u b=0
XR1_3 R1_n3 R1_n4 VSS rppd w=2u l=123.55u b=0
XR5_6 R5_n6 R5_n7 VSS rppd w=2u l=123.55u b=0
XR5_7 R5_n7 R5_n8 VSS rppd w=2u l=123.55u b=0
XR4_5 R4_n5 R4_n6 VSS rppd w=2u l=123.55u b=0
XR5_8 R5_n8 R5_n9 VSS rppd w=2u l=123.55u b=0
XR6_4 R6_n4 R6B VSS rppd w=2u l=123.55u b=0
XR3_4 R3_n4 R3B VSS rppd w=2u l=123.55u b=0
XR1_4 R1_n4 R1B VSS rppd w=2u l=123.55u b=0
XR4_6 R4_n6 R4B VSS rppd w=2u l=123.55u b=0
XR5_9 R5_n9 R5B VSS rppd w=2u l=123.55u b=0
XDR0 VSS VSS VSS rppd w=2u l=123.55u b=0
.ends osc_rarray

* cap_array_3x2p: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 18.2u square units, C1 of 4, C2 of 4, C3 of 4
.subckt cap_array_3x2p C1T C1B C2T C2B C3T C3B VSS
XC1_0 C1T C1B cap_cmim w=18.2u l=18.2u
XC1_1 C1T C1B cap_cmim w=18.2u l=18.2u
XC1_2 C1T C1B cap_cmim w=18.2u l=18.2u
XC1_3 C1T C1B cap_cmim w=18.2u l=18.2u
XC2_0 C2T C2B cap_cmim w=18.2u l=18.2u
XC2_1 C2T C2B cap_cmim w=18.2u l=18.2u
XC2_2 C2T C2B cap_cmim w=18.2u l=18.2u
XC2_3 C2T C2B cap_cmim w=18.2u l=18.2u
XC3_0 C3T C3B cap_cmim w=18.2u l=18.2u
XC3_1 C3T C3B cap_cmim w=18.2u l=18.2u
XC3_2 C3T C3B cap_cmim w=18.2u l=18.2u
XC3_3 C3T C3B cap_cmim w=18.2u l=18.2u
XD0 VSS VSS cap_cmim w=18.2u l=18.2u
XD1 VSS VSS cap_cmim w=18.2u l=18.2u
XD10 VSS VSS cap_cmim w=18.2u l=18.2u
XD11 VSS VSS cap_cmim w=18.2u l=18.2u
XD12 VSS VSS cap_cmim w=18.2u l=18.2u
XD13 VSS VSS cap_cmim w=18.2u l=18.2u
XD14 VSS VSS cap_cmim w=18.2u l=18.2u
XD15 VSS VSS cap_cmim w=18.2u l=18.2u
XD16 VSS VSS cap_cmim w=18.2u l=18.2u
XD17 VSS VSS cap_cmim w=18.2u l=18.2u
XD2 VSS VSS cap_cmim w=18.2u l=18.2u
XD3 VSS VSS cap_cmim w=18.2u l=18.2u
XD4 VSS VSS cap_cmim w=18.2u l=18.2u
XD5 VSS VSS cap_cmim w=18.2u l=18.2u
XD6 VSS VSS cap_cmim w=18.2u l=18.2u
XD7 VSS VSS cap_cmim w=18.2u l=18.2u
XD8 VSS VSS cap_cmim w=18.2u l=18.2u
XD9 VSS VSS cap_cmim w=18.2u l=18.2u
.ends cap_array_3x2p

* osc_r2: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=2u l=115.63u, R2 of 5
* centroid offsets in pitches: R2 0.00
.subckt osc_r2 R2A R2B VSS
XDL0 VSS VSS VSS rppd w=2u l=115.63u b=0
XR2_0 R2A R2_n1 VSS rppd w=2u l=115.63u b=0
XR2_1 R2_n1 R2_n2 VSS rppd w=2u l=115.63u b=0
XR2_2 R2_n2 R2_n3 VSS rppd w=2u l=115.63u b=0
XR2_3 R2_n3 R2_n4 VSS rppd w=2u l=115.63u b=0
XR2_4 R2_n4 R2B VSS rppd w=2u l=115.63u b=0
XDR0 VSS VSS VSS rppd w=2u l=115.63u b=0
.ends osc_r2

* osc_rz: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=2u l=3.6u, RZ1 of 2, RZ2 of 2
* centroid offsets in pitches: RZ1 0.00 RZ2 0.00
.subckt osc_rz RZ1A RZ1B RZ2A RZ2B VSS
XDL0 VSS VSS VSS rppd w=2u l=3.6u b=0
XRZ1_0 RZ1A RZ1_n1 VSS rppd w=2u l=3.6u b=0
XRZ2_0 RZ2A RZ2_n1 VSS rppd w=2u l=3.6u b=0
XRZ2_1 RZ2_n1 RZ2B VSS rppd w=2u l=3.6u b=0
XRZ1_1 RZ1_n1 RZ1B VSS rppd w=2u l=3.6u b=0
XDR0 VSS VSS VSS rppd w=2u l=3.6u b=0
.ends osc_rz

.subckt otra_quad_osc V01 V02 V03 VDD VSS
* INTEGRATORS
Xotra1 INP1 INN1 V01 VMID IBN1 IBP1 VDD VSS otra
Xotra2 INP2 INN2 V02 VMID IBN2 IBP2 VDD VSS otra
Xotra3 INP3 INN3 V03 VMID IBN3 IBP3 VDD VSS otra

* BIAS AND MID-RAIL
Xbias IBN1 IBN2 IBN3 IBNL IBNV IBP1 IBP2 IBP3 IBPL VDD VSS bias
Xvmid VMID IBNV VDD VSS vmid_buffer

* RESISTORS
* R1 V03 to INP1, R3 V03 to INN3, R4 V02 to INN3, R5 V02 to INP3, R6 V02 to INN1
Xr V03 INP1 V03 INN3 V02 INN3 V02 INP3 V02 INN1 VSS osc_rarray
Xr2 V01 INP2 VSS osc_r2

* CAPACITORS
* Each bottom plate faces its OTRA's output, so its substrate capacitance loads an output and
* not a virtual ground.
Xc INN1 LEAD1 INN2 LEAD2 INN3 V03 VSS cap_array_3x2p
Xrz V01 LEAD1 V02 LEAD2 VSS osc_rz

* LIMITER
Xlim V02 INP3 VMID IBNL IBPL VDD VSS limiter
.ends otra_quad_osc
