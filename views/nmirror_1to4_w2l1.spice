* nmirror_1to4_w2l1: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:4, common_centroid, unit w=2u l=1u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt nmirror_1to4_w2l1 D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM1_2 D1 D0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM1_3 D1 D0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends nmirror_1to4_w2l1
