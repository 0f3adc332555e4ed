* size_pmirror_w10_l5: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:2:4, common_centroid, unit w=10u l=5u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00
.subckt size_pmirror_w10_l5 D0 D1 D2 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM2_0 D2 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM2_1 D2 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM2_2 D2 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM2_3 D2 D0 VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=10u l=5u ng=1
.ends size_pmirror_w10_l5
