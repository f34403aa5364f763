* fringepump no-load bench
* ------------------------------------------------------------------------------
* noload.sp: whole circuit from enable with no DC load
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 1.2u
.param i_ref    = 5u
.include whole_circuit.inc
.include analog_top.inc
.include analog_wires.inc

.csparam vdd_corner = {vdd}
.csparam enable_time = {t_enable}
.control
* trim search on CLK, with the supply up at 100 ns, EN at 200 ns and the first
* window 150 ns after EN
* A maximum step of 0.2 ns, because the whole circuit stalled with "timestep
* too small" at random points of longer-stepped transients.
set trim_scripts = "$ROOT/benches"
set trim_probe = "v(clk)"
set trim_ratio = 2
set trim_tran = "tran 0.2n 3u 0 0.2n uic"
set trim_from = 350n
setplot const
let stimulus_ramp = 100n
let stimulus_enable = 200n
source $ROOT/benches/whole_circuit_stimulus.ctl
source $ROOT/benches/trim_search.ctl

* cold start at the corner
setplot const
let stimulus_ramp = 1u
let stimulus_enable = enable_time
source $ROOT/benches/whole_circuit_stimulus.ctl
save v(vout) v(vdd) i(vtrimdelta)

* The output settles within 0.1 mV 2 us after EN and the supply current
* within 0.1% after 3 us, so the last microsecond, 3 to 4 us after EN, is read.
tran 0.2n 5.2u 0 0.2n uic
rusage time
source $ROOT/benches/noload_measure.ctl
.endc
.end
