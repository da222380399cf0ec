* reads col, msb and valid near the end of each slot, with the vectors charges, codes and starts and the list
* roles set before it
let index = 0
foreach role $roles
  let code = codes[index]
  let at = starts[index] + 36*(code + 1)*cycle
  meas tran column find v(col) at=$&at
  meas tran bit find v(msb) at=$&at
  meas tran flag find v(valid) at=$&at
  let pumped = bit gt 0.85
  let readable = flag gt 0.85
  let charge = charges[index]
  echo "slot index=$&index code=$&code role=$role charge_fc=$&charge col_v=$&column msb=$&pumped valid=$&readable"
  let index = index + 1
end
