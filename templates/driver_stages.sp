* {title}
****************************************************************
* driver_stages.sp  stage copies for current and charge tables
****************************************************************

{header}

* stages of the cell
{stages}

* supply
Vsupply vdd 0 {vdd}

* Copy a of each stage is excited at its gate and copy b at its drain.
* The sources of copy b add no DC, so the sweep of copy a sets both.
Vga ga 0 DC 0 AC 1
Vda da 0 DC 0
Vgb gb ga DC 0 AC -1
Vdb db da DC 0 AC 1

* copies behind sense sources
{copies}
.end
