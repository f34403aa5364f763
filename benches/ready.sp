ready detector trip ratio, hysteresis and supply current
* ------------------------------------------------------------------------------
* ready.sp: ready_detector trip point on a slow VOUT ramp
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* EN rises at 20 ns. VOUT holds 1.65 VDD until the blanking timer has armed at
* every corner, then rises to 1.85 VDD at 0.05 VDD per microsecond and falls
* to 1.55 VDD, below the falling trip of every sample.
ven   en_src   0 pwl(0 0 20n 0 21n {vdd})
ren   en_src   en 1k
vramp vout_src 0 pwl(0 {1.65*vdd} 1u {1.65*vdd} 5u {1.85*vdd} 5.5u {1.85*vdd} 9.5u {1.55*vdd})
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
.control
save v(vout) v(ready) v(vdut) i(vdut) i(vramp)
tran 5n 9.5u

meas tran supply find v(vdut) at=0.5u
let half = supply/2

* Each measure starts from a value that fails its own check, because a missed
* event keeps the old value.
let t_rise = -1
let t_fall = -1
let v_rise = -1
let v_fall = -1
let i_dut  = 1
let i_out  = 1
meas tran t_rise when v(ready)=$&half rise=1
meas tran t_fall when v(ready)=$&half fall=1
meas tran v_rise find v(vout) when v(ready)=$&half rise=1
meas tran v_fall find v(vout) when v(ready)=$&half fall=1
meas tran i_dut  avg i(vdut)  from=5.05u to=5.45u
meas tran i_out  avg i(vramp) from=5.05u to=5.45u

* READY must rise on the rising ramp and fall on the falling one.
if t_rise > 1u
  if t_rise < 5.5u
    let trip_ratio = v_rise/supply
    echo "trip_ratio = $&trip_ratio"
  end
end
if t_fall > 5.5u
  if t_rise > 1u
    let hysteresis_mv = (v_rise - v_fall)*1000
    echo "hysteresis_mv = $&hysteresis_mv"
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
