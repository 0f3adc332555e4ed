* size_npair_w35_l075_f6: written by dholp.primitives.diffpair; do not edit
* nmos ABBA pair, 6 fingers a side, unit w=3.5u l=0.75u
.subckt size_npair_w35_l075_f6 G1 G2 D1 D2 S VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_0 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_0 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_1 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_2 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_2 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_3 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_3 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_4 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_4 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM2_5 D2 G2 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XM1_5 D1 G1 S VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=3.5u l=0.75u ng=1
.ends size_npair_w35_l075_f6
