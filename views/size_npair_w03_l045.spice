* size_npair_w03_l045: written by dholp.primitives.diffpair; do not edit
* nmos ABBA pair, 2 fingers a side, unit w=0.3u l=0.45u
.subckt size_npair_w03_l045 G1 G2 D1 D2 S VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM1_0 D1 G1 S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM2_0 D2 G2 S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM1_1 D1 G1 S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends size_npair_w03_l045
