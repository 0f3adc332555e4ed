* size_cap_side30: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 30u square units, C1 of 2, C2 of 2
.subckt size_cap_side30 C1T C1B C2T C2B VSS
XC1_0 C1T C1B cap_cmim w=30u l=30u
XC1_1 C1T C1B cap_cmim w=30u l=30u
XC2_0 C2T C2B cap_cmim w=30u l=30u
XC2_1 C2T C2B cap_cmim w=30u l=30u
XD0 VSS VSS cap_cmim w=30u l=30u
XD1 VSS VSS cap_cmim w=30u l=30u
XD10 VSS VSS cap_cmim w=30u l=30u
XD11 VSS VSS cap_cmim w=30u l=30u
XD2 VSS VSS cap_cmim w=30u l=30u
XD3 VSS VSS cap_cmim w=30u l=30u
XD4 VSS VSS cap_cmim w=30u l=30u
XD5 VSS VSS cap_cmim w=30u l=30u
XD6 VSS VSS cap_cmim w=30u l=30u
XD7 VSS VSS cap_cmim w=30u l=30u
XD8 VSS VSS cap_cmim w=30u l=30u
XD9 VSS VSS cap_cmim w=30u l=30u
.ends size_cap_side30
