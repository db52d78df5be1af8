****************************************************************
* chain_edge.ctl  delay, slews and end value of one edge
****************************************************************

* {label}: {edge} at {input}, {end_edge} at {end}
meas tran {delay} trig v({input}) val={v_input} {edge}=1 targ v({end}) val={v_end} {end_edge}=1
meas tran {input_slew} trig v({input}) val={input_start} {edge}=1 targ v({input}) val={input_stop} {edge}=1
meas tran {end_slew} trig v({end}) val={end_start} {end_edge}=1 targ v({end}) val={end_stop} {end_edge}=1
meas tran {final} find v({end}) at={t_final}
