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
