* {title}
****************************************************************
* unseen_thevenin.sp  Thevenin ramp behind a resistance and a wire
****************************************************************

.option reltol=1e-4 chgtol=1e-16 trtol=0.15

* cell input and its pin capacitance
Vin in 0 PULSE(0 {vdd} 0 10p 10p 1n 2n)
Cin in 0 {co}

* ramp, resistance and output capacitance
Vth th 0 PULSE(0 {vdd} 0 10p 10p 1n 2n)
Rth th near {resistance}
Cp near 0 {cp}

* wire and load
{ladder}
Cload out 0 1f
.end
