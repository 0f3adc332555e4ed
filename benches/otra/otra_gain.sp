* otra_gain: transresistance from INP against that from INN, with the DC servo of otra_dc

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

* FROM INP
foreach position $positions
  alter @i.x{$position}.ip[acmag] = 1
end
ac dec 1 10 1meg
set from_inp = $curplot

* FROM INN
foreach position $positions
  alter @i.x{$position}.ip[acmag] = 0
  alter @i.x{$position}.in[acmag] = 1
end
ac dec 1 10 1meg

* The sweep runs from 10 Hz to 1 MHz in decades.
let last = length(frequency) - 1
foreach position $positions
  let ratio = mag({$from_inp}.v(x{$position}.out)) / mag(v(x{$position}.out))
  let gain_diff_10hz_pct_{$position} = 100 * (ratio[0] - 1)
  let gain_diff_pct_{$position} = 100 * (ratio[last] - 1)
  set figures = ( $figures gain_diff_10hz_pct_{$position} gain_diff_pct_{$position} )
end
print $figures > otra_gain.txt
.endc

.end
