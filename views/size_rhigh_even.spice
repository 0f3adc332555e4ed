* size_rhigh_even: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=2u l=20u, RA of 4, RB of 8, RC of 2
* centroid offsets in pitches: RA 0.00 RB 0.00 RC 0.00
.subckt size_rhigh_even RAA RAB RBA RBB RCA RCB VSS
XDL0 VSS VSS VSS rhigh w=2u l=20u b=0
XRB_0 RBA RB_n1 VSS rhigh w=2u l=20u b=0
XRA_0 RAA RA_n1 VSS rhigh w=2u l=20u b=0
XRB_1 RB_n1 RB_n2 VSS rhigh w=2u l=20u b=0
XRC_0 RCA RC_n1 VSS rhigh w=2u l=20u b=0
XRB_2 RB_n2 RB_n3 VSS rhigh w=2u l=20u b=0
XRA_1 RA_n1 RA_n2 VSS rhigh w=2u l=20u b=0
XRB_3 RB_n3 RB_n4 VSS rhigh w=2u l=20u b=0
XRB_4 RB_n4 RB_n5 VSS rhigh w=2u l=20u b=0
XRA_2 RA_n2 RA_n3 VSS rhigh w=2u l=20u b=0
XRB_5 RB_n5 RB_n6 VSS rhigh w=2u l=20u b=0
XRC_1 RC_n1 RCB VSS rhigh w=2u l=20u b=0
XRB_6 RB_n6 RB_n7 VSS rhigh w=2u l=20u b=0
XRA_3 RA_n3 RAB VSS rhigh w=2u l=20u b=0
XRB_7 RB_n7 RBB VSS rhigh w=2u l=20u b=0
XDR0 VSS VSS VSS rhigh w=2u l=20u b=0
.ends size_rhigh_even
