* size_nmirror_1to8_u3: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:8, interdigitated, unit w=3u l=1u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt size_nmirror_1to8_u3 D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_2 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_3 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_4 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_5 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_6 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_7 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_8 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_9 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_10 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_11 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_12 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_13 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_14 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_15 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_16 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_17 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_18 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_19 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM0_2 D0 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_20 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_21 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_22 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XM1_23 D1 D0 VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=3u l=1u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=3u l=1u ng=1
.ends size_nmirror_1to8_u3
