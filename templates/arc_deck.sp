* {title}
****************************************************************
* arc_deck.sp  one cell's delay and power circuit
****************************************************************

{header}

* Truncation error is held tight and the step left free, so that idle
* stretches of a run cost few steps.
.option reltol=1e-4 chgtol=1e-16 trtol=0.15

* cell netlist
{netlist}

* supplies
{supplies}

* stimulus, cell and load
Vin {input} 0 PULSE(0 {vdd} 0 10p 10p 1n 2n)
{dut}
Cload {output} 0 {load}

* Output hold for the current probe, open at 1e18 ohm otherwise
Rhold {output} hold 1e18
Vhold hold 0 0
.end
