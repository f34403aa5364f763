* fringepump whole circuit from an operating point
* ------------------------------------------------------------------------------
* op_start.sp: whole circuit enabled from its operating point at full load
* ------------------------------------------------------------------------------
* A user's deck around the macro solves an operating point with the supply up
* and EN low, rather than ramping from 0 V. The fuse code is the middle one.
.include ../spice/fringepump.spice
.param t_enable = 2u
.param i_ref    = 5u
.include whole_circuit.inc
.include analog_top.inc
.include analog_wires.inc

* 100 uA load, a kit mirror fed from a bench reference
vload_ref load_ref 0 dc {vdd}
iload_ref load_ref load_gate 100u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload vout load_drain dc 0
xload_out load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner = {vdd}
.csparam enable_time = {t_enable}
.control
alter @vsup[pwl] = [ 0 $&vdd_corner 1 $&vdd_corner ]
alter @vcode4[dc] = $&vdd_corner
save v(vout) v(en) v(ready)
tran 0.2n 6u 0 0.2n
rusage time

* output over the last microsecond and READY after EN
let t_stop = 6u
let t_last = 5u
let vout_low = -1
let t_en = -1
let t_ready = -1
meas tran vout_low min v(vout) from=$&t_last to=$&t_stop
meas tran t_en when v(en)=$&vdd_corner/2 rise=1
meas tran t_ready when v(ready)=$&vdd_corner/2 rise=1
if vout_low > 0
  echo "vout_v = $&vout_low"
end
if t_en > 0 & t_ready > t_en
  let ready_us = (t_ready-t_en)*1e6
  echo "ready_us = $&ready_us"
end
.endc
.end
