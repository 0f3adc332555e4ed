* limiter: written by dholp.cells.limiter; do not edit
* peak detector against a bias-referred threshold over V02's own mean, driving a MOS resistor beside R5; sizes from
* python -m dholp.cells.limiter sizes

* limiter_pbias: written by dholp.primitives.mirror; do not edit
* pmos mirror 8:4:8:1, common_centroid, unit w=0.76u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00 D3 0.00
.subckt limiter_pbias D0 D1 D2 D3 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_0 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_1 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_1 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_2 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_2 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_3 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_3 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM3_0 D3 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_4 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_4 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM1_2 D1 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_5 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_5 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_6 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_6 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM1_3 D1 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM2_7 D2 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XM0_7 D0 D0 VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=0.76u l=2u ng=1
.ends limiter_pbias

* limiter_nbias: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1, common_centroid, unit w=0.46u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt limiter_nbias D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
.ends limiter_nbias

* limiter_sink: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1, common_centroid, unit w=0.46u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt limiter_sink D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
.ends limiter_sink

* limiter_attack_sink: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:2, common_centroid, unit w=0.46u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt limiter_attack_sink D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_2 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XM1_3 D1 D0 VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.46u l=2u ng=1
.ends limiter_attack_sink

* limiter_pair: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 2 fingers a side, unit w=2.06u l=1u
.subckt limiter_pair G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2.06u l=1u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=2.06u l=1u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=2.06u l=1u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=2.06u l=1u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=2.06u l=1u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2.06u l=1u ng=1
.ends limiter_pair

* limiter_shift: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=0.5u l=24.34u, RA of 12, RB of 10
* centroid offsets in pitches: RA 0.00 RB 0.00
.subckt limiter_shift RAA RAB RBA RBB VSS
XDL0 VSS VSS VSS rppd w=0.5u l=24.34u b=0
XRA_0 RAA RA_n1 VSS rppd w=0.5u l=24.34u b=0
XRB_0 RBA RB_n1 VSS rppd w=0.5u l=24.34u b=0
XRA_1 RA_n1 RA_n2 VSS rppd w=0.5u l=24.34u b=0
XRB_1 RB_n1 RB_n2 VSS rppd w=0.5u l=24.34u b=0
XRA_2 RA_n2 RA_n3 VSS rppd w=0.5u l=24.34u b=0
XRB_2 RB_n2 RB_n3 VSS rppd w=0.5u l=24.34u b=0
XRA_3 RA_n3 RA_n4 VSS rppd w=0.5u l=24.34u b=0
XRB_3 RB_n3 RB_n4 VSS rppd w=0.5u l=24.34u b=0
XRA_4 RA_n4 RA_n5 VSS rppd w=0.5u l=24.34u b=0
XRB_4 RB_n4 RB_n5 VSS rppd w=0.5u l=24.34u b=0
XRA_5 RA_n5 RA_n6 VSS rppd w=0.5u l=24.34u b=0
XRA_6 RA_n6 RA_n7 VSS rppd w=0.5u l=24.34u b=0
XRB_5 RB_n5 RB_n6 VSS rppd w=0.5u l=24.34u b=0
XRA_7 RA_n7 RA_n8 VSS rppd w=0.5u l=24.34u b=0
XRB_6 RB_n6 RB_n7 VSS rppd w=0.5u l=24.34u b=0
XRA_8 RA_n8 RA_n9 VSS rppd w=0.5u l=24.34u b=0
XRB_7 RB_n7 RB_n8 VSS rppd w=0.5u l=24.34u b=0
XRA_9 RA_n9 RA_n10 VSS rppd w=0.5u l=24.34u b=0
XRB_8 RB_n8 RB_n9 VSS rppd w=0.5u l=24.34u b=0
XRA_10 RA_n10 RA_n11 VSS rppd w=0.5u l=24.34u b=0
XRB_9 RB_n9 RBB VSS rppd w=0.5u l=24.34u b=0
XRA_11 RA_n11 RAB VSS rppd w=0.5u l=24.34u b=0
XDR0 VSS VSS VSS rppd w=0.5u l=24.34u b=0
.ends limiter_shift

* limiter_rs: written by dholp.primitives.resistor_array; do not edit
* rppd ratio array, segment w=2u l=132.5u, RS of 8
* centroid offsets in pitches: RS 0.00
.subckt limiter_rs RSA RSB VSS
XDL0 VSS VSS VSS rppd w=2u l=132.5u b=0
XRS_0 RSA RS_n1 VSS rppd w=2u l=132.5u b=0
XRS_1 RS_n1 RS_n2 VSS rppd w=2u l=132.5u b=0
XRS_2 RS_n2 RS_n3 VSS rppd w=2u l=132.5u b=0
XRS_3 RS_n3 RS_n4 VSS rppd w=2u l=132.5u b=0
XRS_4 RS_n4 RS_n5 VSS rppd w=2u l=132.5u b=0
XRS_5 RS_n5 RS_n6 VSS rppd w=2u l=132.5u b=0
XRS_6 RS_n6 RS_n7 VSS rppd w=2u l=132.5u b=0
XRS_7 RS_n7 RSB VSS rppd w=2u l=132.5u b=0
XDR0 VSS VSS VSS rppd w=2u l=132.5u b=0
.ends limiter_rs

* limiter_rz: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=0.5u l=84.83u, RZ of 4
* centroid offsets in pitches: RZ 0.00
.subckt limiter_rz RZA RZB VSS
XDL0 VSS VSS VSS rhigh w=0.5u l=84.83u b=0
XRZ_0 RZA RZ_n1 VSS rhigh w=0.5u l=84.83u b=0
XRZ_1 RZ_n1 RZ_n2 VSS rhigh w=0.5u l=84.83u b=0
XRZ_2 RZ_n2 RZ_n3 VSS rhigh w=0.5u l=84.83u b=0
XRZ_3 RZ_n3 RZB VSS rhigh w=0.5u l=84.83u b=0
XDR0 VSS VSS VSS rhigh w=0.5u l=84.83u b=0
.ends limiter_rz

* limiter_mean: written by dholp.primitives.resistor_array; do not edit
* rhigh ratio array, segment w=0.5u l=107.99u, RM1 of 4, RM2 of 4
* centroid offsets in pitches: RM1 0.00 RM2 0.00
.subckt limiter_mean RM1A RM1B RM2A RM2B VSS
XDL0 VSS VSS VSS rhigh w=0.5u l=107.99u b=0
XRM1_0 RM1A RM1_n1 VSS rhigh w=0.5u l=107.99u b=0
XRM2_0 RM2A RM2_n1 VSS rhigh w=0.5u l=107.99u b=0
XRM1_1 RM1_n1 RM1_n2 VSS rhigh w=0.5u l=107.99u b=0
XRM2_1 RM2_n1 RM2_n2 VSS rhigh w=0.5u l=107.99u b=0
XRM2_2 RM2_n2 RM2_n3 VSS rhigh w=0.5u l=107.99u b=0
XRM1_2 RM1_n2 RM1_n3 VSS rhigh w=0.5u l=107.99u b=0
XRM2_3 RM2_n3 RM2B VSS rhigh w=0.5u l=107.99u b=0
XRM1_3 RM1_n3 RM1B VSS rhigh w=0.5u l=107.99u b=0
XDR0 VSS VSS VSS rhigh w=0.5u l=107.99u b=0
.ends limiter_mean

* limiter_caps: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of 20u square units, CH of 20, CF of 4, CM1P of 2, CM1N of 2, CM2P of 2, CM2N of 2
.subckt limiter_caps CHT CHB CFT CFB CM1PT CM1PB CM1NT CM1NB CM2PT CM2PB CM2NT CM2NB VSS
XCF_0 CFT CFB cap_cmim w=20u l=20u
XCF_1 CFT CFB cap_cmim w=20u l=20u
XCF_2 CFT CFB cap_cmim w=20u l=20u
XCF_3 CFT CFB cap_cmim w=20u l=20u
XCH_0 CHT CHB cap_cmim w=20u l=20u
XCH_1 CHT CHB cap_cmim w=20u l=20u
XCH_10 CHT CHB cap_cmim w=20u l=20u
XCH_11 CHT CHB cap_cmim w=20u l=20u
XCH_12 CHT CHB cap_cmim w=20u l=20u
XCH_13 CHT CHB cap_cmim w=20u l=20u
XCH_14 CHT CHB cap_cmim w=20u l=20u
XCH_15 CHT CHB cap_cmim w=20u l=20u
XCH_16 CHT CHB cap_cmim w=20u l=20u
XCH_17 CHT CHB cap_cmim w=20u l=20u
XCH_18 CHT CHB cap_cmim w=20u l=20u
XCH_19 CHT CHB cap_cmim w=20u l=20u
XCH_2 CHT CHB cap_cmim w=20u l=20u
XCH_3 CHT CHB cap_cmim w=20u l=20u
XCH_4 CHT CHB cap_cmim w=20u l=20u
XCH_5 CHT CHB cap_cmim w=20u l=20u
XCH_6 CHT CHB cap_cmim w=20u l=20u
XCH_7 CHT CHB cap_cmim w=20u l=20u
XCH_8 CHT CHB cap_cmim w=20u l=20u
XCH_9 CHT CHB cap_cmim w=20u l=20u
XCM1N_0 CM1NT CM1NB cap_cmim w=20u l=20u
XCM1N_1 CM1NT CM1NB cap_cmim w=20u l=20u
XCM1P_0 CM1PT CM1PB cap_cmim w=20u l=20u
XCM1P_1 CM1PT CM1PB cap_cmim w=20u l=20u
XCM2N_0 CM2NT CM2NB cap_cmim w=20u l=20u
XCM2N_1 CM2NT CM2NB cap_cmim w=20u l=20u
XCM2P_0 CM2PT CM2PB cap_cmim w=20u l=20u
XCM2P_1 CM2PT CM2PB cap_cmim w=20u l=20u
XD0 VSS VSS cap_cmim w=20u l=20u
XD1 VSS VSS cap_cmim w=20u l=20u
XD10 VSS VSS cap_cmim w=20u l=20u
XD11 VSS VSS cap_cmim w=20u l=20u
XD12 VSS VSS cap_cmim w=20u l=20u
XD13 VSS VSS cap_cmim w=20u l=20u
XD14 VSS VSS cap_cmim w=20u l=20u
XD15 VSS VSS cap_cmim w=20u l=20u
XD16 VSS VSS cap_cmim w=20u l=20u
XD17 VSS VSS cap_cmim w=20u l=20u
XD18 VSS VSS cap_cmim w=20u l=20u
XD19 VSS VSS cap_cmim w=20u l=20u
XD2 VSS VSS cap_cmim w=20u l=20u
XD20 VSS VSS cap_cmim w=20u l=20u
XD21 VSS VSS cap_cmim w=20u l=20u
XD22 VSS VSS cap_cmim w=20u l=20u
XD23 VSS VSS cap_cmim w=20u l=20u
XD24 VSS VSS cap_cmim w=20u l=20u
XD25 VSS VSS cap_cmim w=20u l=20u
XD26 VSS VSS cap_cmim w=20u l=20u
XD27 VSS VSS cap_cmim w=20u l=20u
XD3 VSS VSS cap_cmim w=20u l=20u
XD4 VSS VSS cap_cmim w=20u l=20u
XD5 VSS VSS cap_cmim w=20u l=20u
XD6 VSS VSS cap_cmim w=20u l=20u
XD7 VSS VSS cap_cmim w=20u l=20u
XD8 VSS VSS cap_cmim w=20u l=20u
XD9 VSS VSS cap_cmim w=20u l=20u
.ends limiter_caps

.subckt limiter IN OUT VMID IBN IBP VDD VSS
* BIAS
Xp IBP tail attack_tail hold VDD limiter_pbias
Xn IBN shift_low VSS limiter_nbias

* THRESHOLDS
* IBN's copy pulls its current through the string, so shift sits V_threshold below IN and
* shift_low V_attack below it.
Xshift IN shift shift shift_low VSS limiter_shift

* MEAN OF V02
* Both pairs compare with V02's own mean rather than VMID, so a DC offset of V02 does not read as
* amplitude. VMID stays a port of the oscillator's instance, but nothing inside uses it.
Xmean IN mean_half mean_half mean VSS limiter_mean

* DETECTOR AND ATTACK
Xdetect shift mean VSS sense tail VDD limiter_pair
Xsink sense hold VSS limiter_sink
Xattack shift_low mean VSS attack_sense attack_tail VDD limiter_pair
Xattack_sink attack_sense hold VSS limiter_attack_sink

* LOOP FILTER
* Both capacitors return to VDD, so hold rises with the supply and the resistor starts off. The mean's
* capacitors share the array, half to each rail.
Xrz hold hold_z VSS limiter_rz
Xcaps hold_z VDD hold VDD mean_half VDD mean_half VSS mean VDD mean VSS VSS limiter_caps

* MOS RESISTOR
* Its body is on OUT, which sits at VMID, to keep body effect out of its gate range.
Xrs IN mid VSS limiter_rs
XMr OUT hold mid OUT sg13_hv_pmos w=3u l=2u ng=1
.ends limiter
