* Reference mirrors with every output held at the voltage of its input

* 10 uA into every unit finger of an input, which puts the hv units at about 0.2 V (nmos) and
* 0.4 V (pmos) above threshold
.param iunit=10u

* SUPPLY
Vdd vdd 0 {vdd}

* NMOS MIRRORS
* A VCVS copies V(D0) onto each output, and a 0 V source in series reads the output current.
Vna0 vdd na0i 0
Ina na0i na0 {iunit}
Xna na0 na1 0 nmirror_1to4_w2l1
Ena1 na1h 0 na0 0 1
Vna1 na1h na1 0

Vnb0 vdd nb0i 0
Inb nb0i nb0 {iunit}
Xnb nb0 nb1 0 nmirror_1to4_w4l2
Enb1 nb1h 0 nb0 0 1
Vnb1 nb1h nb1 0

* PMOS MIRRORS
* pmirror_1to1to2_w2l1 has two unit fingers in its input.
Ipa pa0 pa0i {2*iunit}
Vpa0 pa0i 0 0
Xpa pa0 pa1 pa2 vdd pmirror_1to1to2_w2l1
Epa1 pa1h 0 pa0 0 1
Vpa1 pa1 pa1h 0
Epa2 pa2h 0 pa0 0 1
Vpa2 pa2 pa2h 0

Ipb pb0 pb0i {iunit}
Vpb0 pb0i 0 0
Xpb pb0 pb1 pb2 vdd pmirror_1to1to2_w5l2
Epb1 pb1h 0 pb0 0 1
Vpb1 pb1 pb1h 0
Epb2 pb2h 0 pb0 0 1
Vpb2 pb2 pb2h 0
