* size_cap_rows4: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 15.07u square units, C1 of 4, C2 of 4, C3 of 8
.subckt size_cap_rows4 C1T C1B C2T C2B C3T C3B VSS
XC1_0 C1T C1B cap_cmim w=15.07u l=15.07u
XC1_1 C1T C1B cap_cmim w=15.07u l=15.07u
XC1_2 C1T C1B cap_cmim w=15.07u l=15.07u
XC1_3 C1T C1B cap_cmim w=15.07u l=15.07u
XC2_0 C2T C2B cap_cmim w=15.07u l=15.07u
XC2_1 C2T C2B cap_cmim w=15.07u l=15.07u
XC2_2 C2T C2B cap_cmim w=15.07u l=15.07u
XC2_3 C2T C2B cap_cmim w=15.07u l=15.07u
XC3_0 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_1 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_2 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_3 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_4 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_5 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_6 C3T C3B cap_cmim w=15.07u l=15.07u
XC3_7 C3T C3B cap_cmim w=15.07u l=15.07u
XD0 VSS VSS cap_cmim w=15.07u l=15.07u
XD1 VSS VSS cap_cmim w=15.07u l=15.07u
XD10 VSS VSS cap_cmim w=15.07u l=15.07u
XD11 VSS VSS cap_cmim w=15.07u l=15.07u
XD12 VSS VSS cap_cmim w=15.07u l=15.07u
XD13 VSS VSS cap_cmim w=15.07u l=15.07u
XD14 VSS VSS cap_cmim w=15.07u l=15.07u
XD15 VSS VSS cap_cmim w=15.07u l=15.07u
XD16 VSS VSS cap_cmim w=15.07u l=15.07u
XD17 VSS VSS cap_cmim w=15.07u l=15.07u
XD18 VSS VSS cap_cmim w=15.07u l=15.07u
XD19 VSS VSS cap_cmim w=15.07u l=15.07u
XD2 VSS VSS cap_cmim w=15.07u l=15.07u
XD3 VSS VSS cap_cmim w=15.07u l=15.07u
XD4 VSS VSS cap_cmim w=15.07u l=15.07u
XD5 VSS VSS cap_cmim w=15.07u l=15.07u
XD6 VSS VSS cap_cmim w=15.07u l=15.07u
XD7 VSS VSS cap_cmim w=15.07u l=15.07u
XD8 VSS VSS cap_cmim w=15.07u l=15.07u
XD9 VSS VSS cap_cmim w=15.07u l=15.07u
.ends size_cap_rows4
