* rhigh_ratio: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=1u l=13.42u, R1 of 4, R2 of 8
* centroid offsets in pitches: R1 0.00 R2 0.00
.subckt rhigh_ratio R1A R1B R2A R2B VSS
XDL0 VSS VSS VSS rhigh w=1u l=13.42u b=0
XR2_0 R2A R2_n1 VSS rhigh w=1u l=13.42u b=0
XR1_0 R1A R1_n1 VSS rhigh w=1u l=13.42u b=0
XR2_1 R2_n1 R2_n2 VSS rhigh w=1u l=13.42u b=0
XR2_2 R2_n2 R2_n3 VSS rhigh w=1u l=13.42u b=0
XR1_1 R1_n1 R1_n2 VSS rhigh w=1u l=13.42u b=0
XR2_3 R2_n3 R2_n4 VSS rhigh w=1u l=13.42u b=0
XR2_4 R2_n4 R2_n5 VSS rhigh w=1u l=13.42u b=0
XR1_2 R1_n2 R1_n3 VSS rhigh w=1u l=13.42u b=0
XR2_5 R2_n5 R2_n6 VSS rhigh w=1u l=13.42u b=0
XR2_6 R2_n6 R2_n7 VSS rhigh w=1u l=13.42u b=0
XR1_3 R1_n3 R1B VSS rhigh w=1u l=13.42u b=0
XR2_7 R2_n7 R2B VSS rhigh w=1u l=13.42u b=0
XDR0 VSS VSS VSS rhigh w=1u l=13.42u b=0
.ends rhigh_ratio
