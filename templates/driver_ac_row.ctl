****************************************************************
* driver_ac_row.ctl  AC points of one row of the charge grid
****************************************************************

alter vda dc = {drain}
echo charge_row {row} {drain}
let column = 0
while column < {count}
  let gate = {low} + {step} * column
  alter vga dc = $&gate
  ac lin 1 {frequency} {frequency}
  print {currents}
  destroy
  let column = column + 1
end
