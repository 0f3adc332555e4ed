* vmid: VMID against VDD/2, loop margins and supply current of the mid-rail buffer

.include buffer.inc

* SUPPLIES
* The corner's supply feeds the loop copy. The DC copy has its own, which the error sweep steps.
Vdd vdd 0 {vdd}
Vsweep sweep 0 {vdd}

* BUFFERS
Xbuffer sweep buffer_dc
Xloop_buffer vdd buffer_loop

.control
set numdgt=10
set ends = ( buffer )

* SUPPLY CURRENT AT THE CORNER'S VDD
op
set figures = ( )
foreach end $ends
  let idd_ua_{$end} = 1e6 * (i(v.x{$end}.vsupply) + i(v.x{$end}.vibn))
  set figures = ( $figures idd_ua_{$end} )
end
print $figures > vmid_idd.txt

* ERROR OVER SUPPLY
* Each step appends its own lines, because each op starts a new plot and print sees only its vectors.
echo > vmid_dc.txt
foreach supply 3000 3300 3600
  alter vsweep dc = {$supply}m
  op
  let vdd_v_{$supply} = v(sweep)
  set figures = ( vdd_v_{$supply} )
  foreach end $ends
    let vmid_v_{$end}_{$supply} = v(x{$end}.vmid)
    set figures = ( $figures vmid_v_{$end}_{$supply} )
  end
  print $figures >> vmid_dc.txt
end

set positions = ( loop_buffer )
set loop_data = vmid_loop.data
.endc
.include ../otra/loop_runs.inc

.end
