* {{ name }}: written by dholp.cells.vmid; do not edit
* rppd divider and a unity-gain nmos pair with a cascoded pmos mirror load; sizes from
* python -m dholp.cells.vmid sizes
{% for cell in cells %}

{{ cell.spice() }}
{%- endfor %}

.subckt {{ amp }} {{ amp_ports|join(' ') }}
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
XMc1 stack stack mirror mirror sg13_hv_pmos w={{ size.w_cascode|um }} l=1u ng=1
XMc2 OUT stack copy copy sg13_hv_pmos w={{ size.w_cascode|um }} l=1u ng=1

* OUTPUT
XCo OUT VSS cap_cmim w={{ size.s_out|um }} l={{ size.s_out|um }}
.ends {{ amp }}

.subckt {{ name }} {{ ports|join(' ') }}
Xdivider VDD half half VSS VSS vmid_divider
Xamp half VMID VMID IBN VDD VSS {{ amp }}
.ends {{ name }}
