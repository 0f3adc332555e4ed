* size_rppd_least: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=0.5u l=0.5u, RA of 1, RB of 2
* centroid offsets in pitches: RA 0.00 RB 0.00
.subckt size_rppd_least RAA RAB RBA RBB VSS
XDL0 VSS VSS VSS rppd w=0.5u l=0.5u b=0
XRB_0 RBA RB_n1 VSS rppd w=0.5u l=0.5u b=0
XRA_0 RAA RAB VSS rppd w=0.5u l=0.5u b=0
XRB_1 RB_n1 RBB VSS rppd w=0.5u l=0.5u b=0
XDR0 VSS VSS VSS rppd w=0.5u l=0.5u b=0
.ends size_rppd_least
