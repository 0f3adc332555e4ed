* pair whose G2 has no capacitor at all; written for the wiring test
X1 S G2 D2 VSS sg13_hv_nmos w=2u l=1u
C0 D1 D2 0.5f
C1 G1 VSS 1.0f
