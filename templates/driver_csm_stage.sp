* stage {stage}: gate {gate}, drain {drain}
Ai{stage}  %vd({gate} 0) %vd({drain} 0) %id(0 {drain}) {prefix}_i{stage}
.model {prefix}_i{stage} table2d (offset=0 gain=1 order={order} verbose=1 file="{current}")

* Each charge table is read into a node in fC, and the current through
* 1 fF on that node is the charge's time derivative, drawn from the net.
Aqg{stage} %vd({gate} 0) %vd({drain} 0) %vd(qg{stage} 0) {prefix}_qg{stage}
.model {prefix}_qg{stage} table2d (offset=0 gain=1e15 order={order} verbose=1 file="{gate_charge}")
Cqg{stage} qg{stage} qgs{stage} 1f
Vqg{stage} qgs{stage} 0 0
Fqg{stage} {gate} 0 Vqg{stage} 1
Aqd{stage} %vd({gate} 0) %vd({drain} 0) %vd(qd{stage} 0) {prefix}_qd{stage}
.model {prefix}_qd{stage} table2d (offset=0 gain=1e15 order={order} verbose=1 file="{drain_charge}")
Cqd{stage} qd{stage} qds{stage} 1f
Vqd{stage} qds{stage} 0 0
Fqd{stage} {drain} 0 Vqd{stage} 1

* The flat end of the current table leaves the drain without a DC path,
* so a large resistor to each rail keeps the matrix regular.
Rup{stage} {drain} {power} {rrail}
Rdn{stage} {drain} {ground} {rrail}
