****************************************************************
* arc_run.ctl  transient and measures of one grid point
****************************************************************

* point {point}: slew {slew}, load {load}
save v({input}) v({output}) vin#branch vsupply#branch
alter cload {load}
alter @vin[pulse] = [ 0 {vdd} {t_rise} {ramp} {ramp} {width} {period} ]
tran {step} {stop} 0 {max_step}
meas tran d1_{point} trig v({input}) val={v_in_rise} rise=1 targ v({output}) val={v_out_1} {edge_1}=1
meas tran s1_{point} trig v({output}) val={v_start_1} {edge_1}=1 targ v({output}) val={v_end_1} {edge_1}=1
meas tran e1_{point} find v({output}) at={t_fall}
meas tran d2_{point} trig v({input}) val={v_in_fall} fall=1 targ v({output}) val={v_out_2} {edge_2}=1
meas tran s2_{point} trig v({output}) val={v_start_2} {edge_2}=1 targ v({output}) val={v_end_2} {edge_2}=1
meas tran e2_{point} find v({output}) at={t_end}
meas tran w1_{point} integ vsupply#branch from={t_rise} to={t_fall}
meas tran w2_{point} integ vsupply#branch from={t_fall} to={stop}
{charge}
destroy all
