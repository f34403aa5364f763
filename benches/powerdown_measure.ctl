* power-down figures
* ------------------------------------------------------------------------------
* powerdown_measure.ctl: power-down current and the share of each block
* ------------------------------------------------------------------------------
.control
* two windows 20 us apart, 1 ms after the supply ramp, because the core's
* nodes settle through leakage for hundreds of microseconds after power-up
let i_macro = -i(vtrimdelta)
let early = -1
let late = -1
meas tran early avg i_macro from=980u to=985u
meas tran late avg i_macro from=1000u to=1005u
if early > 0
  if late > 0
    let early_na = early * 1e9
    let late_na = late * 1e9
    echo "window_early_na = $&early_na"
    echo "window_late_na = $&late_na"
    if abs(early - late) < 0.05 * late
      echo "idd_na = $&late_na"
    end
  end
end

* share of each block in the late window
let share_select = -1
meas tran share_select avg i(vshare_select) from=1000u to=1005u
if share_select > -0.5
  let share_select_na = share_select * 1e9
  echo "share_select_na = $&share_select_na"
end
let share_osc = -1
meas tran share_osc avg i(vshare_osc) from=1000u to=1005u
if share_osc > -0.5
  let share_osc_na = share_osc * 1e9
  echo "share_osc_na = $&share_osc_na"
end
let share_div = -1
meas tran share_div avg i(vshare_div) from=1000u to=1005u
if share_div > -0.5
  let share_div_na = share_div * 1e9
  echo "share_div_na = $&share_div_na"
end
let share_phase = -1
meas tran share_phase avg i(vshare_phase) from=1000u to=1005u
if share_phase > -0.5
  let share_phase_na = share_phase * 1e9
  echo "share_phase_na = $&share_phase_na"
end
let share_core = -1
meas tran share_core avg i(vshare_core) from=1000u to=1005u
if share_core > -0.5
  let share_core_na = share_core * 1e9
  echo "share_core_na = $&share_core_na"
end
let share_ready = -1
meas tran share_ready avg i(vshare_ready) from=1000u to=1005u
if share_ready > -0.5
  let share_ready_na = share_ready * 1e9
  echo "share_ready_na = $&share_ready_na"
end

* sequencer rail behind its header
let vtest_late = -1
meas tran vtest_late avg v(xdut.vtest) from=1000u to=1005u
if vtest_late > -0.5
  let vtest_mv = vtest_late * 1000
  echo "vtest_mv = $&vtest_mv"
end
.endc
