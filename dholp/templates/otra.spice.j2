* {{ name }}: written by dholp.cells.otra; do not edit
* regulated current inputs, copies differenced at a cascoded gain node, follower, lag-lead network
* and common-source output; sizes from python -m dholp.cells.otra sizes
{% for cell in cells %}

{{ cell.spice() }}
{%- endfor %}

.subckt {{ name }} {{ ports|join(' ') }}
* BIAS
Xpbias IBP vcn INP inn_i tail_p tail_n OUT VDD otra_pbias
Xnbias floor vcp_sink follow_sink VSS otra_nbias
XMpc vcp IBN vcp_sink VSS sg13_hv_nmos w={{ size.w_sink_cascode|um }} l=0.45u ng=1
XMfc follow IBN follow_sink VSS sg13_hv_nmos w={{ size.w_sink_cascode|um }} l=0.45u ng=1
XMcd2 vcn vcn vcm VSS sg13_hv_nmos w={{ size.w_cascode_bias|um }} l=1u ng=1
XMcd1 vcm vcm VSS VSS sg13_hv_nmos w={{ size.w_cascode_bias|um }} l=1u ng=1
XMcpb vcp vcp VDD VDD sg13_hv_pmos w={{ size.w_pcascode_bias|um }} l=2u ng=1
XCbn floor VSS cap_cmim w={{ size.s_decouple|um }} l={{ size.s_decouple|um }}
XCbp VDD IBP cap_cmim w={{ size.s_decouple|um }} l={{ size.s_decouple|um }}

* P INPUT
Xeap INP VMID ea_p y_p tail_p VDD otra_ea
Xldp ea_p y_p VSS otra_eaload
XRyp y_p yz_p VSS rhigh w=0.5u l={{ size.l_ry|um }} b=0
XCyp yz_p VSS cap_cmim w={{ size.s_cy|um }} l={{ size.s_cy|um }}
Xshp y_p y_p INP copy_p VSS VSS otra_shunt
XRd INP damp VSS rppd w=2u l={{ size.l_rd|um }} b=0
XCd damp VSS cap_cmim w={{ size.s_cd|um }} l={{ size.s_cd|um }}
XMcp gain vcn copy_p VSS sg13_hv_nmos w={{ size.w_ncascode|um }} l=1u ng=1

* N INPUT
XRs INN inn_i VSS rppd w=2u l={{ size.l_rs|um }} b=0
Xean inn_i VMID ea_n y_n tail_n VDD otra_ea
Xldn ea_n y_n VSS otra_eaload
XRyn y_n yz_n VSS rhigh w=0.5u l={{ size.l_ry|um }} b=0
XCyn yz_n VSS cap_cmim w={{ size.s_cy|um }} l={{ size.s_cy|um }}
Xshn y_n y_n inn_i copy_n VSS VSS otra_shunt
XMcn fold vcn copy_n VSS sg13_hv_nmos w={{ size.w_ncascode|um }} l=1u ng=1

* N PATH MIRROR
Xpm fold fold mirror_a mirror_b VDD VDD otra_pmirror
XMc17 fold vcp mirror_a VDD sg13_hv_pmos w={{ size.w_pcascode|um }} l=0.45u ng=1
XMc18 gain vcp mirror_b VDD sg13_hv_pmos w={{ size.w_pcascode|um }} l=0.45u ng=1

* GAIN NODE AND FOLLOWER
XCg gain VSS cap_cmim w={{ size.s_cg|um }} l={{ size.s_cg|um }}
XMf VDD gain follow VSS sg13_hv_nmos w={{ size.w_follower|um }} l=0.45u ng=1
XRf follow lag VSS rhigh w=0.5u l={{ size.l_rf|um }} b=0
XRz lag lag_z VSS rhigh w=0.5u l={{ size.l_rz|um }} b=0
XCz lag_z VSS cap_cmim w={{ size.s_cz|um }} l={{ size.s_cz|um }}

* OUTPUT
XMout OUT lag VSS VSS sg13_hv_nmos w={{ size.w_output|um }} l=0.45u ng=1

* ANTI-WINDUP CLAMP
* floor is where the output device would carry I_FLOOR; the clamp holds lag there while the output
* stage sits at its ceiling, and carries a few nA above it.
XMcr IBN IBN floor VSS sg13_hv_nmos w={{ size.w_clamp_diode|um }} l=0.45u ng=1
XMcl VDD IBN lag VSS sg13_hv_nmos w={{ size.w_clamp|um }} l=0.45u ng=1
.ends {{ name }}
