* pair whose last capacitor has no value; written for the wiring test
C0 D1 D2 0.5f
C1 G1 G2 1.0f
C2 D1 VSS 0.3f
C3 D2 VSS
