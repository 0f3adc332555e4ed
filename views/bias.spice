* bias: written by dholp.cells.bias; do not edit
* threshold-referenced current source at its zero-temperature point, with start-up, pmos source
* outputs and cascoded nmos sink outputs; sizes from python -m dholp.cells.bias sizes

* bias_pmirror: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:1:1:1:1:1:1:1, common_centroid, unit w=1.05u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00 D3 0.00 D4 0.00 D5 0.00 D6 0.00 D7 0.00
.subckt bias_pmirror D0 D1 D2 D3 D4 D5 D6 D7 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM2_0 D2 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM3_0 D3 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM4_0 D4 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM5_0 D5 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM6_0 D6 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM7_0 D7 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM7_1 D7 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM6_1 D6 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM5_1 D5 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM4_1 D4 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM3_1 D3 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM2_1 D2 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XM0_1 D0 D0 VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=1.05u l=2u ng=1
.ends bias_pmirror

* bias_nmirror: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1:1:1:1, common_centroid, unit w=0.46u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00 D3 0.00 D4 0.00
.subckt bias_nmirror D0 D1 D2 D3 D4 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM2_0 D2 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM3_0 D3 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM4_0 D4 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM4_1 D4 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM3_1 D3 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM2_1 D2 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
.ends bias_nmirror

* bias_r: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=0.5u l=122.62u, R of 8
* centroid offsets in pitches: R 0.00
.subckt bias_r RA RB VSS
XDL0 VSS VSS VSS rppd w=0.5u l=122.62u b=0
XR_0 RA R_n1 VSS rppd w=0.5u l=122.62u b=0
XR_1 R_n1 R_n2 VSS rppd w=0.5u l=122.62u b=0
XR_2 R_n2 R_n3 VSS rppd w=0.5u l=122.62u b=0
XR_3 R_n3 R_n4 VSS rppd w=0.5u l=122.62u b=0
XR_4 R_n4 R_n5 VSS rppd w=0.5u l=122.62u b=0
XR_5 R_n5 R_n6 VSS rppd w=0.5u l=122.62u b=0
XR_6 R_n6 R_n7 VSS rppd w=0.5u l=122.62u b=0
XR_7 R_n7 RB VSS rppd w=0.5u l=122.62u b=0
XDR0 VSS VSS VSS rppd w=0.5u l=122.62u b=0
.ends bias_r

.subckt bias IBN1 IBN2 IBN3 IBNL IBNV IBP1 IBP2 IBP3 IBPL VDD VSS
* LOOP
* I = VGS(Mref) / R: Mf holds the top of R at the reference's VGS.
XMref drain top VSS VSS sg13_hv_nmos w=0.59u l=4u ng=1
Xr top VSS VSS bias_r
XMf gate drain top VSS sg13_hv_nmos w=5.5u l=1u ng=1
Xp gate drain line IBN1 IBN2 IBN3 IBNL IBNV VDD bias_pmirror

* START-UP
* A stopped loop leaves the drain low, so the pull-up sets kick, and the switch draws current from the
* pmos diode into R until the top of R turns the pull-down on.
XMup kick drain VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMdown kick top VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMstart gate kick top VSS sg13_hv_nmos w=1u l=1u ng=1

* SINKS
XMcd line line foot VSS sg13_hv_nmos w=1.81u l=1u ng=1
Xn foot ibp1_foot ibp2_foot ibp3_foot ibpl_foot VSS bias_nmirror
XMcibp1 IBP1 line ibp1_foot VSS sg13_hv_nmos w=1.81u l=1u ng=1
XMcibp2 IBP2 line ibp2_foot VSS sg13_hv_nmos w=1.81u l=1u ng=1
XMcibp3 IBP3 line ibp3_foot VSS sg13_hv_nmos w=1.81u l=1u ng=1
XMcibpl IBPL line ibpl_foot VSS sg13_hv_nmos w=1.81u l=1u ng=1

* DECOUPLING
XCp VDD gate cap_cmim w=18.2u l=18.2u
XCn line VSS cap_cmim w=18.2u l=18.2u
.ends bias
