****************************************************************
* driver_ac.ctl  capacitances of every stage on the charge grid
****************************************************************

* rows in order, a row on a rail once either side of it
{rows}
alter vga dc = 0
alter vda dc = 0
