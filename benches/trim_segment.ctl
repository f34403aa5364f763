* trim transient, run on to trim_until
* ------------------------------------------------------------------------------
* trim_segment.ctl: start or resume the trim transient up to trim_until
* ------------------------------------------------------------------------------
* The caller keeps trim_running, trim_attempt and trim_until in the constant
* plot. The first segment starts trim_step.ctl, or trim_retry.ctl on the second
* attempt, and later segments resume the paused transient. trim_reached is 0
* when the transient ended short of trim_until, as after "timestep too small".
.control
remcirc
setplot const

* breakpoint
* Deleting every breakpoint also drops the save list, so the probe is saved
* again before the transient starts.
delete all
stop when time > $&trim_until

* run
if trim_running eq 0
  save $trim_probe
  if trim_attempt eq 1
    source trim_step.ctl
  else
    source trim_retry.ctl
  end
  set trim_plot = $curplot
  setplot const
  let trim_running = 1
else
  resume
end

* end reached
setplot $trim_plot
let trim_now = time[length(time) - 1]
setplot const
let trim_now = {$trim_plot}.trim_now
let trim_reached = 0
if trim_now ge trim_until
  let trim_reached = 1
end
.endc
