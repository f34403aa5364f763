* ------------------------------------------------------------------------------
* clock_chain.inc: oscillator, divider and phase generator with loads
* ------------------------------------------------------------------------------

* reference current, off until enable, 10 Mohm and 0.1 pF beside it
ibias vdd ibias pwl(0 0 10n 0 11n {reference})
rbias vdd ibias 10meg
cbias vdd ibias 0.1p

* code
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k

* clock chain
xosc   vdd 0 en ibias trim0 trim1 trim2 trim3 trim4 clk iready oscillator
xdiv   vdd 0 en clk q qb divider
xphase vdd 0 en q qb p1 p2 s1 s2 phase_generator

* loads: ready detector tail, core drivers of about 20 fF
xready iready iready vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xp1    p1  0 cap_cmim w=3.65u l=3.65u
xp2    p2  0 cap_cmim w=3.65u l=3.65u
xs1    s1  0 cap_cmim w=3.65u l=3.65u
xs2    s2  0 cap_cmim w=3.65u l=3.65u

* wiring between the blocks, from the top's extraction, with VOUT quiet
xwires 0 clk en iready p1 p2 q qb s1 s2 trim0 trim1 trim2 trim3 trim4 0 fringepump_wires
.include {root}/spice/wire_loads.spice

* the routed sequencer's osc_clk input
.include {root}/benches/sequencer_clock.inc
