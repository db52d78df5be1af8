* {title}
****************************************************************
* chain_deck.sp  repeater chains behind ideal ramps
****************************************************************

{header}

* Truncation error is held tight and the step left free, as in the arc
* deck, so that the settle windows cost few steps.
.option reltol=1e-4 chgtol=1e-16 trtol=0.15

* cell netlist
{netlist}

* supplies
{supplies}

{chains}

* measured nodes only
.control
save {saves}
tran {step} {stop} 0 {max_step}
{measures}
.endc
.end
