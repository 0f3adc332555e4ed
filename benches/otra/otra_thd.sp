* otra_thd: distortion of the OTRA integrator at 1 MHz, every position at 0.75 V peak at OUT and OTRA1 at code 0 also at 0.86 V

* A 1 TOhm shunt on every node keeps the transient solving. Without it the sparse solver stops
* with a time step too small at a different node on each small change of the deck.
.option rshunt=1e12

.include bias.inc
.include positions.inc
.include integrator.inc

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVES
* Each drive rises linearly over exactly five cycles, which leaves the integrator output with
* no offset; a sine switched on at full amplitude would offset OUT by its own amplitude. Vamp
* sets the peak, and the control block sets it from the AC gain so OUT reaches its target.
.param ramp=5u
Vamp_otra1_code0 amp_otra1_code0 0 0.75
Bdrive_otra1_code0 drive_otra1_code0 next V = v(amp_otra1_code0) * min(time / {ramp}, 1) * sin(6.283185307179586e6 * time)
Vac_otra1_code0 src_otra1_code0 drive_otra1_code0 dc 0 ac 1
Vamp_otra1_code15 amp_otra1_code15 0 0.75
Bdrive_otra1_code15 drive_otra1_code15 next V = v(amp_otra1_code15) * min(time / {ramp}, 1) * sin(6.283185307179586e6 * time)
Vac_otra1_code15 src_otra1_code15 drive_otra1_code15 dc 0 ac 1
Vamp_otra2 amp_otra2 0 0.75
Bdrive_otra2 drive_otra2 next V = v(amp_otra2) * min(time / {ramp}, 1) * sin(6.283185307179586e6 * time)
Vac_otra2 src_otra2 drive_otra2 dc 0 ac 1
Vamp_otra3 amp_otra3 0 0.75
Bdrive_otra3 drive_otra3 next V = v(amp_otra3) * min(time / {ramp}, 1) * sin(6.283185307179586e6 * time)
Vac_otra3 src_otra3 drive_otra3 dc 0 ac 1

* POSITIONS
* The bias generator has three OTRA outputs, so the fourth position takes the limiter's.
Xotra1_code0 src_otra1_code0 vmid next ibn1 ibp1 vdd otra_integrator rload={rload_otra1_code0}
Xotra1_code15 src_otra1_code15 vmid next ibn2 ibp2 vdd otra_integrator rload={rload_otra1_code15}
Xotra2 src_otra2 vmid next ibn3 ibp3 vdd otra_integrator rload={rload_otra2}
Xotra3 src_otra3 vmid next ibnl ibpl vdd otra_integrator rload={rload_otra3}

.control
set wr_singlescale
set wr_vecnames
set positions = ( otra1_code0 otra1_code15 otra2 otra3 )
set outputs = ( )

* EVERY POSITION AT 0.75 V PEAK
ac lin 1 1meg 1meg
foreach position $positions
  let amplitude = 0.75 / mag(v(x{$position}.out))
  alter @vamp_{$position}[dc] = amplitude
  print amplitude
end

* Five cycles of ramp, ten to settle and fifteen measured, at 200 points a cycle.
tran 5n 30u 0 5n
foreach position $positions
  let out_{$position} = v(x{$position}.out)
  set outputs = ( $outputs out_{$position} )
end
wrdata otra_thd.data $outputs

* OTRA1 AT CODE 0 AND 0.86 V PEAK
* The other positions run again at 0.75 V, so the bias generator and the VMID buffer carry
* the same load as in the first run.
ac lin 1 1meg 1meg
let amplitude = 0.86 / mag(v(xotra1_code0.out))
alter @vamp_otra1_code0[dc] = amplitude
print amplitude
tran 5n 30u 0 5n
let out_otra1_code0_high = v(xotra1_code0.out)
wrdata otra_thd_high.data out_otra1_code0_high
.endc

.end
