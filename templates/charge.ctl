****************************************************************
* charge.ctl  input charge measures of one point
****************************************************************

* input charge over each edge
meas tran q1_{point} integ vin#branch from={t_rise} to={t_fall}
meas tran q2_{point} integ vin#branch from={t_fall} to={stop}
