* first_guess.inc: the few operating-point guesses of the design decks that do not take
* benches/core_op.inc. The bias reference has a zero-current state, and the fixed guesses of the
* first cut put PB and X above VIN's working levels at slow_cold.
.nodeset v(xc.nb)=0.33 v(xc.pb)={vdd-0.47} v(vout)=0.9 v(vset)=0.45 v(x)={vdd-0.4}
