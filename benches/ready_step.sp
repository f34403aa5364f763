ready detector response to a supply step with VOUT held below the trip
* ------------------------------------------------------------------------------
* ready_step.sp: READY after a fast VDD rise with VOUT held
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDD starts at {vdd} (1.08 V) and rises to 1.32 V in 100 ns at tstep. EN and
* the bench's own supply follow it, as logic on the same rail would.
.param vhigh = {vdd*1.32/1.08}
.param tstep = 3u
.param tramp = 100n
.param tstop = {tstep + 2u}

vsupply supply 0 pwl(0 {vdd} {tstep} {vdd} {tstep + tramp} {vhigh})
rsupply supply vbench 10
vdut    vdut_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep + tramp} {vhigh})
rdut    vdut_src vdut 10

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VOUT is held at 2.07 V (1.917 VDD before the step, 1.568 VDD after it), so
* READY rises once the blanking timer has armed and must fall after the step.
ven   en_src   0 pwl(0 0 20n 0 21n {vdd} {tstep} {vdd} {tstep + tramp} {vhigh})
ren   en_src   en 1k
vhold vout_src 0 {vdd*2.07/1.08}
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
.csparam at_step  = {tstep}
.csparam at_stop  = {tstop}
.csparam at_early = {tstep - 10n}
.csparam at_late  = {tstop - 10n}

.control
save v(ready) v(vdut)
tran 2n $&at_stop
rusage time

meas tran supply find v(vdut) at=0.5u
let half = supply/2

* Each measure starts from a value that fails its own check, because a missed
* event keeps the old value.
let ready_before = -1
let ready_after  = 2
let t_fall       = -1
meas tran ready_before find v(ready) at=$&at_early
meas tran ready_after  find v(ready) at=$&at_late
meas tran t_fall       when v(ready)=$&half fall=last from=$&at_step

* The last fall after the step counts, and only if READY was high when the
* step began and is still low at the end, so a READY that never rose, never
* fell or rose again prints nothing.
if ready_before > half
  if ready_after < half
    if t_fall > at_step
      let fall_us = (t_fall - at_step)*1e6
      echo "fall_us = $&fall_us"
    end
  end
end
.endc

.end
