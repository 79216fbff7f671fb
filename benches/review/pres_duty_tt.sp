* R13 study deck of the design review, not a bench of the block: the first filter node's level against the clock's
* duty through the pseudo-resistor pair, tt 27 C (the circuit and the runs are in pres_duty.inc).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include pres_duty.inc
.end
