****************************************************************
* driver_dc.ctl  current tables of every stage from one sweep
****************************************************************

* gate inner, so that each printed row holds one drain voltage
dc vga {low} {high} {step} vda {low} {high} {step}
let points = length(v(ga))
echo current_points $&points
let gates = v(ga)[0,{count}-1]
echo current_gates $&gates

* The sense source carries the current into the stage, so the current
* that the stage delivers is its negation.
{vectors}
let row = 0
while row < {count}
  let first = row * {count}
  let last = first + {count} - 1
  let drain = v(da)[first]
  echo current_row $&row $&drain
{rows}
  let row = row + 1
end
destroy all
