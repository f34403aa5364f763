phase generator driven by the divider through the enable edge
* ------------------------------------------------------------------------------
* phase.sp: divider and phase generator from the rise of EN
* ------------------------------------------------------------------------------

.param period = 50n
.param lead   = 2n
.param ten    = {4*period - lead}
.param tstop  = {ten + 20*period + 20n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* EN rises lead before a rising clock edge, so the divider's first Q edge
* follows EN within a few nanoseconds.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk_a 1k
xc1n clk_b clk_a 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc1p clk_b clk_a vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xc2n clk   clk_b 0      0      sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xc2p clk   clk_b vbench vbench sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

* ------------------------------------------------------------------------------
* Devices under test and their loads
* ------------------------------------------------------------------------------
xdiv   vdut 0 en clk q qb divider
xphase vdut 0 en q qb p1 p2 s1 s2 phase_generator

* core drivers of about 20 fF and wire loads, as in the clock chain
xp1   p1  0 cap_cmim w=3.65u l=3.65u
xp2   p2  0 cap_cmim w=3.65u l=3.65u
xs1   s1  0 cap_cmim w=3.65u l=3.65u
xs2   s2  0 cap_cmim w=3.65u l=3.65u
xwclk clk 0 cparasitic c=8f
xwq   q   0 cparasitic c=5f
xwqb  qb  0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam tstop = {tstop}

.control
save v(vdut) v(en) v(q) v(p1) v(p2) v(s1) v(s2)
tran 0.1n $&tstop
rusage time

* benches/phase_measure.py reads the waveforms
set wr_singlescale
set wr_vecnames
wrdata phase_waves.txt v(vdut) v(en) v(q) v(p1) v(p2) v(s1) v(s2)
.endc

.end
