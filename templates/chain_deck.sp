* {title}
****************************************************************
* chain_deck.sp  repeater chains behind ideal ramps
****************************************************************

{header}

* The arc deck's tight truncation limit (trtol=0.15) made a 10 mm sky130A
* chain run 2.7 times longer and moved its delays by 0.2%, so the chains
* keep the default limit with a tight relative tolerance.
.option reltol=1e-4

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
