* OTRA as an integrator, with a DC servo and a loop break at OUT

.subckt otra_integrator src vmid next ibn ibp vdd rload=33k

* SUPPLY
* The ammeters carry the DUT's own supply and the current that the bias generator sources into IBN.
Vsupply vdd supply 0
Vibn ibn ibn_dut 0
Xdut inp inn out vmid ibn_dut ibp supply 0 otra

* INTEGRATOR
* The 0 V sources read the current into INP and the current through the 2 pF into INN.
Rint src inp_sense 80k
Vinp inp_sense inp 0
Cint load cap_sense 2p
Vcap cap_sense inn 0

* LOOP BREAK
* Both sources are zero, so every bench shares the operating point. otra_loop drives them
* one at a time.
Vinj load out 0 ac 0
Iinj next out 0 ac 0

* LOAD
Rload load next {rload}
Cload load 0 0.5p

* DC SERVO
* ideal 1 GH inductor, a short at DC and open at the test frequencies
Lservo load inn 1G

.ends otra_integrator
