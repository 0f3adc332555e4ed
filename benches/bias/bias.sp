* bias: output currents, supply slope, start-up and supply current of the bias generator and VMID buffer

.include loads.inc

* SUPPLIES
* Xdc holds the settled state. The others start from 0 V with no initial condition: a 1 us ramp,
* a 1 ms ramp, and a dip to 0 V from the settled state.
Vdd vdd 0 {vdd}
Xdc vdd bias_loaded
Vramp_1us ramp_1us 0 pwl(0 0 1u {vdd})
Xramp_1us ramp_1us bias_loaded
Vramp_1ms ramp_1ms 0 pwl(0 0 1m {vdd})
Xramp_1ms ramp_1ms bias_loaded
Vdip dip 0 pwl(0 {vdd} 50u {vdd} 51u 0 71u 0 72u {vdd})
Xdip dip bias_loaded

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
set outputs = ( ibn1 ibn2 ibn3 ibnl ibnv ibp1 ibp2 ibp3 ibpl )

* START-UP
tran 0.1u 1.25m 0 0.2u
set columns = ( v(ramp_1us) v(ramp_1ms) v(dip) )
foreach case dc ramp_1us ramp_1ms dip
  foreach output $outputs
    let {$case}_{$output} = i(v.x{$case}.v{$output})
    set columns = ( $columns {$case}_{$output} )
  end
end
wrdata bias_tran.data $columns

* OPERATING POINT
op
set figures = ( )
foreach output $outputs
  let {$output}_ua = 1e6 * i(v.xdc.v{$output})
  set figures = ( $figures {$output}_ua )
end
let idd_ua = 1e6 * i(v.xdc.vcells)
let drain_v = v(xdc.xbias.drain)
print idd_ua drain_v $figures
print $figures > bias_op.txt

* SUPPLY
alter vdd dc = 3.0
op
set figures = ( )
foreach output $outputs
  let {$output}_3v0 = i(v.xdc.v{$output})
  set figures = ( $figures {$output}_3v0 )
end
print $figures >> bias_supply.txt
alter vdd dc = 3.3
op
set figures = ( )
foreach output $outputs
  let {$output}_3v3 = i(v.xdc.v{$output})
  set figures = ( $figures {$output}_3v3 )
end
print $figures >> bias_supply.txt
alter vdd dc = 3.6
op
set figures = ( )
foreach output $outputs
  let {$output}_3v6 = i(v.xdc.v{$output})
  set figures = ( $figures {$output}_3v6 )
end
print $figures >> bias_supply.txt
.endc

.end
