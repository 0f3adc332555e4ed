* size_pmirror_quad: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:1:1:1, common_centroid, unit w=2u l=1u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00 D3 0.00
.subckt size_pmirror_quad D0 D1 D2 D3 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM2_0 D2 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM3_0 D3 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM3_1 D3 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM2_1 D2 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM0_1 D0 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends size_pmirror_quad
