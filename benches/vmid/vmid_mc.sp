* vmid_mc: VMID against VDD/2 at one mismatch sample, split into the divider's and the amplifier's parts

.include buffer.inc

* SUPPLY
Vdd vdd 0 {vdd}

* BUFFER
* One buffer with its real load and its own bias generator, so each run is one sample of both.
Xbuffer vdd buffer_dc

* Every figure keeps its sign, because the spread is taken about the mean of the samples.
.control
set numdgt=10
op
let divider_mv = 1000 * (v(xbuffer.xdut.half) - v(vdd) / 2)
let amplifier_mv = 1000 * (v(xbuffer.vmid) - v(xbuffer.xdut.half))
let error_mv = 1000 * (v(xbuffer.vmid) - v(vdd) / 2)
print divider_mv amplifier_mv error_mv
.endc

.end
