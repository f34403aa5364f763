* ------------------------------------------------------------------------------
* core_stimulus.inc: bench phases, pump_core, reservoir and full load
* ------------------------------------------------------------------------------
* The deck sets vdd, ten, tstart and period, and makes the supplies vdd_core,
* vdd_logic and vdd_ref and the sink's reference iref into nref.

* ------------------------------------------------------------------------------
* Enable and phases
* ------------------------------------------------------------------------------
* P1 and P2 are high for 48 ns with 2 ns gaps, and each S window sits 2 ns
* inside its P at both ends
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vp1 p1_src 0 pulse(0 {vdd} {tstart}                1n 1n 47n {period})
vp2 p2_src 0 pulse(0 {vdd} {tstart+period/2}       1n 1n 47n {period})
vs1 s1_src 0 pulse(0 {vdd} {tstart+2n}             1n 1n 43n {period})
vs2 s2_src 0 pulse(0 {vdd} {tstart+2n+period/2}    1n 1n 43n {period})

.include phase_drivers.inc

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------
x1 vdd_core 0 en_c p1_c p2_c s1_c s2_c vout_core pwell1 pwell2 nwell1 nwell2 pump_core
xwells vdd_core 0 pwell1 pwell2 nwell1 nwell2 pump_wells
.include ../spice/pump_wells.spice
vsense vout_core vout 0

* reservoir, twelve 7.5 pF units
xres01 vout 0 cap_cmim w=70.7u l=70.7u
xres02 vout 0 cap_cmim w=70.7u l=70.7u
xres03 vout 0 cap_cmim w=70.7u l=70.7u
xres04 vout 0 cap_cmim w=70.7u l=70.7u
xres05 vout 0 cap_cmim w=70.7u l=70.7u
xres06 vout 0 cap_cmim w=70.7u l=70.7u
xres07 vout 0 cap_cmim w=70.7u l=70.7u
xres08 vout 0 cap_cmim w=70.7u l=70.7u
xres09 vout 0 cap_cmim w=70.7u l=70.7u
xres10 vout 0 cap_cmim w=70.7u l=70.7u
xres11 vout 0 cap_cmim w=70.7u l=70.7u
xres12 vout 0 cap_cmim w=70.7u l=70.7u

* switch gate, two 5 pF units
xgate1 vout 0 cap_cmim w=57.7u l=57.7u
xgate2 vout 0 cap_cmim w=57.7u l=57.7u

* 100 uA sink
xref  nref  nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
xsink nload nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
vload vout nload 0
