* size_cap_side1145: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 11.45u square units, C1 of 6, C2 of 8
.subckt size_cap_side1145 C1T C1B C2T C2B VSS
XC1_0 C1T C1B cap_cmim w=11.45u l=11.45u
XC1_1 C1T C1B cap_cmim w=11.45u l=11.45u
XC1_2 C1T C1B cap_cmim w=11.45u l=11.45u
XC1_3 C1T C1B cap_cmim w=11.45u l=11.45u
XC1_4 C1T C1B cap_cmim w=11.45u l=11.45u
XC1_5 C1T C1B cap_cmim w=11.45u l=11.45u
XC2_0 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_1 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_2 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_3 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_4 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_5 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_6 C2T C2B cap_cmim w=11.45u l=11.45u
XC2_7 C2T C2B cap_cmim w=11.45u l=11.45u
XD0 VSS VSS cap_cmim w=11.45u l=11.45u
XD1 VSS VSS cap_cmim w=11.45u l=11.45u
XD10 VSS VSS cap_cmim w=11.45u l=11.45u
XD11 VSS VSS cap_cmim w=11.45u l=11.45u
XD12 VSS VSS cap_cmim w=11.45u l=11.45u
XD13 VSS VSS cap_cmim w=11.45u l=11.45u
XD14 VSS VSS cap_cmim w=11.45u l=11.45u
XD15 VSS VSS cap_cmim w=11.45u l=11.45u
XD16 VSS VSS cap_cmim w=11.45u l=11.45u
XD17 VSS VSS cap_cmim w=11.45u l=11.45u
XD18 VSS VSS cap_cmim w=11.45u l=11.45u
XD19 VSS VSS cap_cmim w=11.45u l=11.45u
XD2 VSS VSS cap_cmim w=11.45u l=11.45u
XD20 VSS VSS cap_cmim w=11.45u l=11.45u
XD21 VSS VSS cap_cmim w=11.45u l=11.45u
XD3 VSS VSS cap_cmim w=11.45u l=11.45u
XD4 VSS VSS cap_cmim w=11.45u l=11.45u
XD5 VSS VSS cap_cmim w=11.45u l=11.45u
XD6 VSS VSS cap_cmim w=11.45u l=11.45u
XD7 VSS VSS cap_cmim w=11.45u l=11.45u
XD8 VSS VSS cap_cmim w=11.45u l=11.45u
XD9 VSS VSS cap_cmim w=11.45u l=11.45u
.ends size_cap_side1145
