pump_core enabled with VOUT charged, time to the first switch-gate swing
* ------------------------------------------------------------------------------
* core_charged.sp: pump_core enabled with VOUT left high
* ------------------------------------------------------------------------------
* VOUT starts at 2.64 V, as a run at 1.32 V leaves it, while the supply is at
* {vdd}. The level shifter on VMAX must flip before the PMOS booster can swing
* the transfer-switch gates. A bench PMOS charges VOUT while the supplies
* ramp, and lets go 2 ns before EN, since the load alone takes 1 mV/ns.

.param vdd    = 1.08
.param vcharged = 2.64
.param tramp  = 1u
.param ten    = 2u
.param tstart = {ten+20n}
.param tstop  = {ten+600n}
.param period = 100n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vcore  vdd_core  0 pwl(0 0 {tramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {tramp} {vdd})
vref   vdd_ref   0 pwl(0 0 {tramp} {vdd})
iref   vdd_ref   nref pwl(0 0 {tramp} 100u)

* precharge of VOUT
vcharge vcharge  0 pwl(0 0 {tramp} {vcharged})
vcgate  cgate_src 0 pwl(0 0 {ten-3n} 0 {ten-2n} {vcharged})
rcgate  cgate_src cgate 1k
xcharge vout cgate vcharge vcharge sg13_hv_pmos w=200u l=0.4u ng=20

.include core_stimulus.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam vsup = {vdd}
.csparam tstop = {tstop}
.csparam trelease = {ten-3n}
.csparam hold     = {period*0.22}

.tran 0.5n {tstop}
.save v(vout) v(en_c) v(x1.vmax) v(x1.gp1) v(x1.gp2) v(x1.enh)

.control
run
rusage time

let vout_release = -1
let vout_start = -1
meas tran vout_release find v(vout) at=$&trelease
meas tran vout_start find v(vout) when v(en_c)=$&vsup/2 rise=1
if vout_release > 0
  echo "vout_release_v = $&vout_release"
end
if vout_start > 0
  echo "vout_enable_v = $&vout_start"
end

* First swing of either transfer-switch gate by half the supply below VMAX that
* holds for half a window. While ENH is still low the precharge devices pull a
* kicked gate back to VMAX within a few nanoseconds, and the switch hardly
* conducts, so a brief swing does not count.
let swing1 = v(x1.vmax)-v(x1.gp1)
let swing2 = v(x1.vmax)-v(x1.gp2)
let t_enable = -1
let t_enh    = -1
meas tran t_enable when v(en_c)=$&vsup/2 rise=1
meas tran t_enh    when v(x1.enh)=$&vsup rise=1 from=$&trelease
let t_first = -1
let gate = 1
while gate le 2
  if gate eq 1
    let swing = swing1
  else
    let swing = swing2
  end
  let k = 1
  while k le 8
    let t_up   = -1
    let t_down = -1
    meas tran t_up   when swing=$&vsup/2 rise=$&k from=$&trelease
    meas tran t_down when swing=$&vsup/2 fall=$&k from=$&trelease
    if t_up > 0
      if t_down lt t_up
        let t_down = tstop
      end
      if t_down-t_up ge hold & (t_first lt 0 | t_up lt t_first)
        let t_first = t_up
      end
    end
    let k = k+1
  end
  let gate = gate+1
end
if t_enable > 0 & t_first > t_enable
  let swing_ns = (t_first-t_enable)*1e9
  echo "swing_ns = $&swing_ns"
else
  echo "no held switch-gate swing within the run"
end
if t_enable > 0 & t_enh > t_enable
  let enh_ns = (t_enh-t_enable)*1e9
  echo "enh_ns = $&enh_ns"
end
.endc

.end
