* {title}
****************************************************************
* arc_deck.sp  transient deck of one cell's delay arcs
****************************************************************

{header}

* cell netlist
{netlist}

* supplies
{supplies}

* stimulus, cell and load
Vin {input} 0 PULSE(0 {vdd} 0 10p 10p 1n 2n)
{dut}
Cload {output} 0 {load}
{fixture}

.control
{runs}
.endc
.end
