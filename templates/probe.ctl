****************************************************************
* probe.ctl  output current and leakage at the operating point
****************************************************************

* output held at the opposite rail, input at each level
alter rhold 1e-3
alter vhold {hold_low}
alter @vin[pulse] = [ 0 0 0 10p 10p 1n 2n ]
op
let i_low = abs(i(vhold))
print i_low
destroy all
alter vhold {hold_high}
alter @vin[pulse] = [ {vdd} {vdd} 0 10p 10p 1n 2n ]
op
let i_high = abs(i(vhold))
print i_high
destroy all

* Output free. Sources deliver current out of their positive node, so
* leakage is the negated branch current. A low input at 0 V delivers no
* power, a high one its gate current.
alter rhold 1e18
op
let leak_high = -i(vsupply)
let gate_high = -i(vin)
print leak_high gate_high
destroy all
alter @vin[pulse] = [ 0 0 0 10p 10p 1n 2n ]
op
let leak_low = -i(vsupply)
print leak_low
destroy all
