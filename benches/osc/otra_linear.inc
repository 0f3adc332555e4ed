* Linear OTRA: input resistance and transresistance R0, with no Cp, pole or output limit
* Inputs sit at rin above the reference node. The output is an ideal source, as in the loop analysis.

.subckt otra_linear p n out ref r0=10meg rin=2k

* INPUTS
Rinp p pi {rin}
Vsp pi ref 0
Rinn n ni {rin}
Vsn ni ref 0

* GAIN NODE
Fp ref g Vsp 1
Fn g ref Vsn 1
Rg g ref {r0}

* OUTPUT
Eout out ref g ref 1

.ends otra_linear
