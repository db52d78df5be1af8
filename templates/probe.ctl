****************************************************************
* probe.ctl  output current probe at the operating point
****************************************************************

* output current with the output held at the opposite rail
op
let i_high = abs(i(vhigh_out))
let i_low = abs(i(vlow_out))
print i_high i_low
destroy all
