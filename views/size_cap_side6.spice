* size_cap_side6: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 6u square units, C1 of 1, C2 of 2
.subckt size_cap_side6 C1T C1B C2T C2B VSS
XC1_0 C1T C1B cap_cmim w=6u l=6u
XC2_0 C2T C2B cap_cmim w=6u l=6u
XC2_1 C2T C2B cap_cmim w=6u l=6u
XD0 VSS VSS cap_cmim w=6u l=6u
XD1 VSS VSS cap_cmim w=6u l=6u
XD10 VSS VSS cap_cmim w=6u l=6u
XD11 VSS VSS cap_cmim w=6u l=6u
XD2 VSS VSS cap_cmim w=6u l=6u
XD3 VSS VSS cap_cmim w=6u l=6u
XD4 VSS VSS cap_cmim w=6u l=6u
XD5 VSS VSS cap_cmim w=6u l=6u
XD6 VSS VSS cap_cmim w=6u l=6u
XD7 VSS VSS cap_cmim w=6u l=6u
XD8 VSS VSS cap_cmim w=6u l=6u
XD9 VSS VSS cap_cmim w=6u l=6u
.ends size_cap_side6
