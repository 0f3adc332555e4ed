* vmid_buffer: written by dholp.cells.vmid; do not edit
* rppd divider and a unity-gain nmos pair with a cascoded pmos mirror load; sizes from
* python -m dholp.cells.vmid sizes

* vmid_divider: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=0.5u l=122.8u, RT of 16, RB of 16
* centroid offsets in pitches: RT 0.00 RB 0.00
.subckt vmid_divider RTA RTB RBA RBB VSS
XDL0 VSS VSS VSS rppd w=0.5u l=122.8u b=0
XRT_0 RTA RT_n1 VSS rppd w=0.5u l=122.8u b=0
XRB_0 RBA RB_n1 VSS rppd w=0.5u l=122.8u b=0
XRT_1 RT_n1 RT_n2 VSS rppd w=0.5u l=122.8u b=0
XRB_1 RB_n1 RB_n2 VSS rppd w=0.5u l=122.8u b=0
XRT_2 RT_n2 RT_n3 VSS rppd w=0.5u l=122.8u b=0
XRB_2 RB_n2 RB_n3 VSS rppd w=0.5u l=122.8u b=0
XRT_3 RT_n3 RT_n4 VSS rppd w=0.5u l=122.8u b=0
XRB_3 RB_n3 RB_n4 VSS rppd w=0.5u l=122.8u b=0
XRT_4 RT_n4 RT_n5 VSS rppd w=0.5u l=122.8u b=0
XRB_4 RB_n4 RB_n5 VSS rppd w=0.5u l=122.8u b=0
XRT_5 RT_n5 RT_n6 VSS rppd w=0.5u l=122.8u b=0
XRB_5 RB_n5 RB_n6 VSS rppd w=0.5u l=122.8u b=0
XRT_6 RT_n6 RT_n7 VSS rppd w=0.5u l=122.8u b=0
XRB_6 RB_n6 RB_n7 VSS rppd w=0.5u l=122.8u b=0
XRT_7 RT_n7 RT_n8 VSS rppd w=0.5u l=122.8u b=0
XRB_7 RB_n7 RB_n8 VSS rppd w=0.5u l=122.8u b=0
XRB_8 RB_n8 RB_n9 VSS rppd w=0.5u l=122.8u b=0
XRT_8 RT_n8 RT_n9 VSS rppd w=0.5u l=122.8u b=0
XRB_9 RB_n9 RB_n10 VSS rppd w=0.5u l=122.8u b=0
XRT_9 RT_n9 RT_n10 VSS rppd w=0.5u l=122.8u b=0
XRB_10 RB_n10 RB_n11 VSS rppd w=0.5u l=122.8u b=0
XRT_10 RT_n10 RT_n11 VSS rppd w=0.5u l=122.8u b=0
XRB_11 RB_n11 RB_n12 VSS rppd w=0.5u l=122.8u b=0
XRT_11 RT_n11 RT_n12 VSS rppd w=0.5u l=122.8u b=0
XRB_12 RB_n12 RB_n13 VSS rppd w=0.5u l=122.8u b=0
XRT_12 RT_n12 RT_n13 VSS rppd w=0.5u l=122.8u b=0
XRB_13 RB_n13 RB_n14 VSS rppd w=0.5u l=122.8u b=0
XRT_13 RT_n13 RT_n14 VSS rppd w=0.5u l=122.8u b=0
XRB_14 RB_n14 RB_n15 VSS rppd w=0.5u l=122.8u b=0
XRT_14 RT_n14 RT_n15 VSS rppd w=0.5u l=122.8u b=0
XRB_15 RB_n15 RBB VSS rppd w=0.5u l=122.8u b=0
XRT_15 RT_n15 RTB VSS rppd w=0.5u l=122.8u b=0
XDR0 VSS VSS VSS rppd w=0.5u l=122.8u b=0
.ends vmid_divider

* vmid_nbias: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1, common_centroid, unit w=0.49u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt vmid_nbias D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.49u l=2u ng=1
.ends vmid_nbias

* vmid_pair: written by dholp.primitives.diffpair; do not edit
* nmos ABBA pair, 2 fingers a side, unit w=2.54u l=2u
.subckt vmid_pair G1 G2 D1 D2 S VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2.54u l=2u ng=1
XM1_0 D1 G1 S VSS sg13_hv_nmos w=2.54u l=2u ng=1
XM2_0 D2 G2 S VSS sg13_hv_nmos w=2.54u l=2u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=2.54u l=2u ng=1
XM1_1 D1 G1 S VSS sg13_hv_nmos w=2.54u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2.54u l=2u ng=1
.ends vmid_pair

* vmid_load: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:1, common_centroid, unit w=1.61u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt vmid_load D0 D1 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
XM0_1 D0 D0 VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=1.61u l=2u ng=1
.ends vmid_load

.subckt vmid_amp INP INN OUT IBN VDD VSS
* BIAS
Xbias IBN tail VSS vmid_nbias

* PAIR
Xpair INP INN stack OUT tail VSS vmid_pair

* LOAD
* The diode stack puts the pair's left drain two VSG below VDD, near VDD/2, so both drains sit
* close together and the pair adds little systematic offset. Each cascode has its body on its
* own source, in its own well. Body effect would add about 0.37 V to its VSG at tt and pull the
* stack 0.43 V below VMID.
Xload mirror copy VDD vmid_load
XMc1 stack stack mirror mirror sg13_hv_pmos w=1.52u l=1u ng=1
XMc2 OUT stack copy copy sg13_hv_pmos w=1.52u l=1u ng=1

* OUTPUT
XCo OUT VSS cap_cmim w=36.46u l=36.46u
.ends vmid_amp

.subckt vmid_buffer VMID IBN VDD VSS
Xdivider VDD half half VSS VSS vmid_divider
Xamp half VMID VMID IBN VDD VSS vmid_amp
.ends vmid_buffer
