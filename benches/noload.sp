* fringepump no-load bench
* ------------------------------------------------------------------------------
* noload.sp: whole circuit from enable with no DC load
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 2u
.include whole_circuit.inc

.csparam vdd_corner = {vdd}
.control
* A maximum step of 0.2 ns, because the whole circuit stalled with "timestep
* too small" at random points of longer-stepped transients.
set trim_probe = "v(xdut.q)"
set trim_tran = "tran 0.2n 2.8u 0 0.2n"
set trim_from = 2.3u
set trim_to = 2.8u
source $ROOT/benches/trim_search.ctl

save v(vout) v(vdd) i(vtrimdelta)
tran 0.2n 8u 0 0.2n

source $ROOT/benches/noload_measure.ctl
.endc
.end
