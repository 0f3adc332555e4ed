* pair with D1, D2 and G1, G2 under 1 % apart, in the form that ext2spice writes; written for the wiring test
X1 S G2 D2 VSS sg13_hv_nmos w=2u l=1u
X2 D1 G1 S VSS sg13_hv_nmos w=2u l=1u
C0 D1 D2 0.5f
C1 S D1 1.2f
C2 S D2 1.21f
C3 G1 G2 1.0f
C4 D1 VSS 0.3f **FLOATING
C5 D2 VSS 0.3f **FLOATING
C6 G1 VSS 2500a **FLOATING
C7 G2 VSS 0.00253p **FLOATING
c8 S VSS 2.0f
