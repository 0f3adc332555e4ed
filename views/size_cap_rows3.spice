* size_cap_rows3: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 7.29u square units, C1 of 3, C2 of 6
.subckt size_cap_rows3 C1T C1B C2T C2B VSS
XC1_0 C1T C1B cap_cmim w=7.29u l=7.29u
XC1_1 C1T C1B cap_cmim w=7.29u l=7.29u
XC1_2 C1T C1B cap_cmim w=7.29u l=7.29u
XC2_0 C2T C2B cap_cmim w=7.29u l=7.29u
XC2_1 C2T C2B cap_cmim w=7.29u l=7.29u
XC2_2 C2T C2B cap_cmim w=7.29u l=7.29u
XC2_3 C2T C2B cap_cmim w=7.29u l=7.29u
XC2_4 C2T C2B cap_cmim w=7.29u l=7.29u
XC2_5 C2T C2B cap_cmim w=7.29u l=7.29u
XD0 VSS VSS cap_cmim w=7.29u l=7.29u
XD1 VSS VSS cap_cmim w=7.29u l=7.29u
XD10 VSS VSS cap_cmim w=7.29u l=7.29u
XD11 VSS VSS cap_cmim w=7.29u l=7.29u
XD12 VSS VSS cap_cmim w=7.29u l=7.29u
XD13 VSS VSS cap_cmim w=7.29u l=7.29u
XD14 VSS VSS cap_cmim w=7.29u l=7.29u
XD15 VSS VSS cap_cmim w=7.29u l=7.29u
XD2 VSS VSS cap_cmim w=7.29u l=7.29u
XD3 VSS VSS cap_cmim w=7.29u l=7.29u
XD4 VSS VSS cap_cmim w=7.29u l=7.29u
XD5 VSS VSS cap_cmim w=7.29u l=7.29u
XD6 VSS VSS cap_cmim w=7.29u l=7.29u
XD7 VSS VSS cap_cmim w=7.29u l=7.29u
XD8 VSS VSS cap_cmim w=7.29u l=7.29u
XD9 VSS VSS cap_cmim w=7.29u l=7.29u
.ends size_cap_rows3
