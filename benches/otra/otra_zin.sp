* otra_zin: impedance of both OTRA inputs at 1 MHz, in the integrator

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
set numdgt=10
set positions = ( otra1_code0 otra1_code15 otra2 otra3 )
set figures = ( )

ac lin 1 1meg 1meg
foreach position $positions
  let zp_ohm_{$position} = mag(v(x{$position}.inp) / i(v.x{$position}.vinp))
  let zn_ohm_{$position} = mag(v(x{$position}.inn) / i(v.x{$position}.vcap))
  set figures = ( $figures zp_ohm_{$position} zn_ohm_{$position} )
end
print $figures > otra_zin.txt
.endc

.end
