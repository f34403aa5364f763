* ------------------------------------------------------------------------------
* whole_circuit.inc: supplies, stimulus and loads of the whole-circuit benches
* ------------------------------------------------------------------------------
* Every transient starts with uic, so each node starts at 0 V and no operating
* point is solved. VDD ramps from 0 over 1 us with EN low, and EN and the
* reference rise at t_enable. Each deck sets t_enable and the reference current
* i_ref. whole_circuit_stimulus.ctl moves both edges earlier for the trim
* search. vtrimdelta lets the trim search run the part at 1.2 V whatever the
* corner's supply.

* rshunt puts 1e-12 S from every node to ground. The pump bench at fast_hot
* stopped with "timestep too small" in steady pumping without it, and the
* oscillator's own trim runs fail their operating point at slow_cold with it,
* so it stays with the whole-circuit benches.
.option rshunt=1e12

* supply
vsup       vdd_ramp 0    pwl(0 0 1u {vdd})
vtrimdelta vdd      vdd_ramp dc 0

* enable, through 1 kohm with a 1 ns edge, at the corner's supply
ven_drive en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
ren       en_drive en 1k

* reference current, off in power-down, 10 Mohm and 0.1 pF beside it
ibias vdd ibias pwl(0 0 {t_enable} 0 {t_enable + 1n} {i_ref})
rbias vdd ibias 10meg
cbias vdd ibias 0.1p
.csparam reference_current = {i_ref}

* fuse code, set by the trim search
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
rcode0 code0 fuse0 1k
rcode1 code1 fuse1 1k
rcode2 code2 fuse2 1k
rcode3 code3 fuse3 1k
rcode4 code4 fuse4 1k

* switch gate stand-in, 10 pF as two 5 pF units
xgate1 vout 0 cap_cmim w=57.7u l=57.7u
xgate2 vout 0 cap_cmim w=57.7u l=57.7u
cready ready 0 20f
