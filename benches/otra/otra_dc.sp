* otra_dc: transresistance, input voltages and supply current of the OTRA with a DC servo

.include bias.inc
.include positions.inc
.include servo.inc

* SUPPLY
Vdd vdd 0 {vdd}

* POSITIONS
* The bias generator has three OTRA outputs, so the fourth position takes the limiter's.
Xotra1_code0 vmid next ibn1 ibp1 vdd otra_servo rload={rload_otra1_code0}
Xotra1_code15 vmid next ibn2 ibp2 vdd otra_servo rload={rload_otra1_code15}
Xotra2 vmid next ibn3 ibp3 vdd otra_servo rload={rload_otra2}
Xotra3 vmid next ibnl ibpl vdd otra_servo rload={rload_otra3}

.control
set numdgt=10
set positions = ( otra1_code0 otra1_code15 otra2 otra3 )
set figures = ( )

* OPERATING POINT
op
foreach position $positions
  let vinp_mv_{$position} = 1000 * (v(x{$position}.inp) - v(vmid))
  let vinn_mv_{$position} = 1000 * (v(x{$position}.inn) - v(vmid))
  let idd_ua_{$position} = 1e6 * (i(v.x{$position}.vsupply) + i(v.x{$position}.vibn))
  let ios_na_{$position} = 1e9 * i(v.x{$position}.vservo)
  set figures = ( $figures vinp_mv_{$position} vinn_mv_{$position} idd_ua_{$position} ios_na_{$position} )
end
print $figures > otra_dc_op.txt

* TRANSRESISTANCE AT 10 HZ
foreach position $positions
  alter @i.x{$position}.ip[acmag] = 1
end
ac lin 1 10 10
set figures = ( )
foreach position $positions
  let r0_mohm_{$position} = mag(v(x{$position}.out)) / 1e6
  set figures = ( $figures r0_mohm_{$position} )
end
print $figures > otra_dc_ac.txt
.endc

.end
