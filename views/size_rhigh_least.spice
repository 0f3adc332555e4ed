* size_rhigh_least: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=0.5u l=0.5u, RA of 2, RB of 1
* centroid offsets in pitches: RA 0.00 RB 0.00
.subckt size_rhigh_least RAA RAB RBA RBB VSS
XDL0 VSS VSS VSS rhigh w=0.5u l=0.5u b=0
XRA_0 RAA RA_n1 VSS rhigh w=0.5u l=0.5u b=0
XRB_0 RBA RBB VSS rhigh w=0.5u l=0.5u b=0
XRA_1 RA_n1 RAB VSS rhigh w=0.5u l=0.5u b=0
XDR0 VSS VSS VSS rhigh w=0.5u l=0.5u b=0
.ends size_rhigh_least
