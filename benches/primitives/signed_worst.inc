* Prints each vector named in $parts, then the one of largest magnitude, with its sign, as $figure
.control
* part_stats.py finds the parts of a run by this line
echo parts of $figure: $parts
let worst = 0
let total = 0
foreach part $parts
  print $part
  let total = total + abs($part)
  if abs($part) > abs(worst)
    let worst = $part
  end
end
* A NaN in any part must reach the printed figure, and 0 times a sum carries it there.
let $figure = worst + 0 * total
print $figure
.endc
