* size_rppd_three: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=1.5u l=30u, RA of 1, RB of 4, RC of 6
* centroid offsets in pitches: RA 0.00 RB 0.00 RC 0.00
.subckt size_rppd_three RAA RAB RBA RBB RCA RCB VSS
XDL0 VSS VSS VSS rppd w=1.5u l=30u b=0
XDL1 VSS VSS VSS rppd w=1.5u l=30u b=0
XRC_0 RCA RC_n1 VSS rppd w=1.5u l=30u b=0
XRB_0 RBA RB_n1 VSS rppd w=1.5u l=30u b=0
XRC_1 RC_n1 RC_n2 VSS rppd w=1.5u l=30u b=0
XRB_1 RB_n1 RB_n2 VSS rppd w=1.5u l=30u b=0
XRC_2 RC_n2 RC_n3 VSS rppd w=1.5u l=30u b=0
XRA_0 RAA RAB VSS rppd w=1.5u l=30u b=0
XRC_3 RC_n3 RC_n4 VSS rppd w=1.5u l=30u b=0
XRB_2 RB_n2 RB_n3 VSS rppd w=1.5u l=30u b=0
XRC_4 RC_n4 RC_n5 VSS rppd w=1.5u l=30u b=0
XRB_3 RB_n3 RBB VSS rppd w=1.5u l=30u b=0
XRC_5 RC_n5 RCB VSS rppd w=1.5u l=30u b=0
XDR0 VSS VSS VSS rppd w=1.5u l=30u b=0
XDR1 VSS VSS VSS rppd w=1.5u l=30u b=0
.ends size_rppd_three
