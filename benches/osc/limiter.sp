* limiter: the amplitude limiter's current into OTRA3's p input over a rail-to-rail sweep of V02, free, pinned and saturated

* One copy of the limiter with its own bias generator and mid-rail buffer, wired as in the oscillator.
.subckt limiter_slice in vdd
Xbias ibn1 ibn2 ibn3 ibnl ibnv ibp1 ibp2 ibp3 ibpl vdd 0 bias
Xvmid vmid ibnv vdd 0 vmid_buffer
Xlim in out vmid ibnl ibpl vdd 0 limiter

* OTRA3's p input, an ideal element of the bench: a copy of VMID holds OUT and takes the current
Ecopy copy 0 vmid 0 1
Vout copy out 0
.ends limiter_slice

* SUPPLY AND V02
Vdd vdd 0 {vdd}
Vin in 0 {vdd/2}

* LIMITERS
* The free copy's mean follows the sweep, so its detector never fires. The pinned copy's mean is held
* at VMID by an ideal bench copy of VMID, so its detector fires once V02 passes VMID + V_threshold, as
* it does at each peak in the oscillator. A copy, not a source from VMID, keeps the mean filter's
* current off the mid-rail buffer. The saturated copy's hold node is tied to 0 V by an ideal bench
* source, so its MOS resistor is fully on at every point of the sweep.
Xfree in vdd limiter_slice
Xpinned in vdd limiter_slice
Emean xpinned.xlim.mean 0 xpinned.vmid 0 1
Xsaturated in vdd limiter_slice
Vhold xsaturated.xlim.hold 0 0

* ELEMENT VALUES
* The oscillator's netlist brings in osc_rarray, its resistor array. Its top cell is not instantiated.
.include ../../views/otra_quad_osc.spice
* Each resistor of the oscillator's array carries 0.1 V about mid-rail, close to where it works.
Xr r1 rb r3 rb r4 rb r5 rb r6 rb 0 osc_rarray
Vr1 r1 0 {vdd/2 + 0.1}
Vr3 r3 0 {vdd/2 + 0.1}
Vr4 r4 0 {vdd/2 + 0.1}
Vr5 r5 0 {vdd/2 + 0.1}
Vr6 r6 0 {vdd/2 + 0.1}
Vrb rb 0 {vdd/2}
.csparam supply = {vdd}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* RESISTORS
op
set figures = ( )
foreach resistor r1 r3 r4 r5 r6
  let {$resistor}_ohm = -0.1 / i(v{$resistor})
  set figures = ( $figures {$resistor}_ohm )
end
print $figures > limiter_r.txt

* SWEEP OF V02
dc vin 0 $&supply 10m
let vmid_free = v(xfree.vmid)
let ilim_free = -i(v.xfree.vout)
let hold_free = v(xfree.xlim.hold)
let vmid_pinned = v(xpinned.vmid)
let ilim_pinned = -i(v.xpinned.vout)
let hold_pinned = v(xpinned.xlim.hold)
let mean_pinned = v(xpinned.xlim.mean)
let vmid_saturated = v(xsaturated.vmid)
let ilim_saturated = -i(v.xsaturated.vout)
let hold_saturated = v(xsaturated.xlim.hold)
wrdata limiter_sweep.data v(in) vmid_free ilim_free hold_free vmid_pinned ilim_pinned hold_pinned mean_pinned vmid_saturated ilim_saturated hold_saturated
.endc

.end
