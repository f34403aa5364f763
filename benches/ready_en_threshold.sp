ready detector EN switching point against VDD
* ------------------------------------------------------------------------------
* ready_en_threshold.sp: switching point of the detector's EN buffer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}
ven    en_src 0 0
ren    en_src en 1k
vhold  vout_src 0 {1.65*vdd}
rout   vout_src vout 1k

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
.csparam top    = {vdd}
.csparam at_vih = {0.7*vdd}
.csparam at_vil = {0.3*vdd}

.control
save v(x1.en_rail) v(vdut) v(en)
dc ven 0 $&top 1m

let supply = v(vdut)[0]
let half   = supply/2
let rail   = v(x1.en_rail)
let last   = length(rail) - 1

* A missed crossing keeps the old value, so each starts from a failing one.
let v_switch  = -1
let rail_high = -1
let rail_low  = 2*supply
meas dc v_switch  find v(en) when v(x1.en_rail)=$&half rise=1
meas dc rail_high find v(x1.en_rail) at=$&at_vih
meas dc rail_low  find v(x1.en_rail) at=$&at_vil

* Figures count only if the buffer swings rail to rail over the sweep. The
* buffer's output is also read at 0.7 and 0.3 VDD on EN.
if rail[0] < 0.05*supply
  if rail[$&last] > 0.95*supply
    if v_switch > 0
      let en_switch_ratio = v_switch/supply
      echo "en_switch_ratio = $&en_switch_ratio"
    end
    let rail_at_vih_ratio = rail_high/supply
    let rail_at_vil_ratio = rail_low/supply
    echo "rail_at_vih_ratio = $&rail_at_vih_ratio"
    echo "rail_at_vil_ratio = $&rail_at_vil_ratio"
  end
end
.endc

.end
