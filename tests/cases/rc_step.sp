* {title}
****************************************************************
* rc_step.sp  RC step deck without kit models
****************************************************************
V1 a 0 PULSE(0 1 0 1p 1p 1 2)
{resistor}
C1 b 0 1p

.control
tran 1p 5n
{commands}
meas tran tdelay trig v(a) val=0.5 rise=1 targ v(b) val={target} rise=1
.endc
.end
