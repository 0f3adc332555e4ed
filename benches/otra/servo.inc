* OTRA with a DC servo and an AC current source into each input

.subckt otra_servo vmid next ibn ibp vdd rload=33k

* SUPPLY
* The ammeters carry the DUT's own supply and the current that the bias generator sources into IBN.
Vsupply vdd supply 0
Vibn ibn ibn_dut 0
Xdut inp inn out vmid ibn_dut ibp supply 0 otra

* DRIVES
Ip next inp dc 0 ac 0
In next inn dc 0 ac 0

* DC SERVO
* An ideal 1 GH inductor holds OUT to INN at DC and is open above 1 Hz. The 0 V source reads
* its current into INN.
Lservo out servo 1G
Vservo servo inn 0

* LOAD
Rload out next {rload}
Cload out 0 0.5p

.ends otra_servo
