* otra: written by dholp.cells.otra; do not edit
* regulated current inputs, copies differenced at a cascoded gain node, follower, lag-lead network
* and common-source output; sizes from python -m dholp.cells.otra sizes

* otra_pbias: written by dholp.primitives.mirror; do not edit
* pmos mirror 1:1:5:5:1:1:13, common_centroid, unit w=1.11u l=2u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00 D3 0.00 D4 0.00 D5 0.00 D6 0.00
.subckt otra_pbias D0 D1 D2 D3 D4 D5 D6 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_0 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_0 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_0 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_1 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_2 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_3 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_1 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_1 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_4 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_5 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM0_0 D0 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM1_0 D1 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_2 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_2 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM4_0 D4 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM5_0 D5 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_6 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_7 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_8 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_3 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_3 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_9 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_10 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_11 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_4 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_4 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_12 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_13 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_5 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_5 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_14 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_15 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_16 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_6 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_6 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_17 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_18 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_19 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM5_1 D5 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM4_1 D4 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_7 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_7 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM1_1 D1 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM0_1 D0 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_20 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_21 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_8 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_8 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_22 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_23 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_24 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM3_9 D3 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM2_9 D2 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XM6_25 D6 D0 VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=1.11u l=2u ng=1
.ends otra_pbias

* otra_nbias: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1:1, common_centroid, unit w=5.38u l=0.45u
* centroid offsets in pitches: D0 0.00 D1 0.00 D2 0.00
.subckt otra_nbias D0 D1 D2 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM2_0 D2 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM2_1 D2 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=1
.ends otra_nbias

* otra_ea: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 2 fingers a side, unit w=2.36u l=0.45u
.subckt otra_ea G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2.36u l=0.45u ng=1
.ends otra_ea

* otra_eaload: written by dholp.primitives.mirror; do not edit
* nmos mirror 1:1, common_centroid, unit w=0.3u l=1u
* centroid offsets in pitches: D0 0.00 D1 0.00
.subckt otra_eaload D0 D1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XM0_0 D0 D0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XM1_0 D1 D0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XM1_1 D1 D0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XM0_1 D0 D0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
.ends otra_eaload

* otra_shunt: written by dholp.primitives.diffpair; do not edit
* nmos ABBA pair, 6 fingers a side, unit w=0.34u l=0.7u
.subckt otra_shunt G1 G2 D1 D2 S VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_0 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_0 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_1 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_2 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_2 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_3 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_3 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_4 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_4 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM2_5 D2 G2 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XM1_5 D1 G1 S VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.34u l=0.7u ng=1
.ends otra_shunt

* otra_pmirror: written by dholp.primitives.diffpair; do not edit
* pmos ABBA pair, 2 fingers a side, unit w=2.61u l=1u
.subckt otra_pmirror G1 G2 D1 D2 S VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2.61u l=1u ng=1
XM1_0 D1 G1 S VDD sg13_hv_pmos w=2.61u l=1u ng=1
XM2_0 D2 G2 S VDD sg13_hv_pmos w=2.61u l=1u ng=1
XM2_1 D2 G2 S VDD sg13_hv_pmos w=2.61u l=1u ng=1
XM1_1 D1 G1 S VDD sg13_hv_pmos w=2.61u l=1u ng=1
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2.61u l=1u ng=1
.ends otra_pmirror

.subckt otra INP INN OUT VMID IBN IBP VDD VSS
* BIAS
Xpbias IBP vcn INP inn_i tail_p tail_n OUT VDD otra_pbias
Xnbias floor vcp_sink follow_sink VSS otra_nbias
XMpc vcp IBN vcp_sink VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMfc follow IBN follow_sink VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMcd2 vcn vcn vcm VSS sg13_hv_nmos w=0.85u l=1u ng=1
XMcd1 vcm vcm VSS VSS sg13_hv_nmos w=0.85u l=1u ng=1
XMcpb vcp vcp VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XCbn floor VSS cap_cmim w=11.49u l=11.49u
XCbp VDD IBP cap_cmim w=11.49u l=11.49u

* P INPUT
Xeap INP VMID ea_p y_p tail_p VDD otra_ea
Xldp ea_p y_p VSS otra_eaload
XRyp y_p yz_p VSS rhigh w=0.5u l=46.22u b=0
XCyp yz_p VSS cap_cmim w=5.72u l=5.72u
Xshp y_p y_p INP copy_p VSS VSS otra_shunt
XRd INP damp VSS rppd w=2u l=15.21u b=0
XCd damp VSS cap_cmim w=25.77u l=25.77u
XMcp gain vcn copy_p VSS sg13_hv_nmos w=1.98u l=1u ng=1

* N INPUT
XRs INN inn_i VSS rppd w=2u l=2.05u b=0
Xean inn_i VMID ea_n y_n tail_n VDD otra_ea
Xldn ea_n y_n VSS otra_eaload
XRyn y_n yz_n VSS rhigh w=0.5u l=46.22u b=0
XCyn yz_n VSS cap_cmim w=5.72u l=5.72u
Xshn y_n y_n inn_i copy_n VSS VSS otra_shunt
XMcn fold vcn copy_n VSS sg13_hv_nmos w=1.98u l=1u ng=1

* N PATH MIRROR
Xpm fold fold mirror_a mirror_b VDD VDD otra_pmirror
XMc17 fold vcp mirror_a VDD sg13_hv_pmos w=2.12u l=0.45u ng=1
XMc18 gain vcp mirror_b VDD sg13_hv_pmos w=2.12u l=0.45u ng=1

* GAIN NODE AND FOLLOWER
XCg gain VSS cap_cmim w=16.28u l=16.28u
XMf VDD gain follow VSS sg13_hv_nmos w=1.01u l=0.45u ng=1
XRf follow lag VSS rhigh w=0.5u l=30.78u b=0
XRz lag lag_z VSS rhigh w=0.5u l=6.08u b=0
XCz lag_z VSS cap_cmim w=31.57u l=31.57u

* OUTPUT
XMout OUT lag VSS VSS sg13_hv_nmos w=6.46u l=0.45u ng=1

* ANTI-WINDUP CLAMP
* floor is where the output device would carry I_FLOOR; the clamp holds lag there while the output
* stage sits at its ceiling, and carries a few nA above it.
XMcr IBN IBN floor VSS sg13_hv_nmos w=3.31u l=0.45u ng=1
XMcl VDD IBN lag VSS sg13_hv_nmos w=0.83u l=0.45u ng=1
.ends otra
