****************************************************************
* probe_fixture.sp  cells held at the opposite rail for probing
****************************************************************

* output held at the opposite rail, input at each level
Vhigh_in  in_high  0 {vdd}
Vhigh_out out_high 0 {hold_high}
{dut_high}
Vlow_in   in_low   0 0
Vlow_out  out_low  0 {hold_low}
{dut_low}
