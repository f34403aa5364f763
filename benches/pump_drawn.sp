* fringepump pump bench on the drawn analog top
* ------------------------------------------------------------------------------
* pump_drawn.sp: the pump bench on the top's own extraction
* ------------------------------------------------------------------------------
* The same deck as pump.sp without analog_wires.inc, because the extraction
* of fringepump_analog already holds the wiring between its blocks.
.include ../spice/fringepump.spice
.param t_enable = 1.2u
.param i_ref    = 5u
.include whole_circuit.inc
.include analog_top.inc
.include pump_run.inc
.end
