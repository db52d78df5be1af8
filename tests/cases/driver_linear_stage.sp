****************************************************************
* driver_linear_stage.sp  linear stage with known tables
****************************************************************

* Gate charge 3f*Vg - 1f*Vd and drain charge -3f*Vg + 6f*Vd, so the
* Miller terms differ; drain current 1e-4*Vg - 2e-4*Vd.
.subckt linear_stage g d
Cgate   g 0 2f
Cmiller g d 1f
Cdrain  d 0 3f
Ecopy   copy 0 g 0 1
Ccopy   copy d 2f
Gpull   0 d g 0 1e-4
Rload   d 0 5k
.ends linear_stage
