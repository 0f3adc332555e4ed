* {{ name }}: written by dholp.cells.bias; do not edit
* threshold-referenced current source at its zero-temperature point, with start-up, pmos source
* outputs and cascoded nmos sink outputs; sizes from python -m dholp.cells.bias sizes
{% for cell in cells %}

{{ cell.spice() }}
{%- endfor %}

.subckt {{ name }} {{ ports|join(' ') }}
* LOOP
* I = VGS(Mref) / R: Mf holds the top of R at the reference's VGS.
XMref drain top VSS VSS sg13_hv_nmos w={{ size.w_reference|um }} l=4u ng=1
Xr top VSS VSS bias_r
XMf gate drain top VSS sg13_hv_nmos w={{ size.w_follower|um }} l=1u ng=1
Xp gate drain line {{ sources|join(' ') }} VDD bias_pmirror

* START-UP
* A stopped loop leaves the drain low, so the pull-up sets kick, and the switch draws current from the
* pmos diode into R until the top of R turns the pull-down on.
XMup kick drain VDD VDD sg13_hv_pmos w={{ size.w_pullup|um }} l=10u ng=1
XMdown kick top VSS VSS sg13_hv_nmos w={{ size.w_start|um }} l=1u ng=1
XMstart gate kick top VSS sg13_hv_nmos w={{ size.w_start|um }} l=1u ng=1

* SINKS
XMcd line line foot VSS sg13_hv_nmos w={{ size.w_ncascode|um }} l=1u ng=1
Xn foot {% for sink in sinks %}{{ sink|lower }}_foot {% endfor %}VSS bias_nmirror
{% for sink in sinks %}
XMc{{ sink|lower }} {{ sink }} line {{ sink|lower }}_foot VSS sg13_hv_nmos w={{ size.w_ncascode|um }} l=1u ng=1
{% endfor %}

* DECOUPLING
XCp VDD gate cap_cmim w={{ size.s_decouple|um }} l={{ size.s_decouple|um }}
XCn line VSS cap_cmim w={{ size.s_decouple|um }} l={{ size.s_decouple|um }}
.ends {{ name }}
