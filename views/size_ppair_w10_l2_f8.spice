* size_ppair_w10_l2_f8: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 8 fingers a side, unit w=10u l=2u
.subckt size_ppair_w10_l2_f8 G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_2 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_2 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_3 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_3 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_4 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_4 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_5 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_5 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_6 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_6 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM2_7 D2 G2 S VDD sg13_hv_pmos w=10u l=2u ng=1
XM1_7 D1 G1 S VDD sg13_hv_pmos w=10u l=2u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
.ends size_ppair_w10_l2_f8
