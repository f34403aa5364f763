ready detector sleep and wake with a charged output
* ------------------------------------------------------------------------------
* ready_wake.sp: ready_detector taps in sleep and false READY at wake
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A packet runs with VOUT near 2 VDD (2.6 V at 1.32 V) and ends at 1.5 us.
* VOUT is held through sleep, decays to 1.5 VDD, and EN rises again at 6 us.
* From 8 us VOUT rises above the trip so that the bench sees the detector work
* again.
ven   en_src   0 pwl(0 0 20n 0 21n {vdd} 1.5u {vdd} 1.501u 0 6u 0 6.001u {vdd})
ren   en_src   en 1k
vhold vout_src 0 pwl(0 {1.97*vdd} 4.5u {1.97*vdd} 5.5u {1.5*vdd} 8u {1.5*vdd} 8.5u {1.95*vdd})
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
save v(vout) v(ready) v(vdut) v(x1.tapo) v(x1.tapr) i(vdut) i(vhold)
tran 2n 9u
rusage time

meas tran supply find v(vdut) at=0.5u
let half = supply/2

* Each measure starts from a value that fails its own check, because a missed
* event keeps the old value.
let ready_on  = -1
let ready_off = 2
let t_back    = -1
let tap_out   = 10
let tap_ref   = 10
let tap_out_n = -10
let tap_ref_n = -10
let i_vout    = 1
let i_dut     = 1
meas tran ready_on  find v(ready) at=1.4u
meas tran ready_off find v(ready) at=1.6u
meas tran t_back    when v(ready)=$&half rise=1 from=8u
meas tran tap_out   max v(x1.tapo) from=1.6u to=6u
meas tran tap_ref   max v(x1.tapr) from=1.6u to=6u
meas tran tap_out_n min v(x1.tapo) from=1.6u to=6u
meas tran tap_ref_n min v(x1.tapr) from=1.6u to=6u
meas tran i_vout    avg i(vhold) from=3.5u to=4.5u
meas tran i_dut     avg i(vdut)  from=3.5u to=4.5u

* READY pulses after the wake while VOUT is still below 1.75 VDD
let last = length(time) - 1
let before = last - 1
let above = v(ready) gt half
let low_vout = v(vout) lt 1.75*supply
let awake = time gt 6u
let edges = above[1,$&last] - above[0,$&before]
let rises = (edges gt 0.5)*low_vout[1,$&last]*awake[1,$&last]
let false_ready = mean(rises)*last

* The figures count only if READY was high before sleep, fell with EN and
* rose again once VOUT passed the trip after the wake. The tap figure is the
* largest magnitude on either tap, since the thin-oxide input sees either sign.
if ready_on > half
  if ready_off < half
    if t_back > 8u
      echo "false_ready = $&false_ready"
    end
    if tap_out < 10
      if tap_ref < 10
        let high = (tap_out gt tap_ref)*tap_out + (tap_out le tap_ref)*tap_ref
        let low = (tap_out_n lt tap_ref_n)*tap_out_n + (tap_out_n ge tap_ref_n)*tap_ref_n
        let tap_sleep_v = (abs(high) gt abs(low))*abs(high) + (abs(high) le abs(low))*abs(low)
        echo "tap_sleep_v = $&tap_sleep_v"
      end
    end
  end
end
if i_vout < 0.5
  let idiv_sleep_na = -i_vout*1e9
  echo "idiv_sleep_na = $&idiv_sleep_na"
end
if i_dut < 0.5
  let idd_sleep_na = -i_dut*1e9
  echo "idd_sleep_na = $&idd_sleep_na"
end
.endc

.end
