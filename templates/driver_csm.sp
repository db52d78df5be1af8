* {title}
****************************************************************
* driver_csm.sp  current-source model of one cell
****************************************************************

* Plain Newton steps from a zero guess carry a buffer's output beyond its
* tables, and every table2d reports that, so each operating point of a
* deck that includes this file starts with gmin stepping instead.
.option noopiter

.subckt {name} {ports} rrail={rrail}
{stages}
.ends {name}
