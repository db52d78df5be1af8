* {title}
****************************************************************
* driver_charge_step.sp  step through a resistor into a driver
****************************************************************

{circuit}

* supply, input step behind 1 kohm and load
Vsupply vdd 0 1.8
Vsource src 0 PWL(0 0 1n 0 1.001n 1.8)
Rin src in 1k
Cload out 0 100f

.option reltol=1e-5
.tran 0.1p 3n 0 0.5p
.measure tran tinput trig v(src) val=0.9 rise=1 targ v(in) val=0.9 rise=1
.measure tran tdelay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.end
