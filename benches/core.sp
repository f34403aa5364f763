pump_core testbench
* ------------------------------------------------------------------------------
* core.sp: doubler core from a cold start at full load
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param tramp  = 1u
.param ten    = 2u
.param tstart = {ten+20n}
.param tstop  = {ten+6u}
.param tlast  = {tstop-1u}
.param period = 100n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vcore  vdd_core  0 pwl(0 0 {tramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {tramp} {vdd})
vref   vdd_ref   0 pwl(0 0 {tramp} {vdd})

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

ren en_src en_a 1k
rp1 p1_src p1_a 1k
rp2 p2_src p2_a 1k
rs1 s1_src s1_a 1k
rs2 s2_src s2_a 1k

* inverter pairs
xen1n en_b en_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xen1p en_b en_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xen2n en_c en_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xen2p en_c en_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xp11n p1_b p1_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xp11p p1_b p1_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xp12n p1_c p1_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xp12p p1_c p1_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xp21n p2_b p2_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xp21p p2_b p2_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xp22n p2_c p2_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xp22p p2_c p2_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xs11n s1_b s1_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xs11p s1_b s1_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xs12n s1_c s1_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xs12p s1_c s1_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xs21n s2_b s2_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xs21p s2_b s2_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xs22n s2_c s2_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xs22p s2_c s2_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1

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
iref  vdd_ref nref pwl(0 0 {tramp} 100u)
xref  nref  nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
xsink nload nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
vload vout nload 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam vsup   = {vdd}
.csparam tstart = {tstart}
.csparam tlast  = {tlast}
.csparam tstop  = {tstop}
.csparam period = {period}

.tran 0.5n {tstop}
.save v(vout) i(vsense) i(vload) i(vcore) v(en_c) v(s1_src) v(s1_c)
.save v(x1.gn1) v(x1.gn2) v(x1.gp1) v(x1.gp2)

.control
run

* output over the last microsecond
let vout_low = -1
let vout_pp  = -1
meas tran vout_low min v(vout) from=$&tlast to=$&tstop
meas tran vout_pp  pp  v(vout) from=$&tlast to=$&tstop
if vout_low > 0
  let vout_v = vout_low
  echo "vout_v = $&vout_v"
end
if vout_pp > 0
  let ripple_mv = vout_pp*1e3
  echo "ripple_mv = $&ripple_mv"
end

* supply current and efficiency
let pout     = v(vout)*i(vsense)
let pout_avg = -1
let idd_avg  = 1
let iout_avg = -1
meas tran pout_avg avg pout     from=$&tlast to=$&tstop
meas tran idd_avg  avg i(vcore) from=$&tlast to=$&tstop
meas tran iout_avg avg i(vload) from=$&tlast to=$&tstop
if idd_avg < 0
  let idd_ua = -idd_avg*1e6
  echo "idd_ua = $&idd_ua"
  if pout_avg > 0
    let eff_pct = 100*pout_avg/(vsup*idd_ua*1e-6)
    echo "eff_pct = $&eff_pct"
  end
end
if iout_avg > 0
  let iload_ua = iout_avg*1e6
  echo "iload_ua = $&iload_ua"
end

* start-up from the enable edge
let t_enable = -1
let t_ready  = -1
let v_enable = -1
let gn1_en   = -1
let gn2_en   = -1
let gp1_en   = -1
let gp2_en   = -1
meas tran t_enable when v(en_c)=$&vsup/2 rise=1
meas tran v_enable find v(vout)  when v(en_c)=$&vsup/2 rise=1
meas tran gn1_en   find v(x1.gn1) when v(en_c)=$&vsup/2 rise=1
meas tran gn2_en   find v(x1.gn2) when v(en_c)=$&vsup/2 rise=1
meas tran gp1_en   find v(x1.gp1) when v(en_c)=$&vsup/2 rise=1
meas tran gp2_en   find v(x1.gp2) when v(en_c)=$&vsup/2 rise=1
meas tran t_ready  when v(vout)=$&vsup*1.75 rise=1
if t_enable > 0
  if v_enable > -1
    let vout_en_v = v_enable
    echo "vout_en_v = $&vout_en_v"
  end
  if t_ready > t_enable
    let t_175_us = (t_ready-t_enable)*1e6
    echo "t_175_us = $&t_175_us"
  end
  if gn1_en > 0 & gn2_en > 0
    let gn_en_v = min(gn1_en, gn2_en)
    echo "gn_en_v = $&gn_en_v"
  end
  if gp1_en > 0 & gp2_en > 0
    let gp_en_v = min(gp1_en, gp2_en)
    echo "gp_en_v = $&gp_en_v"
  end
end

* The gap charge is the reverse part of the core's VOUT current (into the core),
* integrated from each fall of S1 or S2 at the core's pins to the next rise of
* the other. The largest of these windows in the last microsecond is printed.
let t_delay = -1
meas tran t_delay trig v(s1_src) val=$&vsup/2 fall=1 targ v(s1_c) val=$&vsup/2 fall=1
let i_back = (abs(i(vsense))-i(vsense))/2
let q_max  = -1
let n      = floor((tlast-tstart)/period)-1
while n < (tstop-tstart)/period+1
  let t_from = tstart+n*period+period/2-3.5n+t_delay
  let t_to   = t_from+6n
  if t_from >= tlast & t_to <= tstop
    let q_gap = -1
    meas tran q_gap integ i_back from=$&t_from to=$&t_to
    if q_gap > q_max
      let q_max = q_gap
    end
  end
  let t_from = tstart+(n+1)*period-3.5n+t_delay
  let t_to   = t_from+6n
  if t_from >= tlast & t_to <= tstop
    let q_gap = -1
    meas tran q_gap integ i_back from=$&t_from to=$&t_to
    if q_gap > q_max
      let q_max = q_gap
    end
  end
  let n = n+1
end
if t_delay > 0 & q_max >= 0
  let q_gap_pc = q_max*1e12
  echo "q_gap_pc = $&q_gap_pc"
end
.endc

.end
