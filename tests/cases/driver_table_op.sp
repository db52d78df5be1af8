* {title}
****************************************************************
* driver_table_op.sp  one table2d read at fixed inputs
****************************************************************

Vx x 0 {x}
Vy y 0 {y}
Aread %vd(x 0) %vd(y 0) %vd(out 0) case_table
.model case_table table2d (offset=0 gain=1 order=2 verbose=1 file="{file}")
Rout out 0 1k

.tran 1p 10p
.measure tran value find v(out) at=5p
.end
