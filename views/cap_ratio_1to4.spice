* cap_ratio_1to4: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 12u square units, C1 of 2, C2 of 8
.subckt cap_ratio_1to4 C1T C1B C2T C2B VSS
XC1_0 C1T C1B cap_cmim w=12u l=12u
XC1_1 C1T C1B cap_cmim w=12u l=12u
XC2_0 C2T C2B cap_cmim w=12u l=12u
XC2_1 C2T C2B cap_cmim w=12u l=12u
XC2_2 C2T C2B cap_cmim w=12u l=12u
XC2_3 C2T C2B cap_cmim w=12u l=12u
XC2_4 C2T C2B cap_cmim w=12u l=12u
XC2_5 C2T C2B cap_cmim w=12u l=12u
XC2_6 C2T C2B cap_cmim w=12u l=12u
XC2_7 C2T C2B cap_cmim w=12u l=12u
XD0 VSS VSS cap_cmim w=12u l=12u
XD1 VSS VSS cap_cmim w=12u l=12u
XD10 VSS VSS cap_cmim w=12u l=12u
XD11 VSS VSS cap_cmim w=12u l=12u
XD12 VSS VSS cap_cmim w=12u l=12u
XD13 VSS VSS cap_cmim w=12u l=12u
XD14 VSS VSS cap_cmim w=12u l=12u
XD15 VSS VSS cap_cmim w=12u l=12u
XD16 VSS VSS cap_cmim w=12u l=12u
XD17 VSS VSS cap_cmim w=12u l=12u
XD2 VSS VSS cap_cmim w=12u l=12u
XD3 VSS VSS cap_cmim w=12u l=12u
XD4 VSS VSS cap_cmim w=12u l=12u
XD5 VSS VSS cap_cmim w=12u l=12u
XD6 VSS VSS cap_cmim w=12u l=12u
XD7 VSS VSS cap_cmim w=12u l=12u
XD8 VSS VSS cap_cmim w=12u l=12u
XD9 VSS VSS cap_cmim w=12u l=12u
.ends cap_ratio_1to4
