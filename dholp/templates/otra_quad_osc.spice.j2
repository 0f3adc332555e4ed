* {{ name }}: written by dholp.cells.osc; do not edit
* three-OTRA quadrature oscillator at the nominal code, with its bias, mid-rail buffer and amplitude
* limiter; R2 and the series lead resistors from python -m dholp.cells.osc sizes
{% for cell in cells %}

{{ cell.spice() }}
{%- endfor %}

.subckt {{ name }} {{ ports|join(' ') }}
* INTEGRATORS
Xotra1 INP1 INN1 V01 VMID IBN1 IBP1 VDD VSS otra
Xotra2 INP2 INN2 V02 VMID IBN2 IBP2 VDD VSS otra
Xotra3 INP3 INN3 V03 VMID IBN3 IBP3 VDD VSS otra

* BIAS AND MID-RAIL
Xbias IBN1 IBN2 IBN3 IBNL IBNV IBP1 IBP2 IBP3 IBPL VDD VSS bias
Xvmid VMID IBNV VDD VSS vmid_buffer

* RESISTORS
* R1 V03 to INP1, R3 V03 to INN3, R4 V02 to INN3, R5 V02 to INP3, R6 V02 to INN1
Xr V03 INP1 V03 INN3 V02 INN3 V02 INP3 V02 INN1 VSS osc_rarray
Xr2 V01 INP2 VSS osc_r2

* CAPACITORS
* Each bottom plate faces its OTRA's output, so its substrate capacitance loads an output and
* not a virtual ground.
Xc INN1 LEAD1 INN2 LEAD2 INN3 V03 VSS cap_array_3x2p
Xrz V01 LEAD1 V02 LEAD2 VSS osc_rz

* LIMITER
Xlim V02 INP3 VMID IBNL IBPL VDD VSS limiter
.ends {{ name }}
