* fringepump no-load bench
* ------------------------------------------------------------------------------
* noload.sp: whole circuit from enable with no DC load
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.param t_enable = 2u
.include whole_circuit.inc

.csparam vdd_corner = {vdd}
.control
set trim_probe = "v(xdut.q)"
set trim_tran = "tran 0.2n 2.8u 0 1n"
set trim_from = 2.3u
set trim_to = 2.8u
source $ROOT/benches/trim_search.ctl

save v(vout) v(vdd) i(vtrimdelta)
tran 0.2n 8u 0 1n

source $ROOT/benches/noload_measure.ctl
.endc
.end
