ready detector with EN high at 1.08 V on a 1.32 V supply
* ------------------------------------------------------------------------------
* ready_en_level.sp: READY hold and rising trip against EN's level
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Two detectors see the same VOUT. EN of the first rises to 1.08 V while VDD
* is {vdd} (1.32 V), EN of the second to VDD. VOUT holds 1.93 VDD until t1,
* where READY of the first must stay high from 2 us on. VOUT then drops to
* 1.65 VDD so that both READY fall, and crosses the rising window (1.78 to
* 1.89 VDD) at rate, in VDD per microsecond, as in the ready bench.
.param elow = {vdd*1.08/1.32}
.param rate = 0.001
.param slow = {rate}
.param t0   = 2u
.param t1   = 5u
.param t2   = {t1 + 1u}
.param t3   = {t2 + 1u}
.param t4   = {t3 + 2.6u}
.param t5   = {t4 + 0.11/slow*1u}
.param t6   = {t5 + 1u}

ven_low  en_low_src  0 pwl(0 0 20n 0 21n {elow})
ren_low  en_low_src  en_low 1k
ven_high en_high_src 0 pwl(0 0 20n 0 21n {vdd})
ren_high en_high_src en_high 1k
vramp    vout_src    0 pwl(0 {1.93*vdd} {t1} {1.93*vdd} {t2} {1.65*vdd} {t3} {1.65*vdd}
+                          {t4} {1.78*vdd} {t5} {1.89*vdd} {t6} {1.89*vdd})
rout_low  vout_src vout_low  1k
rout_high vout_src vout_high 1k

* IREADY sinks as the oscillator draws them, 1 uA while EN is high
iref      vbench nref 1u
rref      vbench nref 10meg
cref      nref   0    0.1p
xmref     nref   nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmout_low iready_low  nref nsw_low  0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmen_low  nsw_low     en_low  0 0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmout_high iready_high nref nsw_high 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmen_high  nsw_high    en_high 0 0  sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Devices under test and their loads
* ------------------------------------------------------------------------------
x1 vdut 0 en_low  vout_low  iready_low  ready_low  ready_detector
x2 vdut 0 en_high vout_high iready_high ready_high ready_detector

* Each READY drives one logic input
xlp_low  load_low  ready_low  vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln_low  load_low  ready_low  0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp_high load_high ready_high vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln_high load_high ready_high 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam at_hold  = {t0}
.csparam at_drop  = {t1}
.csparam at_low   = {t3}
.csparam slow_up  = {t4}
.csparam top      = {t5}
.csparam at_stop  = {t6}

.control
save v(ready_low) v(ready_high) v(vout_low) v(vout_high) v(vdut)

* A 20 ns step limit, as in the ready bench, keeps the trips static.
tran 20n $&at_stop
rusage time

meas tran supply find v(vdut) at=0.5u
let half = supply/2

* Each measure starts from a value that fails its own check, because a missed
* event keeps the old value.
let blanked     = 2
let dropped     = 2
let t_rise_low  = -1
let t_rise_high = -1
let v_rise_low  = -1
let v_rise_high = -1
meas tran blanked     find v(ready_low) at=0.1u
meas tran dropped     find v(ready_low) at=$&at_low
meas tran t_rise_low  when v(ready_low)=$&half  rise=1 from=$&at_low
meas tran t_rise_high when v(ready_high)=$&half rise=1 from=$&at_low
meas tran v_rise_low  find v(vout_low)  when v(ready_low)=$&half  rise=1 from=$&at_low
meas tran v_rise_high find v(vout_high) when v(ready_high)=$&half rise=1 from=$&at_low

* Time with READY low while VOUT holds 1.93 VDD, from at_hold to at_drop. It
* counts only if the blanking timer held READY low at first and READY fell
* once VOUT dropped, so a READY stuck high prints nothing.
let last    = length(time) - 1
let before  = last - 1
let span    = time[1,$&last] - time[0,$&before]
let inside  = (time[0,$&before] ge at_hold)*(time[1,$&last] le at_drop)
let level   = v(ready_low)
let low     = level[0,$&before] lt half
let low_us  = mean(low*inside*span)*last*1e6
if blanked < half
  if dropped < half
    echo "low_us = $&low_us"
  end
end

* Each rising trip must fall inside the slow window with no second edge after
* the drop, as in the ready bench.
let late         = time[1,$&last] gt at_low
let above_low    = v(ready_low) gt half
let above_high   = v(ready_high) gt half
let edges_low    = above_low[1,$&last] - above_low[0,$&before]
let edges_high   = above_high[1,$&last] - above_high[0,$&before]
let rises_low    = mean((edges_low gt 0.5)*late)*last
let rises_high   = mean((edges_high gt 0.5)*late)*last
let falls_late   = mean(((edges_low lt -0.5) + (edges_high lt -0.5))*late)*last
let single       = (rises_low lt 1.5)*(rises_high lt 1.5)*(falls_late lt 0.5)
let low_ok  = (t_rise_low gt slow_up)*(t_rise_low lt top)*single
let high_ok = (t_rise_high gt slow_up)*(t_rise_high lt top)*single

if low_ok > 0.5
  let trip_en_low_ratio = v_rise_low/supply
  echo "trip_en_low_ratio = $&trip_en_low_ratio"
end
if high_ok > 0.5
  let trip_en_high_ratio = v_rise_high/supply
  echo "trip_en_high_ratio = $&trip_en_high_ratio"
end
if low_ok*high_ok > 0.5
  let trip_shift = abs(v_rise_low - v_rise_high)/supply
  echo "trip_shift = $&trip_shift"
end
.endc

.end
