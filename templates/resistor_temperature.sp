* {title}
****************************************************************
* resistor_temperature.sp  kit metal resistor at two temperatures
****************************************************************
{library}

Vsense a 0 1
{resistor}

.control
option temp={reference}
op
let r_reference = 1 / abs(i(vsense))
print r_reference
option temp={temperature}
op
let r_hot = 1 / abs(i(vsense))
print r_hot
.endc
.end
