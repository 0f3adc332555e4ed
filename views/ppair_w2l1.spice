* ppair_w2l1: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 2 fingers a side, unit w=2u l=1u
.subckt ppair_w2l1 G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=2u l=1u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=2u l=1u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=2u l=1u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=2u l=1u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends ppair_w2l1
