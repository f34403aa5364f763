* timestep stall repro
* ------------------------------------------------------------------------------
* stall_repro.sp: clock chain stopping with "timestep too small"
* ------------------------------------------------------------------------------
* Run from benches/ after make netlists: ngspice -b stall_repro.sp. At typical,
* code 8 and a 2 ns maximum step, the transient stops near 157 ns with
* "trouble with node en". The stop point is chaotic, so any change to the
* deck, its options or its step may move it or remove it.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/oscillator.spice
.include ../build/divider.spice
.include ../build/phase_generator.spice
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2

* supply, enable and reference
vsup      vdd      0 dc {vdd}
ven_drive en_drive 0 pwl(0 0 10n 0 11n {vdd})
ren       en_drive en 1k
ibias     vdd      ibias pwl(0 0 10n 0 11n 5u)
rbias     vdd      ibias 10meg
cbias     vdd      ibias 0.1p

* code 8
vcode0 trim0 0 dc 0
vcode1 trim1 0 dc 0
vcode2 trim2 0 dc 0
vcode3 trim3 0 dc {vdd}
vcode4 trim4 0 dc 0

* clock chain and its loads, as in the trim bench
xosc   vdd 0 en ibias trim0 trim1 trim2 trim3 trim4 clk iready oscillator
xdiv   vdd 0 en clk q qb divider
xphase vdd 0 en q qb p1 p2 s1 s2 phase_generator
xready iready iready vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xp1    p1  0 cap_cmim w=3.65u l=3.65u
xp2    p2  0 cap_cmim w=3.65u l=3.65u
xs1    s1  0 cap_cmim w=3.65u l=3.65u
xs2    s2  0 cap_cmim w=3.65u l=3.65u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save v(q) v(clk)
tran 0.5n 400n 0 2n
let stall_end = time[length(time) - 1]
echo "stall_end = $&stall_end"
rusage all
.endc
.end
