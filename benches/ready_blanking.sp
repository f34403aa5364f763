ready detector delay from enable to READY with the output rising from ground
* ------------------------------------------------------------------------------
* ready_blanking.sp: ready_detector delay from EN as VOUT rises
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* VOUT rises from ground after EN as a single pole, from vout_delay after the
* EN edge towards vout_final with vout_tau. The model bench sets all three from
* its core fit, so READY comes once the blanking timer has run out and the taps
* have followed VOUT through the trip. The defaults step VOUT to 2 VDD at EN.
.param vout_final = {2*vdd}
.param vout_tau   = 1p
.param vout_delay = 0
.param t_en_edge  = 20.5n

vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

ven   en_src   0 pwl(0 0 20n 0 21n {vdd})
ren   en_src   en 1k
bvout vout_src 0 v = time < t_en_edge + vout_delay ? 0
+                  : vout_final*(1 - exp(-(time - t_en_edge - vout_delay)/vout_tau))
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
.csparam supply = {vdd}

.control
save v(en) v(ready)
tran 1n 2u 0 1n

let half = supply/2
let t_en = -1
let t_ready = -1
let ready_start = 1
meas tran t_en    when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran ready_start find v(ready) at=10n

* READY must start low and rise once after EN.
if ready_start lt half
  if t_en gt 0
    if t_ready gt t_en
      let blanking_us = (t_ready - t_en)*1e6
      echo "blanking_us = $&blanking_us"
    end
  end
end
.endc

.end
