* fringepump current split bench
* ------------------------------------------------------------------------------
* current_split.sp: supply current of each block, whole circuit at a set load
* ------------------------------------------------------------------------------
* The load current i_load and the reference current i_ref come from the run
* (signoff sim --at), so one deck gives the no-load and the full-load split.
.include ../spice/fringepump.spice
.include analog_split.inc
.param t_enable = 1.2u
.include whole_circuit.inc

* test mode off, with the sequencer's outputs low through 1 kohm
rtest    test    0 1k
rsearch0 search0 0 1k
rsearch1 search1 0 1k
rsearch2 search2 0 1k
rsearch3 search3 0 1k
rsearch4 search4 0 1k
rvtest   vtest   0 1meg

* one ammeter for each block, and one in the IBIAS pin
vammeter_select vdd   vdd_select dc 0
vammeter_osc    vdd   vdd_osc    dc 0
vammeter_div    vdd   vdd_div    dc 0
vammeter_phase  vdd   vdd_phase  dc 0
vammeter_core   vdd   vdd_core   dc 0
vammeter_ready  vdd   vdd_ready  dc 0
vammeter_ibias  ibias ibias_pin  dc 0

xdut vdd_select vdd_osc vdd_div vdd_phase vdd_core vdd_ready 0 en ibias_pin
+ fuse0 fuse1 fuse2 fuse3 fuse4 test vout ready
+ search0 search1 search2 search3 search4 vtest clk pwell1 pwell2 nwell1 nwell2
+ fringepump_analog_split

* the core's well junctions on the core's supply, and the wiring between blocks
xwells vdd_core 0 pwell1 pwell2 nwell1 nwell2 pump_wells
.include analog_wires.inc

* load, a kit mirror fed from a bench reference as in the pump bench
vload_ref   load_ref 0 dc {vdd}
iload_ref   load_ref load_gate {i_load}
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload       vout load_drain dc 0
xload_out   load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner   = {vdd}
.csparam enable_time  = {t_enable}
.csparam load_current = {i_load}
.csparam bias_current = {i_ref}
.control
* trim search on CLK, as in the pump bench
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

* cold start at the corner, read over the last microsecond as in the pump bench
setplot const
let stimulus_ramp = 1u
let stimulus_enable = enable_time
source $ROOT/benches/whole_circuit_stimulus.ctl
save v(vout) v(en) v(ready) v(vdd) v(ibias_pin) v(xdut.q) i(vtrimdelta) i(vload)
+ i(vammeter_select) i(vammeter_osc) i(vammeter_div) i(vammeter_phase) i(vammeter_core)
+ i(vammeter_ready) i(vammeter_ibias)
tran 0.2n 5.2u 0 0.2n uic
rusage time

if load_current gt 0
  source $ROOT/benches/pump_measure.ctl
else
  source $ROOT/benches/noload_measure.ctl
end
source $ROOT/benches/current_split_measure.ctl
.endc
.end
