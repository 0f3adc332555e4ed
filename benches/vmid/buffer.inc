* The mid-rail buffer with its real load, as vmid_buffer and as a copy with its loop broken

* OTRA LOAD
* Each OTRA has its own IBN and IBP sources of ibias_n and ibias_p, ideal as in servo.inc until the
* bias cell replaces them. The 1 GH servo from OUT to INN is ideal too, and stands for the
* oscillator's own DC paths. OUT carries 0.5 pF and no load resistor. In the oscillator the load
* resistors end on other OTRAs' inputs, not on VMID, and a resistor from OUT to VMID would close a
* loop through the OTRA's transresistance that the oscillator does not have.
.subckt otra_on_vmid vmid vdd
Xdut inp inn out vmid ibn ibp vdd 0 otra
Ibn vdd ibn {ibias_n}
Ibp ibp 0 {ibias_p}
Lservo out inn 1G
Cload out 0 0.5p
.ends otra_on_vmid

* Three OTRAs hang on VMID by their error-amplifier gates, and the limiter reference adds 10 fF.
.subckt buffer_load vmid vdd
Xotra1 vmid vdd otra_on_vmid
Xotra2 vmid vdd otra_on_vmid
Xotra3 vmid vdd otra_on_vmid
Climiter vmid 0 10f
.ends buffer_load

* BUFFER
* The ammeter carries the buffer's own supply and the IBN source, because the bias generator
* will draw that current from VDD as well. The IBN source is ideal until the bias cell replaces it.
.subckt buffer_dc vdd ibias=2.5u
Vsupply vdd supply 0
Ibn supply ibn {ibias}
Xdut vmid ibn supply 0 vmid_buffer
Xload vmid vdd buffer_load
.ends buffer_dc

* LOOP BREAK
* vmid_buffer rebuilt from its divider and amplifier, with the loop broken between the
* amplifier's OUT and INN. Both sources are zero, so the operating point is vmid_buffer's.
.subckt buffer_loop vdd ibias=2.5u
Vsupply vdd supply 0
Ibn supply ibn {ibias}
Xdivider supply half half 0 0 vmid_divider
Xamp half load out ibn supply 0 vmid_amp
Vinj load out 0 ac 0
Iinj 0 out 0 ac 0
Xload out vdd buffer_load
.ends buffer_loop
