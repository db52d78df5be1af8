* {title}
****************************************************************
* chain_deck.sp  repeater chains behind ideal ramps
****************************************************************

{header}

* Truncation error is held tight and the step left free, as in the arc
* deck, because a fixed fine step over the settle windows costs minutes.
.option reltol=1e-4 chgtol=1e-16 trtol=0.15

* cell netlist
{netlist}

* supplies
{supplies}

{chains}

* Only the measured nodes are kept, so that the waveforms of large
* chains stay small beside the model library.
.control
save {saves}
tran {step} {stop} 0 {max_step}
{measures}
.endc
.end
