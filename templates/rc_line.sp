* {title}
****************************************************************
* rc_line.sp  step into an RC line without kit models
****************************************************************

* The step is held fixed, because the 50% delays of ladders that differ
* by a fraction of a percent are compared.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* stimulus
Vin in 0 PWL(0 0 {t_start} 0 {t_end} 1)

* line and load
{ladder}

.save v(in) v({far})
.tran {step} {stop} 0 {step}
.measure tran delay trig v(in) val=0.5 rise=1 targ v({far}) val=0.5 rise=1
.end
