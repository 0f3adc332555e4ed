* {{ name }}: written by dholp.cells.limiter; do not edit
* peak detector against a bias-referred threshold over V02's own mean, driving a MOS resistor beside R5; sizes from
* python -m dholp.cells.limiter sizes
{% for cell in cells %}

{{ cell.spice() }}
{%- endfor %}

.subckt {{ name }} {{ ports|join(' ') }}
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
XMr OUT hold mid OUT sg13_hv_pmos w={{ size.w_resistor|um }} l=2u ng=1
.ends {{ name }}
