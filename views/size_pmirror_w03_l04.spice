* size_pmirror_w03_l04: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:3, interdigitated, unit w=0.3u l=0.4u
* centroid offsets in pitches: D0 -0.50 D1 0.17
.subckt size_pmirror_w03_l04 D0 D1 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_2 D1 D0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends size_pmirror_w03_l04
