phase generator alone, driven by bench clocks through the enable edge
* ------------------------------------------------------------------------------
* phase_gap.sp: non-overlap gaps of the phase generator alone
* ------------------------------------------------------------------------------

.param period = 100n
.param ten    = 100n
.param lead   = 5n
.param tq     = {ten + lead}
.param tstop  = {tq + 10*period + 20n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Q and QB stand for the divider's outputs at 10 MHz. Each comes from its own
* source through 1 kohm and two inverters, and Q rises lead after EN, as the
* divider's first edge does.
vq  q_src  0 pulse(0     {vdd} {tq} 1n 1n {period/2-1n} {period})
vqb qb_src 0 pulse({vdd} 0     {tq} 1n 1n {period/2-1n} {period})
rq  q_src  q_a  1k
rqb qb_src qb_a 1k
xq1n  q_b  q_a  0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xq1p  q_b  q_a  vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xq2n  q    q_b  0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xq2p  q    q_b  vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xqb1n qb_b qb_a 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xqb1p qb_b qb_a vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xqb2n qb   qb_b 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xqb2p qb   qb_b vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1

ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xphase vdut 0 en q qb p1 p2 s1 s2 phase_generator

* core drivers of about 20 fF
xp1 p1 0 cap_cmim w=3.65u l=3.65u
xp2 p2 0 cap_cmim w=3.65u l=3.65u
xs1 s1 0 cap_cmim w=3.65u l=3.65u
xs2 s2 0 cap_cmim w=3.65u l=3.65u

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
