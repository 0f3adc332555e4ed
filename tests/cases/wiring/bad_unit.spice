* pair with a capacitor in a unit that SPICE does not have; written for the wiring test
C0 D1 D2 0.5f
C1 G1 G2 1.0x
