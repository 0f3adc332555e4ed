* Bias inputs of one OTRA: the clamp's diode over the diode of its otra_nbias mirror, the diode of its
* otra_pbias mirror (two units each) and their decoupling capacitors. tests/test_bias.py holds these
* devices to views/otra.spice.
.subckt otra_inputs ibn ibp vdd vss
XMr ibn ibn floor vss sg13_hv_nmos w=3.31u l=0.45u ng=1
XMn0 floor floor vss vss sg13_hv_nmos w=5.38u l=0.45u ng=1
XMn1 floor floor vss vss sg13_hv_nmos w=5.38u l=0.45u ng=1
XMp0 ibp ibp vdd vdd sg13_hv_pmos w=1.11u l=2u ng=1
XMp1 ibp ibp vdd vdd sg13_hv_pmos w=1.11u l=2u ng=1
XCn floor vss cap_cmim w=11.49u l=11.49u
XCp vdd ibp cap_cmim w=11.49u l=11.49u
.ends otra_inputs

* Bias generator and VMID buffer behind their own supply ammeter, each output behind an ammeter.
* The limiter is not designed yet, so its two outputs feed one more set of OTRA inputs.
.subckt bias_loaded vdd
Vcells vdd cells 0
Xbias ibn1 ibn2 ibn3 ibnl ibnv ibp1 ibp2 ibp3 ibpl cells 0 bias
Vibnv ibnv ibnv_in 0
Xvmid vmid ibnv_in cells 0 vmid_buffer

* LOADS
Vibn1 ibn1 ibn1_in 0
Vibp1 ibp1_in ibp1 0
Xotra1 ibn1_in ibp1_in vdd 0 otra_inputs
Vibn2 ibn2 ibn2_in 0
Vibp2 ibp2_in ibp2 0
Xotra2 ibn2_in ibp2_in vdd 0 otra_inputs
Vibn3 ibn3 ibn3_in 0
Vibp3 ibp3_in ibp3 0
Xotra3 ibn3_in ibp3_in vdd 0 otra_inputs
Vibnl ibnl ibnl_in 0
Vibpl ibpl_in ibpl 0
Xlimiter ibnl_in ibpl_in vdd 0 otra_inputs
.ends bias_loaded
