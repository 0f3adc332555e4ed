* size_rhigh_3to5: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=5u l=100u, RA of 3, RB of 5
* centroid offsets in pitches: RA -0.17 RB 0.10
.subckt size_rhigh_3to5 RAA RAB RBA RBB VSS
XDL0 VSS VSS VSS rhigh w=5u l=100u b=0
XRB_0 RBA RB_n1 VSS rhigh w=5u l=100u b=0
XRA_0 RAA RA_n1 VSS rhigh w=5u l=100u b=0
XRB_1 RB_n1 RB_n2 VSS rhigh w=5u l=100u b=0
XRA_1 RA_n1 RA_n2 VSS rhigh w=5u l=100u b=0
XRB_2 RB_n2 RB_n3 VSS rhigh w=5u l=100u b=0
XRB_3 RB_n3 RB_n4 VSS rhigh w=5u l=100u b=0
XRA_2 RA_n2 RAB VSS rhigh w=5u l=100u b=0
XRB_4 RB_n4 RBB VSS rhigh w=5u l=100u b=0
XDR0 VSS VSS VSS rhigh w=5u l=100u b=0
.ends size_rhigh_3to5
