* The mid-rail buffer with its real load, as vmid_buffer and as a copy with its loop broken

* OTRA LOAD
* Each OTRA takes IBN and IBP from the bias generator. The 1 GH servo from OUT to INN is ideal, and
* stands for the oscillator's own DC paths. OUT carries 0.5 pF and no load resistor. In the
* oscillator the load resistors end on other OTRAs' inputs, not on VMID, and a resistor from OUT to
* VMID would close a loop through the OTRA's transresistance that the oscillator does not have.
.subckt otra_on_vmid vmid ibn ibp vdd
Xdut inp inn out vmid ibn ibp vdd 0 otra
Lservo out inn 1G
Cload out 0 0.5p
.ends otra_on_vmid

* Three OTRAs hang on VMID by their error-amplifier gates, and the limiter reference adds 10 fF.
* The bias generator feeds them and the buffer, as in the oscillator; its limiter pair is left open.
.subckt buffer_load vmid ibnv vdd
Xbias ibn1 ibn2 ibn3 ibnl ibnv ibp1 ibp2 ibp3 ibpl vdd 0 bias
Xotra1 vmid ibn1 ibp1 vdd otra_on_vmid
Xotra2 vmid ibn2 ibp2 vdd otra_on_vmid
Xotra3 vmid ibn3 ibp3 vdd otra_on_vmid
Climiter vmid 0 10f
.ends buffer_load

* BUFFER
* The ammeters carry the buffer's own supply and its IBN current, which the bias generator draws
* from VDD for it.
.subckt buffer_dc vdd
Vsupply vdd supply 0
Vibn ibnv ibn 0
Xdut vmid ibn supply 0 vmid_buffer
Xload vmid ibnv vdd buffer_load
.ends buffer_dc

* LOOP BREAK
* vmid_buffer rebuilt from its divider and amplifier, with the loop broken between the
* amplifier's OUT and INN. Both sources are zero, so the operating point is vmid_buffer's.
.subckt buffer_loop vdd
Vsupply vdd supply 0
Vibn ibnv ibn 0
Xdivider supply half half 0 0 vmid_divider
Xamp half load out ibn supply 0 vmid_amp
Vinj load out 0 ac 0
Iinj 0 out 0 ac 0
Xload out ibnv vdd buffer_load
.ends buffer_loop
