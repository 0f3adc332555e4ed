* size_rppd_large: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=10u l=200u, RA of 2, RB of 3
* centroid offsets in pitches: RA 0.00 RB 0.00
.subckt size_rppd_large RAA RAB RBA RBB VSS
XDL0 VSS VSS VSS rppd w=10u l=200u b=0
XRA_0 RAA RA_n1 VSS rppd w=10u l=200u b=0
XRB_0 RBA RB_n1 VSS rppd w=10u l=200u b=0
XRB_1 RB_n1 RB_n2 VSS rppd w=10u l=200u b=0
XRB_2 RB_n2 RBB VSS rppd w=10u l=200u b=0
XRA_1 RA_n1 RAB VSS rppd w=10u l=200u b=0
XDR0 VSS VSS VSS rppd w=10u l=200u b=0
.ends size_rppd_large
