* fringepump READY through a supply slew
* ------------------------------------------------------------------------------
* ready_slew.sp: whole circuit at full load through a rising supply slew
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 1.2u
.param i_ref    = 5u
.param t_slew   = 100n
.param v_high   = 1.32
.include whole_circuit.inc
.include analog_top.inc
.include analog_wires.inc

* 100 uA load, a kit mirror fed from a bench reference
vload_ref load_ref 0 dc {vdd}
iload_ref load_ref load_gate 100u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload vout load_drain dc 0
xload_out load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner  = {vdd}
.csparam enable_time = {t_enable}
.csparam slew_time   = {t_slew}
.csparam supply_high = {v_high}
.control
* trim search on CLK as in the pump bench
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

* The output has settled within 1 mV 1.4 us after EN, so the supply slews
* from the corner's supply to v_high from then on.
setplot const
let stimulus_ramp = 1u
let stimulus_enable = enable_time
source $ROOT/benches/whole_circuit_stimulus.ctl
setplot const
let slew_start = enable_time + 1.4u
let slew_end = slew_start + slew_time
let stop_time = slew_end + 0.8u
alter @vsup[pwl] = [ 0 0 1u $&vdd_corner $&slew_start $&vdd_corner $&slew_end $&supply_high ]
save v(vout) v(ready) v(vdd)
tran 0.2n $&stop_time 0 0.2n uic
rusage time
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(vout) v(ready) v(vdd)
echo "slew_start_s = $&const.slew_start"
.endc
.end
