ready detector rising and falling trip ratios, switch share and supply current
* ------------------------------------------------------------------------------
* ready.sp: ready_detector trip points on a slow VOUT ramp
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VOUT holds 1.65 VDD until the blanking timer has armed at every corner. It
* crosses the rising window (1.78 to 1.89 VDD) and the falling window (1.86 to
* 1.75 VDD) at rate, in VDD per microsecond, and moves at 0.05 VDD/us
* elsewhere. Halving rate moves either trip by less than 1 mV, so the figures
* are static trips. signoff sets rate from --at only in a deck that reads
* {rate}, hence the copy in slow.
.param rate = 0.001
.param slow = {rate}
.param t1   = 1.5u
.param t2   = {t1 + 2.6u}
.param t3   = {t2 + 0.11/slow*1u}
.param t4   = {t3 + 1u}
.param t5   = {t4 + 0.6u}
.param t6   = {t5 + 0.11/slow*1u}
.param t7   = {t6 + 3u}

ven   en_src   0 pwl(0 0 20n 0 21n {vdd})
ren   en_src   en 1k
vramp vout_src 0 pwl(0 {1.65*vdd} {t1} {1.65*vdd} {t2} {1.78*vdd} {t3} {1.89*vdd}
+                    {t4} {1.89*vdd} {t5} {1.86*vdd} {t6} {1.75*vdd} {t7} {1.6*vdd})
rout  vout_src vout 1k

* IREADY sink as the oscillator draws it, 1 uA while EN is high
iref  vbench nref 1u
rref  vbench nref 10meg
cref  nref   0    0.1p
xmref nref   nref 0    0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmout iready nref nsw  0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmen  nsw    en   0    0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
x1 vdut 0 en vout iready ready ready_detector

* READY drives one logic input
xlp ready_load ready vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln ready_load ready 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam slow_up = {t2}
.csparam top     = {t3}
.csparam hold    = {t4}
.csparam slow_dn = {t5}
.csparam bottom  = {t6}
.csparam tstop   = {t7}

.control
save v(vout) v(ready) v(vdut) i(vdut) i(vramp) v(x1.dout) v(x1.tapo) v(x1.dref) v(x1.tapr)

* A 50 ns step limit keeps the trips within 0.1 mV of a 20 ns run.
tran 50n $&tstop
rusage time

meas tran supply find v(vdut) at=0.5u
let half = supply/2

* Each measure starts from a value that fails its own check, because a missed
* event keeps the old value.
let t_rise  = -1
let t_fall  = -1
let v_rise  = -1
let v_fall  = -1
let v_dout  = -1
let v_tapo  = 1
let v_dref  = -1
let v_tapr  = 1
let i_dut   = 1
let i_out   = 1
meas tran t_rise  when v(ready)=$&half rise=1
meas tran t_fall  when v(ready)=$&half fall=1
meas tran v_rise  find v(vout) when v(ready)=$&half rise=1
meas tran v_fall  find v(vout) when v(ready)=$&half fall=1
meas tran i_dut   avg i(vdut)  from=$&top to=$&hold
meas tran i_out   avg i(vramp) from=$&top to=$&hold

* READY must rise once inside the rising window and fall once inside the
* falling window, so a trip on a fast segment or a second edge prints nothing.
let last   = length(time) - 1
let before = last - 1
let above  = v(ready) gt half
let edges  = above[1,$&last] - above[0,$&before]
let rises  = mean(edges gt 0.5)*last
let falls  = mean(edges lt -0.5)*last
let single = (rises lt 1.5)*(falls lt 1.5)
let rise_ok = (t_rise gt slow_up)*(t_rise lt top)*single
let fall_ok = (t_fall gt slow_dn)*(t_fall lt bottom)*single

if rise_ok > 0.5
  let trip_ratio = v_rise/supply
  echo "trip_ratio = $&trip_ratio"
end
if fall_ok > 0.5
  let trip_fall_ratio = v_fall/supply
  echo "trip_fall_ratio = $&trip_fall_ratio"
end
if rise_ok*fall_ok > 0.5
  let hysteresis_mv = (v_rise - v_fall)*1000
  echo "hysteresis_mv = $&hysteresis_mv"
end

* Cut-off switches at the rising trip, as a share of each divider
if rise_ok > 0.5
  meas tran v_dout find v(x1.dout) at=$&t_rise
  meas tran v_tapo find v(x1.tapo) at=$&t_rise
  meas tran v_dref find v(x1.dref) at=$&t_rise
  meas tran v_tapr find v(x1.tapr) at=$&t_rise
  if v_dout gt v_tapo
    let switch_share_out_pct = (v_dout - v_tapo)/v_rise*100
    echo "switch_share_out_pct = $&switch_share_out_pct"
  end
  if v_dref gt v_tapr
    let switch_share_ref_pct = (v_dref - v_tapr)/supply*100
    echo "switch_share_ref_pct = $&switch_share_ref_pct"
  end
end

if i_dut < 0
  let idd_ua = -i_dut*1e6
  echo "idd_ua = $&idd_ua"
end
if i_out < 0
  let iout_ua = -i_out*1e6
  echo "iout_ua = $&iout_ua"
end
.endc

.end
