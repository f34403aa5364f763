* fringepump pump bench
* ------------------------------------------------------------------------------
* pump.sp: whole circuit from enable at full load
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 2u
.include whole_circuit.inc

* 100 uA load, a kit mirror fed from a bench reference
vload_ref load_ref 0 dc {vdd}
iload_ref load_ref load_gate 100u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload vout load_drain dc 0
xload_out load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner = {vdd}
.control
* A maximum step of 0.2 ns, because the whole circuit stalled with "timestep
* too small" at random points of longer-stepped transients.
set trim_probe = "v(xdut.q)"
set trim_tran = "tran 0.2n 2.8u 0 0.2n"
set trim_from = 2.3u
set trim_to = 2.8u
source $ROOT/benches/trim_search.ctl

save v(vout) v(en) v(ready) v(vdd) i(vtrimdelta) i(vload)
tran 0.2n 8u 0 0.2n
source $ROOT/benches/pump_measure.ctl
.endc
.end
