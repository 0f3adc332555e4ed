* size_nmirror_w03_l045: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:2, common_centroid, unit w=0.3u l=0.45u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt size_nmirror_w03_l045 D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends size_nmirror_w03_l045
