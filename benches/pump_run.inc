* ------------------------------------------------------------------------------
* pump_run.inc: load and control of the pump bench
* ------------------------------------------------------------------------------
* 100 uA load, a kit mirror fed from a bench reference
vload_ref load_ref 0 dc {vdd}
iload_ref load_ref load_gate 100u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload vout load_drain dc 0
xload_out load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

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
save v(vout) v(en) v(ready) v(vdd) i(vtrimdelta) i(vload)

* The output settles within 0.1 mV 2 us after EN and the supply current
* within 0.1% after 3 us, so the last microsecond, 3 to 4 us after EN, is read.
tran 0.2n 5.2u 0 0.2n uic
rusage time
source $ROOT/benches/pump_measure.ctl
.endc
