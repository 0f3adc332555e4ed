* Behavioural OTRA: input resistance, transresistance R0 with Cp, one non-dominant pole, output limits
* Inputs sit at rin above the reference node, which is the AC ground (VMID) of the loop.

.subckt otra_behavioural p n out ref r0=10meg cp=0.1p rin=50 fp=100meg vlimit=2.2

* INPUTS
* The 0 V sources read the current into each input.
Rinp p pi {rin}
Vsp pi ref 0
Rinn n ni {rin}
Vsn ni ref 0

* GAIN NODE
* Vg = Rm (Ip - In), Rm = r0 / (1 + s r0 cp)
Fp ref g Vsp 1
Fn g ref Vsn 1
Rg g ref {r0}
Cg g ref {cp}

* OUTPUT LIMITS
* A pair of exponential clamps holds the gain node near +-vlimit, so it can't wind up while the
* output is limited. The exponent is capped to keep Newton steps finite.
Bclamp g ref I = 1u * (exp(min((v(g, ref) - vlimit) / 0.01, 40)) - exp(min((-v(g, ref) - vlimit) / 0.01, 40)))

* NON-DOMINANT POLE AND OUTPUT
Epole h ref g ref 1
Rpole h q 1k
Cpole q ref {1 / (6.283185307179586 * fp * 1k)}
Eout out ref q ref 1

.ends otra_behavioural
