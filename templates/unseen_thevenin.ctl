****************************************************************
* unseen_thevenin.ctl  one output edge of the Thevenin ramp
****************************************************************

* {tag}: slew {slew}, load {load}, output {edge}
save v(in) v(out)
alter rth = {resistance}
alter cp = {cp}
alter cin = {co}
alter cload = {load}
alter @vin[pulse] = [ {in_from} {in_to} {t_in} {ramp} {ramp} {width} {period} ]
alter @vth[pulse] = [ {out_from} {out_to} {t_out} {ramp} {ramp} {width} {period} ]
tran {step} {stop} 0 {max_step}
meas tran d_{tag} trig v(in) val={v_in} {in_edge}=1 targ v(out) val={v_out} {edge}=1
meas tran s_{tag} trig v(out) val={v_start} {edge}=1 targ v(out) val={v_end} {edge}=1
meas tran e_{tag} find v(out) at={t_end}
destroy all
