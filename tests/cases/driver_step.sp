* {title}
****************************************************************
* driver_step.sp  step into a lumped load without kit models
****************************************************************

{circuit}

* supply, input step and load
Vsupply vdd 0 1.8
Vin in 0 PWL(0 0 1n 0 1.001n 1.8)
Cload out 0 100f

.option reltol=1e-5
.tran 0.1p 2n 0 0.5p
.measure tran tdelay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.end
