* size_nmirror_w20_l10: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1, interdigitated, unit w=20u l=10u
* centroid offsets in pitches: D0 -0.50 D1 0.50
.subckt size_nmirror_w20_l10 D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=20u l=10u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=20u l=10u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=20u l=10u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=20u l=10u ng=1
.ends size_nmirror_w20_l10
