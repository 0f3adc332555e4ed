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
