* mirror: systematic output current error of the reference mirrors at equal drain voltages

.include mirror_circuit.inc
.include mirror_errors.inc

* Every output's error is printed with its sign, then as a magnitude that is judged on its own.
.control
foreach output $outputs
  print $output
  let ratio_error_pct = abs($output)
  print ratio_error_pct
end
.endc

.end
