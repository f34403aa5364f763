* fringepump pump bench
* ------------------------------------------------------------------------------
* pump.sp: whole circuit from enable at full load
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 1.2u
.param i_ref    = 5u
.include whole_circuit.inc
.include analog_top.inc
.include analog_wires.inc
.include pump_run.inc
.end
