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
iref   vdd_ref   nref pwl(0 0 {tramp} 100u)

.include core_stimulus.inc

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
rusage time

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
