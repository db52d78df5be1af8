* {title}
****************************************************************
* chain_rc_line.sp  stepped RC line under the chain deck's measures
****************************************************************

.option reltol=1e-4 chgtol=1e-16 trtol=0.15

* step and line
Vin in 0 PWL(0 0 {t_start} 0 {t_end} {vdd})
{ladder}

.control
save v(in) v(far)
tran {step} {stop} 0 {max_step}
{measures}
.endc
.end
