* size_ppair_w03_l04: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 2 fingers a side, unit w=0.3u l=0.4u
.subckt size_ppair_w03_l04 G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends size_ppair_w03_l04
