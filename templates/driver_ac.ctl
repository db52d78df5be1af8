****************************************************************
* driver_ac.ctl  capacitances of every stage on the charge grid
****************************************************************

* one AC point a grid point, gate inner
let row = 0
while row < {count}
  let drain = {low} + {step} * row
  alter vda dc = $&drain
  echo charge_row $&row $&drain
  let column = 0
  while column < {count}
    let gate = {low} + {step} * column
    alter vga dc = $&gate
    ac lin 1 {frequency} {frequency}
    print {currents}
    destroy
    let column = column + 1
  end
  let row = row + 1
end
alter vga dc = 0
alter vda dc = 0
