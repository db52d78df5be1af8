* {title}
****************************************************************
* chain_copies.sp  DC output current of one cell and of its copies
****************************************************************

{header}

* cell netlist
{netlist}

* supplies and input
Vsupply vdd 0 {vdd}
Vin in 0 {vdd}

* one cell and the copies, each output held by its own source
{unit}
Vunit unit 0 {hold_high}
{copies}
Vcopies copies 0 {hold_high}

* Each output is held at the rail opposite to the one that the input
* drives it to, so the sources carry the full output current.
.control
op
let unit_high = abs(i(vunit))
let copies_high = abs(i(vcopies))
print unit_high copies_high
alter vin dc = 0
alter vunit dc = {hold_low}
alter vcopies dc = {hold_low}
op
let unit_low = abs(i(vunit))
let copies_low = abs(i(vcopies))
print unit_low copies_low
.endc
.end
