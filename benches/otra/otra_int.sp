* otra_int: the OTRA as an integrator, 80 kOhm into INP and 2 pF from OUT to INN, at each load

.include bias.inc
.include positions.inc
.include integrator.inc

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vsource src next dc 0 ac 1

* POSITIONS
* The bias generator has three OTRA outputs, so the fourth position takes the limiter's.
Xotra1_code0 src vmid next ibn1 ibp1 vdd otra_integrator rload={rload_otra1_code0}
Xotra1_code15 src vmid next ibn2 ibp2 vdd otra_integrator rload={rload_otra1_code15}
Xotra2 src vmid next ibn3 ibp3 vdd otra_integrator rload={rload_otra2}
Xotra3 src vmid next ibnl ibpl vdd otra_integrator rload={rload_otra3}

.control
set wr_singlescale
set wr_vecnames
set positions = ( otra1_code0 otra1_code15 otra2 otra3 )
set responses = ( )

ac dec 100 10k 100meg
foreach position $positions
  let h_{$position} = v(x{$position}.out) / v(src)
  set responses = ( $responses h_{$position} )
end
wrdata otra_int.data $responses
.endc

.end
